Logic
=====

The self-test sequencer (rtl/sequencer.sv) is synthesisable SystemVerilog.
TEST_EN low or READY low clears it at once; the clear is released through a
two-stage synchroniser, and ABOVE and BELOW each pass through a two-stage
synchroniser too. TEST, LEVEL and WINDOW are registered. Edges in the table
count clock rises after TEST_EN and READY are both high.

.. list-table::
   :header-rows: 1
   :widths: 20 15 7 10 11 21 16

   * - Phase
     - Controls set at edge
     - Length
     - LEVEL, WINDOW
     - INP, references
     - Comparators captured at edges
     - Expected
   * - reset synchroniser, waiting
     -
     - 3 cycles
     - 0, 0
     - sensor
     - none
     -
   * - low inside
     - 3, TEST rises
     - 8 cycles
     - 0, 0
     - T2; T1, T3
     - 11 only
     - ABOVE and BELOW high
   * - low under
     - 11
     - 3 cycles
     - 0, 1
     - T2; T4, T6
     - 12 to 14
     - ABOVE low, BELOW high
   * - high inside
     - 14
     - 8 cycles
     - 1, 1
     - T5; T4, T6
     - 15 to 22
     - ABOVE and BELOW high
   * - high over
     - 22
     - 3 cycles
     - 1, 0
     - T5; T1, T3
     - 23 to 25
     - ABOVE high, BELOW low
   * - low return
     - 25
     - 8 cycles
     - 0, 0
     - T2; T1, T3
     - 26 to 33
     - ABOVE and BELOW high
   * - draining
     - 33, TEST falls
     - 2 cycles
     - 0, 0
     - sensor
     - none
     -
   * - finished
     - 35, DONE rises
     -
     - 0, 0
     - sensor
     - none
     -

After every change of LEVEL or WINDOW the comparators are captured at every
edge from the first one, one period (30.5 us) after the change, to the edge
that ends the phase, and each of these 22 readings must be as expected, so a
follower that is not inside the window one period after a step, or that rings
or drifts out of it later, fails. The first phase reads once, at its end,
because TEST starts the comparators and the ladder there and OUT moves from
the sensor's level to T2. Each reading is judged two edges after its capture,
when it leaves the synchroniser, so DONE rises two cycles after TEST falls.
PASS rises with DONE only if all 23 readings were as expected; both are held
until TEST_EN or READY falls.

``signoff sim signoff/scumble.toml selftest --corner tt`` ran the whole circuit
with this sequencer: PASS at 35 cycles (DONE at 35), and ABOVE and BELOW at the
five phase ends as expected (the two low readings at -2.5 uV and -1.3 uV, the
others within 0.1 mV of 0.9 V). The three self-test cases pass in 35 cycles
at tt, slow and fast in the sign-off run (README, Results), and at the six crossings
(doc/crossings.rst).

Benches
-------

Both benches run in Icarus (``iverilog -g2012``) through ``python -m
logic.bench``, which compiles into $SIGNOFF_DIR or the folder given by
--build, reads the transcript strictly and prints the figure. It fails when
the compile or the run fails, or when a case or the last line is missing or
garbled.

The self-checking bench (benches/logic/sequencer_tb.sv) drives the sequencer
at 32.768 kHz against a behavioural test path (benches/logic/testpath_model.sv):
S_in, the ladder's taps at 16, 20, 24, 31, 35 and 39 ninetieths of 0.9 V, a
follower that is a first-order lag towards INP with time constant +tau_ns
after a dead time +delay_ns, and two comparators that are thresholds with a
1 us delay, low while TEST is low. In every case that runs to DONE it checks
TEST, LEVEL, WINDOW, DONE and PASS after every edge against the phase table,
DONE within 64 cycles and at cycle 35 exactly, PASS, and DONE and PASS held
four cycles later with the controls low.

.. list-table::
   :header-rows: 1
   :widths: 29 30 11 30

   * - Case
     - Follower or fault
     - Expected
     - Own checks
   * - good
     - tau from --tau-ns, dead time from --delay-ns
     - PASS
     - OUT inside the window one period after LEVEL rises; all outputs low when TEST_EN falls after DONE
   * - slow
     - tau of two periods (61 us)
     - PASS low
     - OUT outside the window one period after LEVEL rises, inside it before that phase ends
   * - above_stuck_high, above_stuck_low, below_stuck_high, below_stuck_low
     - one comparator output forced
     - PASS low
     -
   * - test_en_drop
     - TEST_EN falls four cycles into the high level, then rises again
     - PASS on the second test
     - all outputs low at once and over three cycles with TEST_EN low
   * - ready_drop
     - READY falls four cycles into the high level, then rises again
     - PASS on the second test
     - all outputs low at once and over three cycles with READY low

The bench prints one line per case and ``failures = N``, the number of failed
checks. --tau-ns and --delay-ns set the good case's follower by hand; their
defaults are a single pole at the 130 kHz design UGB (1224 ns) and no dead
time. In signoff the bench is called with --model: it lists scumble_core and
scumble_bias, extracts the model at the corner that signoff gives it (tt) as
the settling_model bench does, and takes as tau the model's 1% settling of the
follower step over ln 100 (2306 ns in the last run). The good case passes with
--tau-ns 21000 and fails with --tau-ns 23500 (failures = 10).

The reset test (benches/logic/reset_tb.sv) holds three sequencers whose inputs
and registers all start unknown. It applies the clear with TEST_EN and READY
low (both_low), with READY low and TEST_EN high (ready_low, a supply ramp
with TEST_EN already high) and with TEST_EN low and READY high (test_en_low),
then looks at the five outputs of each after the clear with the clock still
unknown, at three clock cycles with the clear held and at 45 cycles after its
release, with ideal comparators. It prints one line per case and
``unknown_outputs = N``, the number of output bits found x or z.

.. list-table::
   :header-rows: 1
   :widths: 7 38 36 7 12

   * - Bench
     - By hand
     - In signoff
     - Row
     - Result
   * - logic
     - ``build/venv/bin/python -m logic.bench sequencer --build build/logic``
     - ``signoff sim signoff/scumble.toml logic --corner tt``
     - logic_bench
     - failures = 0
   * - logic_reset
     - ``build/venv/bin/python -m logic.bench reset --build build/logic``
     - ``signoff sim signoff/scumble.toml logic_reset --corner tt``
     - logic_reset
     - unknown_outputs = 0

``make logic`` runs both by hand. The bench on the sequencer as it was before
the early readings (one reading at each phase's end) fails the slow case with
PASS high. The planted fault pass_last_reading (tests/faults/pass_last_reading.patch)
takes PASS from the last reading alone; on a patched copy the bench gives
failures = 9 (the slow case and both stuck-high cases end with PASS high).
