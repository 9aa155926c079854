Design review
=============

The plan was reviewed before any design work, and a second review of the plan
and the specification followed. Each finding below is kept with the case that
showed it, its severity, the fix taken and the test or run that now covers it.
Where the covering test is not built yet, the item stands in signoff/pending.
Figures name the command that gave them.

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
     - tests/test_compensation.py (coefficient region, roots and phase margin
       at 10, 20 and 30 pF on the extracted model of tt, slow and fast);
       phase_margin row and the small-step overshoot and ringing of the
       loopgain bench
   * - 2
     - Sampling 16 cycles after a step passes an amplifier 200 times too
       slow, and with every reading expected high a comparator stuck high
       passes whatever OUT does.
     - serious
     - WINDOW is apart from LEVEL, and two of the five windows must read
       low. The sampling 8 cycles after each level change that was taken
       here still passed an amplifier 30 times slower (finding 1 of the
       review of the self-test below); readings now start one period after
       each change.
     - logic_bench row (cases slow, above_stuck_high, above_stuck_low,
       below_stuck_high, below_stuck_low); selftest row; make coverage
       (doc/selftest_coverage.rst)
   * - 3
     - A supply ramp with TEST_EN already high leaves the sequencer without a
       clear, so PASS can start high.
     - moderate
     - READY from the bias clears the sequencer as TEST_EN low does.
     - logic_reset row (the clear from unknown inputs and state, by TEST_EN,
       by READY and by both); selftest_enable_at_start row at every corner;
       logic_bench cases test_en_drop and ready_drop
   * - 4
     - The large-signal model limits the injection into n1 with tanh but not
       the one into n3, which is 1.5 times too strong at the start of a
       150 mV step.
     - moderate
     - Both injections of stage 1 pass through the same tanh.
     - The model's pair current into n1 and into n1d passes through one tanh
       each, with v_sat from the pair saturation deck, and gmf3 reaches n3
       from n1d through the linear conductance matrix. model_agreement row at
       every corner (0.87% at most in the last run).
   * - 5
     - The NMOS devices gated by n1 or n1d share one gate voltage but had
       different inversion levels, so the output NMOS would carry 150 nA.
     - moderate
     - One L and one inversion level for the mirror, the stage-2 driver,
       gmf3 and the output NMOS, with currents set by W/L in equal fingers.
     - openloop and idle benches; the conductances of the settling_model
       bench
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
     - make gmid; the settling_model bench, which takes gm1 and Cm from the
       extracted core at each corner; openloop at every corner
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

Review of the self-test and the model
-------------------------------------

The self-test, the sequencer and the model were reviewed against copies of the
circuit made slower or broken on purpose.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The first sequencer took each reading when a phase's count ran out,
       through the two-stage synchroniser, so it reflected OUT six cycles
       (183 us) after the LEVEL edge, and the 40 mV half window asks for only
       73% of the 150 mV step. With Cm and Cp 30 times larger (3.97 kHz of
       UGB, the follower not settled within 100 us) the self-test still gave
       PASS at 33 cycles (make coverage with the first sequencer). The first
       review's claim that 8 cycles fail an
       amplifier ten times slower was wrong.
     - serious
     - The comparators are read at every edge from the first after each
       change of LEVEL or WINDOW, one period (30.5 us) after it, to the end
       of the phase, and each reading must be as expected. PASS rises at
       cycle 35. With Cm and Cp 30 times larger PASS now stays low; 10 times
       larger (12 kHz of UGB) still passes, because a follower with that
       bandwidth is inside the window within one period of the 32 kHz clock.
       Self-test cases and the datasheet state this coverage.
     - logic_bench row (case slow); make coverage (doc/selftest_coverage.rst,
       scales 1, 3, 10 and 30); selftest rows at every corner
   * - 2
     - READY rises long before the supply is in range, and the sequencer's
       inputs switch at half the supply, so with TEST_EN held high through a
       10 ms supply ramp the whole test runs and reports PASS at 0.54 V, below
       the rated 0.85 V (tt). At slow the run stops with "time reversal in
       Icarus Shim VPI" near 0.45 V, with the maximum step at 0.2 us and at
       50 ns alike.
     - moderate
     - The bias block is kept. The datasheet states that TEST_EN may rise only
       when the supply is within 0.85 to 1.0 V. The slow-corner run stays
       unsolved and recorded.
     - make selftest-ramp (doc/selftest_ramp.rst); selftest_enable_at_start
       row with a 1 us ramp at every corner
   * - 3
     - The selftest bench tied INN to OUT outside the IP, as the follower
       application does, so an open feedback switch of the test path passed.
     - moderate
     - A case of the selftest bench leaves INN open outside the IP, so OUT
       reaches INN only through the switch. In a copy with the switch's gate
       tied low it gave PASS low, BELOW low in all five windows.
     - selftest_feedback_switch row at every corner
   * - 4
     - The kit's Liberty starts at 1.08 V, so the flow times the sequencer at
       1.08 V and 1.32 V only, and the transistor-level self-test runs its
       logic as RTL in Icarus, with kit gates at its edges alone. No run
       times the sequencer's own gates at 0.85 to 1.0 V.
     - note
     - None. At 32.768 kHz the worst clocked path has 24.4 us of setup slack
       at 1.08 V; Flow of the sequencer and the datasheet state the gap.
     - flow bench (setup_slack, hold_slack rows); selftest rows
   * - 5
     - The drawn Cm and Cp were sized on the four-node model. On the nodal
       model of the extracted core the least damping of the follower is 0.632
       at typical with 20 pF and 0.436 at fast with 30 pF, under the sizing
       rule's 0.707 and 0.5, and the rule chooses Cm 10.9 pF and Cp 2.4 pF.
     - moderate
     - Not redrawn: the transistors keep at least 101.5 degrees of phase
       margin and at most 5.7% of ringing. Entered in the design failures.
     - ``python -m model.compensation`` on the three settling_model runs;
       tests/test_compensation.py; phase_margin and pm_mismatch rows
   * - 6
     - A fault of the compensation, one Cm square with both plates on n1,
       leaves the phase margin at 34.8 degrees at fast with 30 pF on
       transistors (``signoff sim signoff/scumble.toml loopgain --corner fast
       --at cload=30p``, on a patched copy), where the nodal model of the
       extracted fast core with Cm halved gives 48.8 degrees.
     - note
     - Kept as the planted fault miller_half_open, caught by the
       phase_margin row, and on the redrawn core with the heavy mode's held
       plates by the ringing row (design failures). The model, linearised at
       20 pF, does not stand in for the stability rows.
     - fault miller_half_open in the scumble configuration

Review of the signed-off first version
--------------------------------------

The first version was reviewed after it was built and signed off, from the
loop-gain data of a clean-clone CI run and from runs of the loopgain bench at
other loads on the extracted core. The fixes belong to the second version
(heavy-load mode and redrawn core). Figures of the fixes are from ``signoff
run signoff/scumble.toml`` and ``signoff run signoff/core.toml`` on the
redrawn core, and from ``python -m model.compensation`` on
tests/cases/settling_model_*.json.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The phase margin at the unity crossing read 101.5 degrees at fast with
       30 pF while the 10 mV step rang 5.7%. The loop gain stayed within 3 dB
       of unity for an octave above the crossing (gain margin 13.4 dB, least
       abs(1 + L) 0.67 near 1 MHz), so the crossing's phase missed the
       closed-loop pair.
     - moderate
     - The loopgain bench also prints the gain margin and the least
       abs(1 + L). Gain margin (at least 10 dB) and ringing (at most 10%) are
       rows at 10 and 30 pF, both vcm and every corner. The held plates of the
       heavy mode damp the pair: at fast with 30 pF the step now rings under
       0.01%, with 16.1 dB of gain margin.
     - gain_margin and ringing rows; the datasheet's stability table
   * - 2
     - A floor of 0.5 on the least abs(1 + L) passes a follower at 47 pF that
       rings 18.6%, and allows a closed-loop peak of 2.
     - moderate
     - The least abs(1 + L) is printed and not judged. The ringing rows
       judge every load and corner of both modes, with the gain-margin rows
       beside them.
     - ringing, ringing_heavy, gain_margin and gain_margin_heavy rows
   * - 3
     - A Miller capacitor switched in by HEAVY with its free plate at OUT's
       level (0.35 V) while n1 sits near 0.23 V moves n1 by about 70 mV when
       the switch closes, and OUT is wrong for 15 to 20 us.
     - moderate
     - Each free plate is held at a replica diode of the n1 level of its own
       while HEAVY is low. After HEAVY rises during a 0.35 V hold, OUT moves
       by at most 2.96 mV (fast) and is back within 1.5 mV in 3.71 us; after
       it falls it stays within the band.
     - heavy_change row at every corner
   * - 4
     - At 100 pF the follower had 26.7 degrees of phase margin at tt and 11.1
       at fast, with 42% to 64% of ringing.
     - serious for the second version
     - The heavy mode adds 15.1 pF to Cm and 7.5 pF to Cp. At 100 pF it keeps
       84.0 degrees or more, 18.4 dB of gain margin or more, at most 4.05% of
       ringing, 37.1 kHz of UGB at slow and 49.2 us of 1% settling at slow,
       with the same 6.47 uW at tt.
     - phase_margin_heavy, gain_margin_heavy, ringing_heavy, ugb_heavy,
       follower_heavy, power_heavy rows; fault heavy_switch_inverted
   * - 5
     - The drawn Cm and Cp (9.9 and 2.0 pF) were not the sizing rule's choice
       on the extracted model (10.9 and 2.4 pF), and the model's least damping
       was 0.436 at fast with 30 pF, under the rule's floor of 0.5.
     - moderate
     - The rule was rerun in both modes on the redrawn core's extracted
       model, which now holds the plates MH and PH. The drawn normal-mode
       values keep a least damping of 0.545 and were not redrawn to the rule's
       new choice (Cm 7.7 pF, Cp 2.4 pF); the heavy mode's Cph was raised to
       7.5 pF for a least damping of 0.502 at fast with 100 pF. The reasons
       are in the design failures.
     - ``python -m model.compensation`` (tests/test_compensation.py);
       ringing rows in both modes
   * - 6
     - The core was a 375 x 88 um strip (4.3 to 1), 32,936 um2, 10% over the
       plan's 0.03 mm2. The 44-finger pull-down set its width and lengthened
       the wiring of n1.
     - moderate
     - Redrawn with the heavy mode's devices: the transistors lie under the
       MIM squares whose bottom plate is OUT, the pull-down folds into four
       parts of 11 fingers, and the pair and mirror stay in common centroid
       with dummies. 195.5 x 147.2 um, 28,778 um2, aspect 1.33. The wiring
       capacitance rose from 532 to 979 fF, mostly the OUT bottom plates over
       the substrate.
     - area and aspect rows of signoff/core.toml, with its DRC and LVS

Review of the heavy mode and the trim's plan
--------------------------------------------

The second version's plan was reviewed before the trim was designed (findings
19, 21 and 23), and the landed heavy mode was reviewed from a clean-clone CI
run and from ``signoff sim`` runs of the follower (findings 29 to 31). The
fixes are in the offset trim and the documents. Figures are from ``signoff
run signoff/scumble.toml`` on the redrawn core with the trim, unless a row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Successive approximation stops at the largest code that does not
       overshoot, so a 3% heavy eight-unit cell leaves 0.22 mV in a sample
       at +1.62 mV, over the trimmed-offset target of 0.2 mV.
     - moderate
     - The trim search compares the code found with the next larger
       magnitude, the first that overshoots, and keeps the smaller error.
       Over 30 samples the worst trimmed offset at 27 C is 0.114 mV
       (``signoff run signoff/scumble.toml``).
     - offset_trimmed row; tests/test_trim.py, the heavy and light
       eight-unit cells; the trim_step row, whose fault trim_bits_swapped
       breaks the order of the codes that the search relies on
   * - 21
     - Offset binary makes 00000, the register's reset value, a full
       negative trim near -3.2 mV, which breaks the follower and start-up
       rows.
     - moderate
     - Sign and magnitude, TRIM4 the sign. Code 00000 leaves every sink
       switched off, and every bench's trim parameter defaults to 0, so
       every row of the first version runs untrimmed and keeps its limit.
     - every row of the first version, at trim=0
   * - 23
     - The trim current copies IB and its noise, and the noise rows run
       untrimmed.
     - note
     - The noise bench also runs at the codes +15 and -15. The worst is
       168.9 nV/rtHz (slow, +15, vcm 0.35 V) against 167.5 nV/rtHz
       untrimmed (``signoff run signoff/scumble.toml``).
     - noise_trim_full row
   * - 29
     - With HEAVY high the gate tunnelling current of the n1 switches flows
       into n1 and moves the offset (-104 against -24 uV at fast), so a code
       found with HEAVY low is off with HEAVY high, and a trim switch gated
       on n1 or n1d would add the same error.
     - moderate
     - The trim's switches sit at the far side of their sinks, in series
       with the sign switch, and have no terminal on n1 or n1d. The shift
       between the modes at code 0 is -9.9 uV at tt and -79.9 uV at fast,
       with 0.11 and 1.30 nA in the HEAVY pin (trim_range bench). With the
       code held and HEAVY high the worst of 30 samples is 0.119 mV at 27 C
       and 0.446 mV at 70 C (``signoff run signoff/scumble.toml``). The datasheet gives the shift and its cause.
     - offset_trimmed_heavy and offset_trimmed_heavy_hot rows; trim_range
       bench
   * - 30
     - The held plates' RC branches leave a tail: at slow the step is at 1%
       after 17.2 us, at 0.1% after 31.2 us and at 0.02% after 43.4 us, and
       no figure shows it.
     - moderate
     - The follower bench prints the 0.1% and 0.02% settling, about OUT's
       own rest, in both modes, and the datasheet gives them at every
       corner. In ``signoff run signoff/scumble.toml`` the normal mode at
       slow is at 0.1% after 31.3 us and at 0.02% after 45.7 us, and the
       heavy mode at 100 pF after 73.6 and 87.2 us. A weaker hold shortened
       the tail but left a plate tens of millivolts off n1 for 100 us after
       a step, so the tail stays; the design failures give the trial.
     - follower bench's printed figures; datasheet's settling table
   * - 31
     - The README was 703 lines, with its results table at line 200 and
       the set-up commands at line 609.
     - note
     - The README opens with the IP, its block diagram and the results of
       both modes and the trim, followed by the set-up; the model, layout,
       logic, flow, heavy-mode and variation sections are in doc/. It was
       then 348 lines, with its results at line 65 and the set-up commands
       at line 160. The macro's integration section later moved the set-up
       to line 269 (finding 40); with that section in Integration, the
       README is 456 lines, with its results at line 95 and the
       set-up at line 193.
     - reading the README

Review of the drawn blocks
--------------------------

Finding 28 concerns the bias and the test path, which the first version
left undrawn. Figures are from ``signoff run signoff/bias.toml``,
``signoff run signoff/testpath.toml`` and ``signoff run
signoff/scumble.toml`` on the three drawn blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The bias and the test path are not drawn, so signoff marks every
       row of the amplifier "met on the schematic", and an integrator has
       no layout of either block.
     - moderate
     - Both are drawn (layout/bias.py, 202.0 um x 13.3 um; layout/testpath.py,
       86.0 um x 37.7 um), each signed off alone with DRC, LVS, C-only
       extraction and a row of its own at three corners: IBCORE 125.2 to
       427.8 nA (110 to 480 nA) and READY high, and each comparator's trip
       point within 1.1 mV of its reference (10 mV). In signoff/scumble.toml
       all 40 rows are met on the extracted core, bias and test path, and
       none on a schematic; the self-test rows also take the sequencer's
       kit buffers from the kit's drawing.
     - signoff/bias.toml and signoff/testpath.toml; fault
       ladder_taps_swapped (LVS); every row of signoff/scumble.toml

Review of the third version's plan
----------------------------------

The plan of the macro, scumble_macro, was reviewed by reading before it was
built, against the specification, the plan, the earlier findings and the
project as it stood. Findings 34 and 35 concern the symbol and the
behavioural models of the macro, which are not built yet. Figures are from
``signoff run signoff/macro.toml`` on the drawn macro, unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The routed sequencer's GDS exists only in the flow bench's run
       folder, which every run empties, and benches share no results, so
       the macro's layout would find no sequencer in CI.
     - serious
     - ``make layout`` first makes build/flow/sequencer.cdl, which runs the
       flow into build/flow and then OpenROAD's ``write_cdl``; the macro's
       script reads 6_final.gds from there, and its configuration the gate
       netlist. The flow bench still runs its own copy for its rows.
     - the macro's DRC and LVS in ``make check`` on a clean clone (1723
       devices and 17 ports match, no DRC violation)
   * - 33
     - ``lef write -hide`` would write no PIN, because the project labels
       on text purpose and the kit's Magic rules take only pin-purpose
       labels as ports.
     - serious
     - The macro's 17 pins are a metal shape, the same shape on pin purpose
       and a label on pin purpose at the macro's edge; layout/lef.tcl sets
       each port's direction and use before ``lef write -hide``.
     - signoff's LEF check (17 pins, no metal outside a PIN or OBS);
       tests/test_layout_macro.py, which requires the LEF's PIN names to be
       exactly the subcircuit's ports
   * - 36
     - With C-only extraction the macro's rails have no resistance and its
       substrate no coupling, so the sequencer's supply current in the
       core's rails cannot be seen and the row passes wherever the supplies
       are joined.
     - moderate
     - The sequencer has its own pins VDDD and VSSD on its own substrate
       region (DigiBnd). The follower_macro bench feeds both pairs from one
       node behind 5 Ohm in each rail with 20 pF of the hub's decoupling,
       and prints OUT's largest move at a clock edge in the settled half of
       each hold and the time back into 30 uV: +227, +149 and +347 uV, back
       in 1.3, 1.8 and 1.1 ns at tt, slow and fast. The datasheet says that
       CLK may run in use.
     - follower_macro bench's printed clock_disturbance_uv and
       clock_recovery_ns
   * - 37
     - The logic is about 1,450 transistors (121 cells, 30 flip-flops), so
       the macro's runs and CI grow by more than the plan allowed.
     - note
     - The first run of the macro, with ngspice's default sparse solver,
       had not finished the follower at any corner after 20 minutes. With
       KLU the follower took 122, 160 and 123 s of ngspice's analysis time
       at tt, slow and fast, and the whole ``signoff run
       signoff/macro.toml`` 181 s (Design failures). With the row
       selftest_macro, whose three corners took near 26.5 minutes each,
       the clean-clone ``.ci/run`` took 3120 s, against 1515 s before the
       macro (README, section Sign-off; Design failures).
     - the macro's run times; the CI wall time
   * - 38
     - A trial run of the routed sequencer's gates alone in ngspice stopped
       with "timestep too small" once the state machine ran at ss, 0.85 V
       and 0 C, under every option set tried, so the self-test on
       transistor-level gates might not run.
     - serious
     - The macro's first row is the follower with the clock running and
       TEST_EN low. ``make selftest-gates`` records the self-test on the
       macro's schematic, failures too: with the configuration's options
       it stops at every corner, because the kit's PSP model returns NaN
       once Newton's iterates run away in a switching gate. With 0.1 ns
       edges on CLK and TEST_EN and backward Euler it passed at every
       corner on the schematic with ngspice's sparse solver, and on the
       extracted macro with KLU (``signoff sim signoff/macro.toml
       selftest_macro --corner C --at edge=0.1n --at max_order=1``, 35
       cycles at tt, slow and fast, near 25 minutes each), so the row
       selftest_macro was added with those settings.
     - row selftest_macro; the record of ``make selftest-gates``

Review of the drawn IP and its macro
------------------------------------

The IP was reviewed on main once the trim, the drawn bias and test path and
the macro had landed, from its netlists, drawings, LEF, records and the log
of a clean-clone CI run. Findings 41 and 43 concern the records made before
the bias and the test path were drawn and the trim's temperature slope,
which are not mended yet. Figures are from ``signoff run
signoff/macro.toml`` and the clean-clone ``.ci/run`` named in the README's
Sign-off section, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - The clean-clone ``.ci/run`` took 3120 s against the specification's
       aim of 30 minutes. The three corners of selftest_macro took near
       26.5 minutes each side by side on three of the eight cores, and the
       other configurations ran one after another.
     - moderate
     - ``make check`` runs the macro's configuration on four cores from the
       moment the macro is drawn, beside the tests and the other four
       configurations on five, with the self-test's corners first. The
       self-test benches end 5 us after the 35th clock edge. Ringing is one
       row a load, so that the two compensation faults rerun 6 loopgain runs
       each and not 12; trim_bits_swapped reruns the 31 operating points of
       trim_step and not the trim search. Three attempts are in Design
       failures. The last, a clean-clone ``.ci/run`` at f9afb04 on an
       otherwise idle machine, took 1566 s and ended with SIGNOFF PASS for
       every configuration.
     - the CI wall time that ``.ci/run`` prints, and each configuration's
       time that ``make check`` prints
   * - 40
     - The README had grown to 484 lines with the integration section, and
       its set-up started at line 269; finding 31's record still gave 348
       lines and line 160.
     - note
     - The set-up follows the results, at line 193. The integration
       section is Integration, with a summary of a few lines in the README.
       Finding 31's record gives the README's lines now.
     - reading the README
   * - 42
     - Every pin of the macro's LEF but the supplies lay off the routing
       tracks of its layer, and the macro's size off the 0.48 by 3.78 um
       site; OpenROAD's detailed router warned that no track passes through
       the centres of CLK, TEST_EN, DONE and PASS.
     - moderate
     - Every pin but the supplies is a stub centred in x and y on its
       layer's tracks (Metal2 and Metal4 0.42 um, Metal3 0.48 um, from the
       origin), joined to its net on the next metal, because Magic's LEF
       writer gives a pin all the metal joined to it on its layer. HEAVY
       and TRIM0 to TRIM4 run under the sequencer on Metal3 and rise to
       Metal4 stubs two tracks apart. A prBoundary outline of 765 sites by
       56 rows sets the LEF's SIZE, 367.2 by 211.68 um, with ORIGIN 0 0.
     - tests/test_layout_macro.py, which reads the LEF and checks each pin's
       placed centre against its layer's pitch and the SIZE against the
       site; signoff's DRC, LVS and LEF checks of the macro
   * - 44
     - The row selftest_macro converges only with 0.1 ns edges on CLK and
       TEST_EN and backward Euler, and a change elsewhere in the macro can
       stop it for a reason that is not the circuit's.
     - note
     - The pins' move stopped the row at slow at 778 us with the bench's
       steps of at most 0.2 us. Of the settings tried at slow (Design
       failures), trtol 20 with steps of at most 0.1 us ran at every corner
       and is the bench's now; DONE and PASS rose at 35 cycles in 1,174 to
       1,203 s of ngspice's time in the clean-clone CI run. The record of
       ``make selftest-gates`` keeps both earlier sets of settings.
     - row selftest_macro; Design failures
   * - 50
     - No document gave VIN's source resistance or input leakage, which
       through 100 kOhm fails the follower at fast.
     - moderate
     - Operating conditions: at most 10 kOhm, as benched; pin tables name
       the off level switch's leakage.
     - reading the documents

Review of the plan for the grid, the trim's temperature slope and the views
---------------------------------------------------------------------------

The plan of the next work was reviewed by reading, against the
specification, the plan, the earlier findings, the kit notes and a built
copy of the project. Findings 45 to 47 and 49 concern the trim's
temperature slope and the integrator's views, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - A monotonic-step row of the trim taken from trim_range as it stood,
       one reset and transient a code, would recompute a 6 s operating
       point each time, near 190 s a corner, and its fault would rerun it
       at three corners on one core, longer than the trim search that it
       replaces.
     - moderate
     - The row trim_step takes the offset of the follower at 0.25 V from
       one operating point a code from -15 to +15, with the trim bench's
       settings (``option noopiter gminsteps=0``), and prints the least of
       the 30 steps, none where READY is low at any code. ``signoff sim``
       gave 0.237, 0.203 and 0.307 mV at tt, slow and fast in 43, 31 and
       39 s, and -0.720 mV at tt with the fault trim_bits_swapped.
     - row trim_step and its fault trim_bits_swapped; the faults' time in
       the CI log
