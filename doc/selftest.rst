Self-test cases
===============

The selftest bench (benches/selftest.sp) takes four parameters. Its defaults
give the row selftest, and each own row sets one of them.

.. list-table::
   :header-rows: 1
   :widths: 20 11 69

   * - Parameter
     - Default
     - Meaning
   * - enable_delay
     - 20u
     - TEST_EN rises with a 10 ns edge at this time. A time within the supply ramp makes TEST_EN follow the supply, so 0 holds it high from time zero (row selftest_enable_at_start).
   * - external_feedback
     - 1
     - 1 ties INN to OUT outside the IP, as the follower application does. 0 leaves INN open outside the IP, so OUT reaches INN through the test path's feedback switch alone (row selftest_feedback_switch).
   * - ramp
     - 1u
     - Time of the supply ramp from zero. The transient runs to 5 us past the 35th clock edge after TEST_EN, on which DONE and PASS rise, or to 0.2 ms past the ramp, whichever is later.
   * - max_step
     - 0.2u
     - Maximum time step of the transient, which is ngspice's default for 1.2 ms.

The clock's first rising edge is at 10 us, and with TEST_EN at 20 us the
first edge counted is at 40.5 us. The run ends 5 us after the 35th, at
1.083 ms: DONE and PASS rise on that edge, and a self-test that takes
longer ends without DONE and gives no figure, although its row allows 64
cycles. Starting the clock 10 us after TEST_EN instead would save 30 us
more, but the self-test on the macro's gates then stopped (Design
failures). The selftest_macro bench of signoff/macro.toml ends the same way.

Its measurement prints the clock cycles from TEST_EN to DONE and to PASS,
each counted to the rise that holds to the end of the record, and the supply
at those rises (done_supply_v, pass_supply_v) and where READY crosses half of
the supply (ready_supply_v). PASS that rises and falls again gives no
pass_cycles.

The case with INN open exercises the feedback switch. In a copy of the
project with the gate of S_fb tied to VSS,
``signoff sim signoff/scumble.toml selftest --corner tt --schematic --at external_feedback=1 --at enable_delay=20u``
still passed in 33 cycles with the first sequencer, while the same command
with external_feedback=0 ended with PASS low (BELOW low in every reading).
That copy is not kept.

On a 10 ms supply ramp with TEST_EN high from time zero (``make
selftest-ramp``, doc/selftest_ramp.rst), the self-test does not wait for the
supply. At tt, READY crosses half of the supply at 0.129 V, and DONE and PASS
rise together with the supply at 0.545 V, 35 cycles after TEST_EN. PASS then
reads high to the end of the record, so a tester that raises TEST_EN during
the ramp reads a result taken far below the rated supply of 0.85 to 1.0 V. The
datasheet therefore states that TEST_EN may rise only once the supply is
within its range. In this bench
the sequencer sees its inputs only above half of the final supply (0.45 V at
tt), the threshold of its input bridges, which sets where the test starts.
At slow, ngspice reports a time reversal in the Icarus VPI at 5.29 ms and
5.38 ms (supply near 0.45 V, at clock edges), and signoff voids the run. A
maximum step of 50 ns (in the record) and of 0.1 us
(``signoff sim signoff/scumble.toml selftest --corner slow --at ramp=10m --at enable_delay=0 --at external_feedback=1 --at max_step=0.1u --samples 0 -j 1``,
with the first sequencer) gave the same reversals at the same times, so a
smaller step does not cure it.

``make coverage`` (doc/selftest_coverage.rst) runs the self-test at tt with Cm
and Cp made 1, 3, 10 and 30 times larger, on the schematic, in copies of the
project under build/coverage, in the normal mode:

.. list-table::
   :header-rows: 1
   :widths: 13 13 39 35

   * - Scale
     - UGB
     - Follower 1% settling
     - Self-test
   * - 1
     - 116 kHz
     - 10.6 us
     - PASS at 35 cycles
   * - 3
     - 40 kHz
     - 31.9 us
     - PASS at 35 cycles
   * - 10
     - 12.1 kHz
     - not settled to 1% within 100 us
     - PASS at 35 cycles
   * - 30
     - 4 kHz
     - not settled within 100 us
     - PASS low, DONE at 35 cycles

With the first sequencer, which read each window six cycles after the level
change, the same record gave PASS at 33 cycles at every scale. The readings
now start one clock period (30.5 us) after each change, as early as the
32.768 kHz clock allows, so the self-test fails a follower that is still
outside the 40 mV half window one period after a 150 mV step. That is an
amplifier of about 4 kHz of UGB; it passes one of 12 kHz, five times under
the specification's 60 kHz. The self-test therefore catches a dead or grossly
slow amplifier, a comparator stuck high or low (logic bench), an open
feedback switch (row selftest_feedback_switch), a missing bias or READY, and
an offset beyond the 40 mV half window, which the comparators' trip points
move by up to 11 mV over 30 mismatch samples (doc/mismatch.rst). It does not catch a UGB, gain, phase
margin, noise or offset that misses its row by less than that.
