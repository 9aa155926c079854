Integration
===========

The hub places one cell, scumble_macro, of 367.2 um x 211.7 um (77,729 um2,
at most 0.12 mm2; sides 1.73 to 1, at most 2 to 1), 765 sites of 0.48 um by
56 rows of 3.78 um, with its origin at the bottom left. layout/macro.py
places the core, the bias, the test path and the flow's routed sequencer
(build/flow, made first by ``make layout``), joins them with straps in
channels between the blocks, and labels the 17 pins on the macro's edge on
pin purpose. Magic writes the abstract, build/layout/scumble_macro.lef
(``lef write -hide``), with the 17 PINs, their direction and use, and the
rest of the cell as obstruction; neither the GDS nor the LEF is committed.
The placement of the blocks and the straps is in Layout of the analog
blocks, section Macro.

.. image:: macro.png

Pins
----

Every pin but the supplies is a short stub at the edge, centred in x and y
on the routing tracks of its layer (the platform's make_tracks.tcl: Metal2
and Metal4 every 0.42 um, Metal3 every 0.48 um, from zero). The LEF's ORIGIN
is 0 0, so a pin's place in the LEF is its place in the macro. The centres
below are read from the LEF; tests/test_layout_macro.py checks each against
its layer's pitch and the SIZE against the site.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 14 14 28

   * - Pin
     - Side
     - Layer
     - x (um)
     - y (um)
     - Direction
   * - VIN
     - left
     - Metal2
     - 0.42
     - 186.48
     - input, analog
   * - INN
     - left
     - Metal4
     - 0.42
     - 94.50
     - input, analog
   * - OUT
     - left
     - Metal4
     - 0.42
     - 139.44
     - output, analog
   * - TRIM0 to TRIM4
     - right
     - Metal4
     - 366.66
     - 0.42 to 3.78, 0.84 apart
     - input, static
   * - HEAVY
     - right
     - Metal4
     - 366.66
     - 4.62
     - input, static
   * - CLK
     - right
     - Metal3
     - 366.72
     - 56.64
     - input, digital
   * - DONE
     - right
     - Metal3
     - 366.72
     - 72.48
     - output, digital
   * - PASS
     - right
     - Metal3
     - 366.72
     - 76.80
     - output, digital
   * - TEST_EN
     - right
     - Metal3
     - 366.72
     - 104.64
     - input, digital
   * - VDD, VSS
     - bottom left
     - TopMetal2
     - 0.5 to 4.5, 7.0 to 11.0
     - from 0
     - supply, 4 um straps, not on tracks
   * - VDDD, VSSD
     - right
     - TopMetal2
     - to 367.2
     - 11.18 to 16.18, 18.18 to 23.18
     - supply, the sequencer's ring, not on tracks

Supplies
--------

VDD and VSS are 4 um TopMetal2 straps that leave the macro at the bottom
left and feed the amplifier, the bias and the test path. VDDD and VSSD are
the sequencer's own TopMetal2 ring, brought out at the right edge. The hub
joins VDDD to VDD and VSSD to VSS in its grid, outside the macro, so that
the logic's switching current does not flow in the amplifier's rails. The
sequencer lies on a substrate region of its own (the kit's DigiBnd layer),
so VSSD and VSS are two nets in the layout too. No digital line crosses the
plates of n1: HEAVY leaves the core to the left and goes round above it.

Sign-off
--------

``signoff run signoff/macro.toml`` signs the macro off alone: DRC, LVS of
the flattened layout against spice/macro.spice with every block's SPICE, the
flow's gate netlist (build/flow/sequencer.cdl) and the kit's standard
cells, C-only extraction, signoff's LEF check, the area and aspect rows and
the rows follower_macro and selftest_macro. The follower's bench runs the
extracted macro with the sequencer's 1,450 gate transistors at each
corner's supply, CLK at 32.768 kHz and TEST_EN low, as in use when the
hub's always-on clock reaches the pin. Both supply pairs are fed from one
node behind 5 Ohm in each rail with 20 pF of the hub's decoupling, which
stands for the hub's grid.

The figures below are from ``signoff run signoff/macro.toml`` in the
clean-clone CI run named in the README's Sign-off section, which ended with
SIGNOFF PASS: DRC found no violation, LVS matched 1723 devices and 17
ports, the wiring is 4,212 fF, signoff's LEF check passed with 17 pins and
no uncovered metal, and LVS caught the planted fault done_pass_swapped. The
run time is ngspice's own analysis time, on one thread, with the
configuration's corners and rows side by side and scumble's configuration
running beside them.

.. list-table::
   :header-rows: 1
   :widths: 24 22 20 16 18

   * - Corner
     - 1% settling, 20 pF (at most 100 us)
     - OUT's largest move at a CLK edge
     - Back within 30 uV
     - Run time (ngspice)
   * - tt, 0.9 V, 27 C
     - 10.6 us
     - +226 uV
     - 1.3 ns
     - 152 s
   * - slow, 0.85 V, 0 C
     - 17.6 us
     - +149 uV
     - 1.7 ns
     - 205 s
   * - fast, 1.0 V, 70 C
     - 6.0 us
     - +347 uV
     - 1.1 ns
     - 163 s

CLK may run in use. Each edge moves OUT by at most 0.35 mV for about 2 ns,
so a converter whose sample ends 10 ns or more after a CLK edge does not see
it; one that cannot keep clear of the edges should have CLK held still
outside the self-test. The disturbance is printed and not judged, and it
holds for this model of the grid alone: C-only extraction gives the macro's
rails no resistance and its substrate no coupling.

Self-test on the gates
----------------------

The row selftest_macro runs the self-test on the same extracted macro with
the sequencer's gates as transistors: TEST_EN rises 20 us after a 1 us
supply ramp, and PASS must rise within 64 clock cycles at every corner.
With the configuration's options alone ngspice stops with "timestep too
small" when the gates switch, at every corner (the kit's PSP model returns
NaN once Newton's iterates run away, and no retry recovers). The row's
bench therefore runs with 0.1 ns edges on CLK and TEST_EN and backward
Euler at the configuration's tolerances, with ngspice's trtol at 20 and
steps of at most 0.1 us, and ends 5 us after the 35th clock edge after
TEST_EN. The last two settings follow the pins' move to the routing grid,
after which the run stopped at slow with 0.2 us steps (Design failures).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - DONE (cycles)
     - PASS (cycles)
     - Run time (ngspice)
   * - tt, 0.9 V, 27 C
     - 35
     - 35
     - 1,203 s
   * - slow, 0.85 V, 0 C
     - 35
     - 35
     - 1,201 s
   * - fast, 1.0 V, 70 C
     - 35
     - 35
     - 1,174 s

``make selftest-gates`` records the self-test on the macro's schematic with
the configuration's options and with the row's settings, failures too, in
Self-test on the routed gates. That record was made before the pins moved,
with trtol 7, steps of at most 0.2 us and a 1.2 ms run, and was not made
again.
