Design review
=============

The plan was reviewed before any design work, and a second review of the plan
and the specification followed. Each finding below is kept with the case that
showed it, its severity, the fix taken and the test or run that now covers it.
Where the covering test is not built yet, the item stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a high-gain stage 2, Cm wraps three high-impedance stages and the
       loop through Cp has a gain of several thousand. The s^2 coefficient of
       the denominator turns negative for a few femtofarads of Cp, and the
       follower keeps right-half-plane poles for every Cm and Cp.
     - serious
     - Stage 2 drives a diode-connected PMOS, so n2 is a low-impedance node and
       stages 2 and 3 act as one non-inverting middle stage. Output stage near
       5 uA for damping.
     - tests/test_compensation.py (coefficients, Hurwitz conditions and roots
       at 10, 20 and 30 pF, gm x0.75 and x1.5, C x0.9 and x1.1); phase_margin
       row and the small-step overshoot of the loopgain bench
   * - 2
     - Sampling 16 cycles after a step passes an amplifier 200 times too
       slow, and with every reading expected high a comparator stuck high
       passes whatever OUT does.
     - serious
     - Sample 8 cycles after each level change. WINDOW is apart from LEVEL,
       and two of the five readings must be low. PASS near cycle 36.
     - selftest row; the logic bench cases (slow amplifier, stuck comparator)
       are pending
   * - 3
     - A supply ramp with TEST_EN already high leaves the sequencer without a
       clear, so PASS can start high.
     - moderate
     - READY from the bias clears the sequencer as TEST_EN low does.
     - rtl/sequencer.sv (asynchronous clear on either); the Icarus reset test
       and the selftest case with TEST_EN high from time zero are pending
   * - 4
     - The large-signal model limits the injection into n1 with tanh but not
       the one into n3, which is 1.5 times too strong at the start of a
       150 mV step.
     - moderate
     - Both injections of stage 1 pass through the same tanh.
     - model_agreement row (pending, the time-domain model is not built yet)
   * - 5
     - The NMOS devices gated by n1 or n1d share one gate voltage but had
       different inversion levels, so the output NMOS would carry 150 nA.
     - moderate
     - One L and one inversion level for the mirror, the stage-2 driver,
       gmf3 and the output NMOS, with currents set by W/L in equal fingers.
     - openloop and idle benches; the operating point in model/parameters.py
   * - 6
     - The ladder levels follow VDD, so at 1.0 V the follower is driven to
       0.389 V, above the specified common-mode range.
     - moderate
     - Kept ratiometric. The amplifier has headroom there and the window
       scales with the levels.
     - selftest row at the fast corner
   * - 7
     - The offset row has no corners key, so the 30-sample bench seemed to
       miss the slow and fast corners.
     - rejected
     - A row with samples runs at the typical corner, and the specification
       names no corner for offset.
     - offset_sigma row at typical
   * - 8
     - An inner-loop instability leaves the injected loop gain looking clean
       (130 kHz, 90 degrees) while the amplifier rings near 3 MHz.
     - moderate
     - The loopgain bench adds a 10 mV step at 10 and 30 pF and prints its
       overshoot, and the model checks the closed-loop roots.
     - loopgain bench (overshoot_pct), tests/test_compensation.py
   * - 9
     - A pair device at 200 nA and IC below 0.1 has gm/ID near 26, so gm1 is
       near 5.2 uS, not 4 uS, and Cm sized from 4 uS eats the phase margin at
       30 pF.
     - moderate
     - gm1 and Cm come from the gm/ID tables and, once drawn, from the
       transistors' operating point.
     - make gmid; model/parameters.py from the schematic operating point;
       openloop at every corner
   * - 10
     - The CI run count left out the drawn core's configuration and the
       planted faults, and the selftest run time was not measured.
     - moderate
     - Faults aim at AC benches, and the selftest run is timed.
     - CI wall time and selftest run time in the README
   * - 11
     - The kit's lv PMOS flicker coefficient is about three times the lv
       NMOS one, so a PMOS pair is not a low-flicker choice by itself.
     - moderate
     - The PMOS pair stays for the common-mode range. Noise is met by gate
       area in the pair and in the mirror.
     - input_noise row; flicker columns of make gmid
   * - 12
     - A plain nested-Miller fallback needs about 136 uS of output gm and
       8.6 uW in all.
     - note
     - No nested-Miller fallback.
     - power row

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A core bench fed from an ideal 200 nA source hides the bias corner. At
       the slow corner the reference gives about 137 nA, so an ideal source
       reads the UGB about 1.46 times high and flatters the noise, and at the
       fast corner it judges headroom and stability near 200 nA instead of
       340 nA.
     - serious
     - Every bench instantiates the top cell, whose core takes IBCORE from the
       scumble_bias transistors at the same corner. No bench has a current
       source in place of the bias.
     - openloop, loopgain, noise, follower, offset, idle, startup, psrr and
       selftest benches, each through spice/scumble.spice

Review of the first circuit
---------------------------

The first circuit that met every transistor row was reviewed from its
netlists, benches and waveforms, from a clean-clone run of CI and from copies
of the circuit broken on purpose.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The phase margin is 58.2 degrees at fast, 30 pF, vcm 0.15 V, under
       the design target of 60, and extraction will add capacitance on n1,
       n1d and n3. The sizing asked the model for 80 degrees to stand in for
       the missing n1d pole.
     - moderate
     - The stage-3 load has one finger of three on n1d (see finding 3). The
       model's corner set takes the pair's measured gm spread and asks for
       60 degrees. With the output stage of finding 5 it chose Cm 9.9 pF and
       Cp 2.0 pF. The least phase margin on the extracted core is 101.5
       degrees (fast, 30 pF), and 103 degrees or more at the crossings.
     - phase_margin row on the extracted core at every corner; pm_mismatch
       row; crossing runs (make crossings); tests/test_compensation.py
   * - 2
     - With half of the n1-side mirror deleted the offset is near -24 mV in
       every sample, and every row passes: the sigma row cancels a shift
       common to all samples, and the follower and start-up figures settle
       to the output's own final value.
     - serious
     - The follower and start-up figures settle to the input's level and
       print the final error (OUT minus VIN). A row of the project's own,
       offset_worst, holds every one of 30 samples to 12 mV, three times the
       specification's sigma limit. The slip is kept as a planted fault.
     - offset_worst row; fault mirror_half in the scumble configuration;
       tests/test_measure.py
   * - 3
     - A closed-loop real pole near 43 kHz and a zero near 63 kHz carry about
       a quarter of every step. The 1% settling is 14.6 us at typical and
       23.9 us at slow, and the 10 mV step at 30 pF rings under the slow tail,
       which the overshoot figure reported as zero.
     - moderate
     - The loopgain bench prints the ringing (peak less the following valley)
       and the small step's 1% settling. The zero came from the feedforward
       gmf3 into n3. With one finger of three on n1d it moved to 168 kHz,
       above the crossing, and the closed-loop real pole to 75 kHz (model).
       The pair still sets the 1% settling but no longer rings: 5.7% at fast
       with 30 pF, 10.7 us of settling at typical and 17.7 us at slow
       (extracted core).
     - loopgain bench at every corner (ringing_pct, settle_small_us);
       design failures, entry "Feedforward zero under the loop's crossing"
   * - 4
     - The UGB spreads 3.5 times from slow (195 kHz) to fast (683 kHz),
       against about 2.4 times from the rhigh and MIM spreads, and the fast
       corner's UGB is what costs phase margin at 30 pF.
     - moderate
     - The pair's gm spreads 2.5 times (4.13 uS at slow, 10.4 uS at fast),
       not 2, because the bias current rises 14% from 0.85 to 1.0 V and the
       pair's gm rises 1.25 times from 0 to 70 C against 1.18 from rhigh
       alone (tt, ngspice .op of the follower). The MIM adds 1.22 times, and
       the feedforward zero lifts the crossing 1.18 to 1.37 times above
       gm1 / (2 pi Cm). The slow corner's margin was spent: its UGB is now
       72 kHz and the fast corner's 261 kHz (extracted core), where the
       phase margin at 30 pF rose above 100 degrees.
     - ugb and phase_margin rows at every corner; crossing runs
   * - 5
     - Only the offset sees mismatch. The output stage's quiescent current,
       the phase margin and the comparators' trip points move with it too.
     - moderate
     - make mc runs 200 samples of the offset and 30 of the phase margin at
       30 pF, the idle power and each comparator's trip point, and records
       them. One idle-power sample of the first run drew 8.10 uW, so the
       output stage went from 25 to 22 units (design failures, entry "Idle
       power over 8 uW in a mismatch sample"). The phase margin at 30 pF over
       10 samples is a row of the project's own, held to 60 degrees.
     - make mc record (doc/mismatch.rst); pm_mismatch row
