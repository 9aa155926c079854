Design failures
===============

Each failure met while the design was built, with its cause and its fix.
Figures are from the schematic, by ``signoff sim signoff/scumble.toml BENCH``
at the corner named (typical where none is), from ``python -m
model.compensation`` for the model (the four-node model with typed-in
operating-point values in the entries before the last, the nodal model of the
extracted core in the last), and, for operating points, from an
ngspice .op of the whole circuit as a follower in a scratch deck that is not
kept.

n1 family currents off their ratios
   The devices gated by n1 and n1d were first drawn with different finger
   widths, and their currents missed the W/L ratios by tens of percent. The
   cause is the narrow-width shift of the threshold voltage in sg13_lv_nmos.
   Every device of the family is now a multiple of the mirror unit in 1 um
   fingers.

Start-up pull-up too strong
   The first start-up pull-up sourced 62 nA, too much for the start-up NMOS
   to hold SU low once the reference ran. The pull-up is now a 0.15/200 um
   PMOS that sources a few nanoamperes, so SU falls as soon as the loop
   carries current.

Start-up settling measured against the wrong band
   The settling band was taken as a share of the step, and after a supply
   ramp the step starts from zero, so the band was wide and the figure
   meaningless. The start-up figure now uses a band of the final value.

Ramp parameter not seen in the control block
   ngspice does not substitute {ramp} in .control lines, so the start-up
   window did not follow the ramp row. The window end is now set with
   .csparam.

Slow doublet from the first compensation choice
   The first sizing rule took the Butterworth pair whose typical UGB was
   nearest 130 kHz, which gave Cm 20.1 pF and Cp 1.8 pF. A closed-loop real
   pole near 27 kHz then carried almost half of every step, and the 1%
   settling of a small step was 23 us in the model. The 10 mV step of the
   loopgain bench showed the same slow tail on transistors.
   The rule was changed to take the Butterworth pair with the shortest
   settling that keeps the UGB target, a corner damping of 0.5 and a corner
   PM of 60 degrees, which gave Cm 7.7 pF and Cp 3.7 pF. That shortened the
   tail but did not remove the doublet, whose cause is the next entry.

Feedforward zero under the loop's crossing
   With all three fingers of the stage-3 load gated by n1d, the feedforward
   current k gmf3 vd into n3 matched the current of the path through n1 and
   stages 2 and 3 near 63 kHz, which put a zero there, under the follower's
   crossing, and a closed-loop real pole at 43 kHz (model, Cm 9.3 pF, Cp
   2.9 pF). The pair carried about a quarter of every step. The 1% settling
   of the 150 mV step was 14.6 us at typical and 23.9 us at slow, and the
   10 mV step at 30 pF rang under the tail by 12% at typical and 24% at fast
   (ringing figure of the loopgain bench), which the overshoot figure had
   reported as zero. The zero lies near (gm2 / g2) (gm3 / gmf3) 2 gmd / C1,
   with C1 the capacitance that n1 shows, so neither Cm nor Cp moves it far
   without losing phase margin or UGB: Cm from 9.3 to 15 pF lowered the fast
   corner's ringing only to 10% and lengthened the settling to 35 us at slow.
   The stage-3 load now has one finger of three on n1d and two on VBN, a
   diode that copies the n1d level without its signal. The model then moved
   the zero to 168 kHz, above the 138 kHz crossing, and the closed-loop real
   pole to 75 kHz. It still sets the 1% settling, so the pair was moved
   apart rather than above the closed-loop bandwidth (612 kHz). A share near
   one tenth moved the zero further in the model, but needs finer fingers
   than the 1 um family unit and was not drawn. The follower now settles in
   9.9 us at typical and 16.4 us at slow, and the worst ringing at 30 pF is
   4.3% at fast (schematic, ``signoff sim signoff/scumble.toml follower``
   and ``loopgain``).

Phase margin short at the fast corner
   With Cm 7.7 pF and Cp 3.7 pF the follower had 49.3 degrees at the fast
   corner with 30 pF, against 65 degrees in the model with the fast operating
   point. Two effects were found. The model has no node for n1d, whose pole
   the stacked mirror brings down to near 2.7 MHz (removing the stack gave
   5.7 degrees back), and at the fast corner the pair's gm grows 1.66 times
   while the other stages grow 1.53 times, which the model's uniform scaling
   of every gm does not show. The sizing then asked the model for 80 degrees
   at every corner, which gave Cm 9.3 pF and Cp 2.9 pF and 58.2 degrees at
   the fast corner on transistors. With the split stage-3 load the zero that
   lifted the fast corner's crossing is gone from under it, the model's
   corner set takes the pair's measured gm spread (0.66 to 1.66 of typical),
   and it asks for 60 degrees. It chose Cm 9.2 pF and Cp 1.7 pF, which give
   at least 103 degrees at 10 and 30 pF at every corner on transistors.

Idle power over 8 uW in a mismatch sample
   With the output stage at 25 units of the n1 family, the idle power was
   6.85 uW at typical but spread with mismatch (sigma 0.55 uW over 30
   samples of ``make mc``), and one sample drew 8.10 uW. The output stage's
   current is 25 / 1.5 times that of the stage-2 driver, so it follows the
   match of the small stage-2 and stage-3 devices and the bias current. The
   pull-down is now 22 units, which gives 6.26 uW at typical. The weaker
   output stage lowered the model's corner damping, and the model then chose
   Cm 9.9 pF and Cp 2.0 pF. The records of ``make mc`` and ``make crossings``
   in this folder are from that circuit.

Input noise near its limit
   With a 40 um2 pair and a one-unit mirror the input noise was 261 nV/rtHz
   at 1 kHz at typical, split almost evenly between pair and mirror flicker.
   The pair was made 40/4 um and each mirror side two series pairs of units,
   which keeps the unit's W/L and VGS with four times its gate area. The
   noise fell to 155 nV/rtHz. The larger gate load on n1d lowered the phase
   margin at 30 pF from 71 to 64 degrees at typical.

Good follower runs rejected by the measurement
   ngspice writes a three-value vector into a column as long as the
   transient and fills the rest with leftover memory, so a finite-value check
   on the whole table failed good runs. The table reader now checks only the
   rows that each column holds.

Drawn compensation under the damping target of the extracted model
   Cm 9.9 pF and Cp 2.0 pF were chosen on the four-node model, with the
   schematic's operating point and the corners as scaled gm. On the nodal
   model of the first extracted core (``python -m model.compensation`` on the
   core.json of the three settling_model runs) the least damping of the
   follower's poles was 0.632 at typical with 20 pF, under the 1/sqrt(2) of
   the sizing rule, and 0.436 at fast with 30 pF, under its floor of 0.5. The
   same rule chose Cm 10.9 pF and Cp 2.4 pF there. The cause is the n1d node
   and the device and wiring capacitances that the four-node model left out.
   With Cm 10.9 pF and Cp 2.4 pF in the schematic, the slow corner's UGB fell
   to 63.1 kHz (``signoff sim signoff/scumble.toml openloop --corner slow
   --schematic --at vcm=0.35``), within 5% of the specification's 60 kHz
   before any wiring, so that choice was not drawn. The heavy mode's held
   plates then added damping in the normal mode: on the redrawn core's
   extracted model (tests/cases/settling_model_*.json) the drawn values keep
   a least damping of 0.545 at fast with 30 pF, above the floor, and the rule
   now chooses Cm 7.7 pF and Cp 2.4 pF for the shortest settling. That choice
   was not drawn either, because it raises the UGB 1.4 times at every corner
   and moves every row of the first version, each of which holds with the
   drawn values.

Self-test blind to a slow amplifier
   The first sequencer took each reading when a phase's count ran out,
   behind the two-stage synchroniser, so each reflected OUT six cycles after
   the level change. ``make coverage`` with that sequencer gave PASS at 33
   cycles with Cm and Cp 30 times larger (3.97 kHz of UGB). The sequencer now
   reads the comparators at every edge from one period after each change of
   LEVEL or WINDOW to the end of the phase, and the same record gives PASS
   low at 30 times and PASS at 10 times (12 kHz), the limit that one period
   of the 32.768 kHz clock sets.

Selftest bench blind to the feedback switch
   The selftest bench tied INN to OUT outside the IP, so an open S_fb passed.
   A second case of the bench leaves INN open (row selftest_feedback_switch).

Layout builds of two planted faults collided
   signoff builds the layout of the faults mirror_half and miller_half_open
   at the same time, and the kit's PCell library writes and then removes a
   file of a fixed name in the temp folder, so one build failed with that
   file missing. layout/core.py now gives every PCell process a temp folder
   of its own.

Held plates folded into a load by the one-point admittance
   The model's admittance deck measures the core at 1 kHz, where a held
   plate's capacitor (about 380 kOhm to its replica, corners near 28 and
   70 kHz) looks like a plain capacitor to ground. Folded into the nodes
   n1 to OUT, the two held branches became 15 and 6 pF of load on OUT and
   n3 at every frequency, and the model's typical damping at 20 pF fell from
   0.759 to 0.586, its phase margin from 97 to 81 degrees. The free plates
   MH and PH are now nodes of the model, so each branch keeps its corner.

Butterworth alignment of the heavy mode beyond the core's area
   The sizing rule in the heavy mode (typical least damping 1/sqrt(2) at
   100 pF by Cph, then the shortest settling that keeps 55 kHz of typical
   UGB, a corner damping of 0.5 and 60 degrees at 30 and 100 pF) chooses
   Cmh 14.5 pF and Cph 14.9 pF on the extracted model, 29.4 pF of added MIM
   or about 19,600 um2. With the normal mode's 8,900 um2 of MIM and the
   devices, that core could not be held to the 30,000 um2 of the plan. The
   drawn Cmh of 15.1 pF brings the crossing to 65 to 70 kHz at typical, and
   Cph was then set for the rule's corner floor alone (next entry). The
   rule's least total capacitance, Cmh 12.6 pF and Cph 9.5 pF, is 0.5 pF
   smaller than the drawn 22.6 pF and was not drawn.

Heavy positive-feedback capacitor under the damping floor
   The first drawn Cph of 6.0 pF gave a least damping of 0.480 at fast with
   100 pF on the nodal model of the schematic, under the rule's floor of 0.5,
   although the transistors rang only 3.8% there (``signoff sim
   signoff/scumble.toml loopgain --corner fast --schematic --at cload=100p
   --at heavy=1 --at vcm=0.15``). Cph is now 7.5 pF (one 70.7 um square),
   which gives 0.502 on the extracted model.

Planted Miller fault no longer caught by the phase margin
   With one Cm square on n1 alone, the phase-margin row had caught the fault
   at 34.8 degrees at fast with 30 pF. On the redrawn core with the held
   plates the same fault leaves 66.6 degrees there, above the row's 55, and
   the 10 mV step rings 15.2% (fault run of ``signoff run
   signoff/scumble.toml``). The fault is now aimed at the ringing row, whose
   limit is 10%.

Heavy fault voided by a floating plate
   The first planted fault of the heavy mode drove the Miller switch alone
   from the inverted line, so with HEAVY high the plate MH floated between
   two off switches. At slow with 30 pF the loop gain then came out negative
   at 1 Hz, the loopgain measurement refused the run, and signoff counted the
   row as not measured rather than failed. The fault now swaps both gate
   lines of the Miller switch and its hold, a slip that leaves no node
   floating.

Slow tail of the held plates in the normal mode
   With HEAVY low, Cmh and Cph hang on OUT and n3 through their replica
   holds, and at the slow corner they leave a tail of about 0.1% of a step
   after the 1% settling: on the slow corner's linear model the 150 mV step
   was 152 uV from its final value 30 us after the edge, against 28 uV with
   the two capacitors taken out (scratch evaluation, not kept). The model's
   sensor record at slow (``make model``) shows it as an RMS error of
   111.8 uV at the end of each 30 us hold, against 55.1 uV on the first
   version's core. The follower bench's 0.1% and 0.02% figures show it on
   the extracted core: at slow the step settles to 1% in 17.7 us, to 0.1% in
   31.4 us and to 0.02% in 45.9 us (``signoff sim signoff/scumble.toml
   follower --corner slow``). No row of the specification bears on it.

   Two changes of the hold were tried on the extracted core at slow (trial
   runs of ``signoff sim`` in a separate work tree, not kept). A stiffer
   hold does not shorten the tail: with four and eight times the replica
   current the 0.02% settling came to 40.7 and 39.4 us and the 1% settling
   rose to 19.7 and 20.0 us (schematic, since such replicas do not fit the
   drawn band), and at twice the current the 0.1% and 0.02% figures were
   33.8 and 45.9 us. A weaker hold does: replicas fed with an eighth of the
   master current through long devices (near 1.6 MOhm at tt) moved the held
   plates' corners to near 7 and 13 kHz, and the 0.02% settling came to
   21.1 us at tt and 34.5 us at slow, with every row tried still met. It was
   not adopted, because such a replica recovers slowly after OUT moves: at
   slow a plate was still 53 mV from its level 100 us after the falling
   step, where the present hold is back within 0.1 mV, so a change of HEAVY
   in that time would share charge into n1, the fault that the hold exists
   to prevent. It also cost 2.3 dB of gain margin at fast (16.1 to 13.8 dB)
   and raised the ringing there from near 0 to 2.5%, and the recovery after
   a change of HEAVY at slow from 0 to 16.7 us. The tail stays, and the
   datasheet gives the 0.1% and 0.02% figures of both modes.


Trim step that grew by half at 70 C
   The first trim used units of the n1 family (2u/4u) for its reference
   diode and its sinks. At the LSB's 1.4 nA a unit sits deep in weak
   inversion, and the diode, whose VDS is its own VGS, sat at 68 mV at tt
   and 34 mV at 70 C, under the 4 UT that saturation needs, while the sinks'
   drains sit on n1 near 0.22 V. The full-scale code moved the offset by
   4.60 mV at 27 C and 7.07 mV at 70 C, and by 10 mV at the fast corner
   (``signoff sim`` of a probe deck on the schematic, not kept). The units
   are now 0.3u/16u, whose diode sits near 0.13 V at tt, and the full-scale
   step grows 19.0% from 27 to 70 C, of which 16.7% is the input pair's own
   1/(gm/ID). With 0.5u/16u units it grew 21%, and the worst of 30 samples
   held at 70 C was 0.47 mV against the row's 0.5 mV; 0.3u/24u units (17.9%)
   gave 0.36 mV but are longer than the band under the Miller squares holds,
   and 0.2u/16u units are too narrow for the drawn unit's contacts. With
   0.3u/16u the worst was 0.39 mV (trim bench, schematic, tt).

Off trim switches that leaked into n1
   The trim's bit and sign switches were first drawn 1 um long, on the
   expectation that a longer switch leaks less. In this kit a long lv NMOS
   has the lower threshold, and each off switch carried 0.35 to 0.44 nA at
   tt and 70 C through its sink into n1, which moved the offset at code
   00000 by +0.15 mV (and by -0.16 mV at code 10000). Minimum-length
   switches carry 25 pA each there, and the offset at code 00000 at 70 C
   is 3 uV.

Trimmed offset beyond 0.5 mV at 70 C in four of 200 samples
   ``make model`` runs the trim bench over 200 mismatch samples at tt
   (``signoff sim signoff/scumble.toml trim --corner tt --samples 200 -j 4
   --out build/model/trim``). With each code held, four samples lie beyond
   the 0.5 mV of offset_trimmed_hot at 70 C, the worst at 0.627 mV, and the
   same four beyond offset_trimmed_heavy_hot, the worst at 0.640 mV; none
   lies beyond the limits at 27 and 0 C. The rows judge the first 30
   samples, whose worst at 70 C is 0.417 mV, so they are met. The cause is
   the trim's step, which grows with the input pair's 1/(gm/ID), about 19%
   from 27 to 70 C for the full-scale code: a code found at 27 C
   over-corrects when hot, and in the worst sample (raw offset 2.12 mV,
   code -9) the offset moved from -0.111 mV at 27 C to -0.627 mV at 70 C,
   23% of the 2.23 mV trimmed. No fix is in this version. A sink current
   that falls with temperature as gm/ID does, or a second code found hot,
   would take the slope out; the model record gives the distribution.

Bias range narrower than the bias's own corners
   The bias row first asked for IBCORE within 140 to 400 nA. The schematic
   gives 124.9 nA at slow and 429.7 nA at fast, because the current follows
   n UT over rhigh and rhigh moves with its corner and temperature, so the
   row failed at both outer corners before anything was drawn. The row now
   takes the design range over which every row of the amplifier is judged,
   the schematic's spread with a tenth more each way for the drawn resistor
   and wiring: 110 to 480 nA. The drawn bias gives 125.2 nA at slow and
   427.8 nA at fast (``signoff run signoff/bias.toml``).

pSD gaps between the bias's PMOS fingers
   The first drawing of the bias placed its PMOS fingers 0.6 um apart, each
   with the pSD of its own PCell, and the kit's deck found three gaps under
   pSD.b (0.31 um). One pSD rectangle now covers each PMOS row.

Operating points of the trim bench stopped on a singular matrix
   With the bias and the test path extracted, the operating points of the
   trim bench warned of a singular matrix at a node of the bias's rhigh
   chain in 6 of the 30 samples at tt, and ngspice's gmin stepping then
   completed; with the first Newton step left out (noopiter) 3 samples
   warned at the ladder's units, and source stepping completed. The bench
   had taken every such warning as a failed run. It now fails only on a
   singular matrix that no later gmin or source stepping got past, and
   still checks READY at the operating point. Each operating point also
   took near 6 s, so the trim bench ran 3.7 minutes at tt with eight runs
   at a time and the planted fault trim_bits_swapped, which runs one at a
   time, most of the 1,552 s of the faults. The bench now goes straight to
   source stepping (noopiter gminsteps=0), near 1.5 s a point, and runs in
   1.1 minutes with the same figures to four digits (``signoff sim
   signoff/scumble.toml trim --corner tt``); in the clean-clone CI run that
   followed, the five faults took 587 s.

Self-test rows met on the schematic of the kit's buffers
   With every analog block drawn, the three self-test rows were still met
   on the schematic, because the sequencer's input and output buffers
   (sg13g2_buf_1) were simulated from the kit's SPICE netlist. The buffer is
   now a cell of signoff/scumble.toml drawn by the kit's own GDS, so that
   signoff extracts it and checks it with DRC and LVS like the drawn blocks.

The two grounds of the macro joined through the substrate
   The first drawing of scumble_macro failed LVS with VSSD's port lacking
   every NMOS body and source of the sequencer, which sat on VSS instead.
   The sequencer's cells tap the one p-substrate as the amplifier's do, so
   Magic's extraction joined VSS and VSSD through it, and the VSSD strap
   had also been drawn beside the sequencer's inner ground ring without
   touching it. The sequencer now lies under the kit's digital boundary
   layer (DigiBnd, 16/0), which Magic's rules take as a substrate of its
   own, and the VSSD strap is drawn from the ring's own shape, which the
   script finds under the ring's label. LVS then matched with VSS and VSSD
   apart (``signoff run signoff/macro.toml``).

Test path ports that the macro could not reach
   The test path labelled each port on its Metal2 track in the middle of
   its channel. INN's track was 1 um long, reached from Metal1 below, with
   another net's Metal3 line over it, so no via from above could land on
   it. The ports' tracks now run to the block's edges, the amplifier's
   nets to the left and the sequencer's to the right, where the macro joins
   them in Metal2.

A comparator that switched three times after the channel was packed anew
   With the ports' tracks run to the edges, the channel's rows were packed
   anew, and at fast the BELOW comparator switched down, up and down again
   on the bench's slow ramp in both windows, which the comparators bench
   refuses. BELOW's track then ran between the tracks of its own first
   stage's drains, 1.7 fF to one and 1.0 fF to the other in the extracted
   netlist, so its edge kicked the stage that drives it. The ports now take
   the channel's top rows, above every inner net, and at fast ABOVE trips
   -0.93 and -0.89 mV and BELOW 1.03 and 1.01 mV from their references
   (``signoff sim signoff/testpath.toml comparators --corner fast``).

A LEF with no pin directions
   Magic's first LEF of the macro held the 17 pins with no DIRECTION and
   no USE, and the power pins VDDD and VSSD were not marked as power. In
   batch mode Magic's port commands act only within a box, and the first
   script set the ports' class and use before it had one, which Magic
   took without a message. The script now selects the top cell first and
   fails if a port has no direction in its table.

The macro's follower ran for more than 20 minutes at every corner
   The first ``signoff run signoff/macro.toml`` simulated the extracted
   macro, about 20,000 netlist lines with the sequencer's 1,450 transistors
   and their wiring capacitances, with ngspice's default sparse solver. The
   220 us of the follower_macro bench had not finished at any of the three
   corners after 20 minutes, when the run was stopped; the same bench had
   taken 2 to 5 minutes on the macro's schematic. With ngspice's KLU solver
   (option klu in the macro's configuration, at the same reltol and gear
   integration) the same run took 131 s at tt, and in the next ``signoff run
   signoff/macro.toml`` 148 s at tt, 196 s at slow and 147 s at fast, with
   the settling within 0.1 us of the schematic's. The gates stay
   transistors and the clock runs at 32.768 kHz.

The self-test on the routed gates stopped at every corner
   The selftest_macro bench, the self-test on the macro with the
   sequencer's gates as transistors, stopped with "timestep too small" at
   every corner with the configuration's options: in the supply ramp at
   slow, on a CLK edge near 71 us at tt and fast. In a switching gate
   Newton's iterates ran away until the kit's PSP model returned NaN, and
   no shorter step recovered. Eight attempts at slow, one setting each,
   are listed in the Self-test on the routed gates record; 0.1 ns edges on
   CLK and TEST_EN together with backward Euler ran, and neither alone did.
   With those settings the extracted macro passes at every corner with
   KLU, and the row selftest_macro uses them. With KLU the schematic still
   stops at tt, at 440 us, where the sparse solver had run to the end.

CI past 30 minutes
   With the macro's configuration, the clean-clone ``.ci/run`` took 3120 s,
   against 1515 s before. The macro's rows took 1604 s of it: the three
   corners of selftest_macro run side by side, each the 1.2 ms of the
   self-test on the extracted macro with the sequencer's 1,450 gate
   transistors, 1,585 to 1,592 s of ngspice's time. KLU is already in use
   (the follower took more than 20 minutes at each corner without it), and
   the self-test's length is set by its 35 cycles of the 32.768 kHz clock,
   which the row keeps, with the gates as transistors. What was not tried:
   the self-test bench's first 20 us before TEST_EN and its 0.12 ms after
   DONE could be cut, near a tenth of the run. The run stays well inside
   CI's limit, and every configuration ended with SIGNOFF PASS.

   Three attempts followed, each judged from the run times that signoff
   printed for each check.

   1. Estimate. A ``signoff run signoff/scumble.toml -j 3`` in the working
      tree took 1,747 s for its rows, about 5,200 core-seconds (the three
      self-test rows 1,743, the loopgain runs 1,323, the start-up runs
      411, the trim search 462), and 743 s for its five faults, of which
      miller_half_open and heavy_switch_inverted each reran 12 loopgain
      runs on one core, near 520 to 540 s. With the macro's self-test
      corners (near 1,590 s each) on three cores beside the rest on five,
      the run would still have taken near 2,000 s. Ringing was split into
      one row a load, trim_bits_swapped was aimed at the new row
      trim_step, and the self-test benches were cut at their tail.
   2. Clean-clone ``.ci/run`` at f9f88f3: the macro on four cores beside
      bias, core, scumble and testpath in turn on five. It failed: the flow
      bench stopped under the calling make's flags, and selftest_macro
      stopped at slow after the pins moved (both above). Its lanes took
      1,194 s for the macro and about 1,960 s for the rest (scumble 1,682
      s: rows 1,361, faults 320), while a helper's ngspice run took one core
      throughout and three more runs took three in its last seven minutes.
   3. Clean-clone ``.ci/run`` at f9afb04: the drawn cells' lane (the macro,
      then bias, core and testpath, on four cores) beside the scumble lane
      (the tests, then scumble on six), on an otherwise idle machine. It
      took 1566 s, and every configuration ended with SIGNOFF PASS
      (README, section Sign-off).

The self-test on the routed gates stopped with the clock started after TEST_EN
   To cut the self-test's idle head, the clock's first edge was moved from
   10 us to 10 us after TEST_EN (30 us), on the macro before its pins were
   moved to the routing grid. selftest_macro then stopped with "timestep
   too small" at 274 us, the 9th edge, at tt and at slow. At fast ngspice
   gave no error, but WINDOW rose at the 13th edge in place of the 11th, so
   DONE was not in the shortened record: a bad step had changed the
   sequencer's state without a word from the simulator. The clock still starts at 10 us
   and TEST_EN rises at 20 us; the self-test benches end 5 us after the
   35th clock edge after TEST_EN (1.083 ms) in place of 1.2 ms, which cut
   the run at tt from 1,342 to 1,217 s of ngspice's time on that macro.

The sequencer's flow stopped inside make check
   With the configurations run side by side by a ``make -j 2 -k``, the
   flow bench of signoff/scumble.toml failed: the stock flow's make took
   the -j and -k of the calling make through MAKEFLAGS and stopped with no
   rule to make its floorplan's SDC. The flow bench now starts the flow's
   make without MAKEFLAGS, MFLAGS and MAKELEVEL; it is the project's one
   caller of make below ``make check``.

The self-test on the routed gates stopped at slow after the pins moved
   Moving the macro's pins onto the routing grid changed the extracted
   macro, and selftest_macro, with trtol 20 and steps of at most 0.2 us,
   stopped at slow with "timestep too small" at 778 us in the first
   clean-clone run; tt and fast passed. Three settings were run at slow by
   ``signoff sim signoff/macro.toml selftest_macro --corner slow --at
   NAME=VALUE``: trtol 10 stopped at 443 us; trtol 7 (ngspice's own) ran in
   1,414 s of ngspice's time; trtol 20 with steps of at most 0.1 us ran in
   1,069 s, and then at tt and fast in 942 and 937 s, each with DONE and PASS
   at 35 cycles. The bench now takes steps of at most 0.1 us with trtol 20.
   The circuit and the row are unchanged.
