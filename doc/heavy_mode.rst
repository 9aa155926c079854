Heavy-load mode
===============

The pin HEAVY and the capacitors that it switches are given in the README
(Block diagram, Heavy-load mode). With HEAVY low the amplifier is the first
version, for 10 to 30 pF; with HEAVY high it is the heavy mode, for 30 to
100 pF.

A capacitor switched in at n1 must not carry the wrong charge: left at OUT's
level while n1 sits near 0.23 V, closing it would move n1 by tens of
millivolts and the output current by several times. While HEAVY is low each
free plate (MH of Cmh, PH of Cph) is therefore held through an NMOS switch at
a replica diode of the n1 level, a series pair of mirror units fed by half
the master current. Each plate has a replica of its own, because one replica
for both would couple OUT into n3 through the two capacitors in series. The
held capacitors hang on OUT and n3 through about 380 kOhm, which damps the
normal mode's closed-loop pair. The replicas sit 2 to 6 mV above n1, and the
heavy_change bench shows the change of mode during a held level.

Every bench takes a deck parameter heavy (0 or 1, default 0), which drives
HEAVY through 1 kOhm from VDD or VSS, as the control lines are driven. The
follower and openloop benches also take cload (default 20p). Every row of the
first version runs with heavy=0.
