Flow of the sequencer
=====================

``make flow`` runs rtl/sequencer.sv, whatever it holds, through the stock
OpenROAD-flow-scripts flow in $FLOW_HOME on its ihp-sg13g2 platform, with
the project's flow/config.mk and flow/sequencer.sdc, from its own Makefile.
Every output lands in build/flow/; the routed design is
build/flow/results/ihp-sg13g2/sequencer/base/6_final.odb and 6_final.gds.
The target calls ``python -m flow.bench build/flow``, and signoff runs the same
module as the command bench flow in $SIGNOFF_DIR. The macro's netlist and
layout read the routed design from build/flow, since a bench's run folder is
emptied on every run: ``make layout`` first makes build/flow/sequencer.cdl,
which runs the flow and then OpenROAD's ``write_cdl`` on 6_final.odb with the
kit's standard-cell CDL (flow/write_cdl.tcl). flow/pins.tcl puts the pins that
join the analog blocks (ready, test, level, window, above and below) on the
die's left edge and the hub's pins (clk, test_en, done and pass) on its right
edge, as the macro's floorplan places them.

After the flow, the module times 6_final.odb in one openroad session for each
corner, with that corner's Liberty alone, the committed SDC with propagated
clocks and the flow's own extraction (6_final.spef, from the platform's one
set of RC rules, so both corners see the same wiring). It reads the detailed
router's count after its last iteration from the route log. It prints
``violations``, the worst setup and hold slack of each corner and
``setup_slack_ns`` and ``hold_slack_ns``, the worst over both, and exits non-zero
when the flow fails, leaves no routed design, or a log or report is missing
or unreadable.

.. list-table::
   :header-rows: 1
   :widths: 16 50 16 18

   * - Corner
     - Liberty
     - Supply
     - Temperature
   * - slow
     - sg13g2_stdcell_slow_1p08V_125C
     - 1.08 V
     - 125 C
   * - fast
     - sg13g2_stdcell_fast_1p32V_m40C
     - 1.32 V
     - -40 C

The kit's standard-cell Liberty starts at 1.08 V, so the flow times the logic
only at 1.08 and 1.32 V. At the rated 0.85 to 1.0 V the logic is covered only
by the self-test (the selftest row at each corner), a transistor-level run of
the whole circuit in which the sequencer's input and output gates are kit
transistors and its logic runs as RTL in Icarus through d_cosim, and by the
macro's follower row (signoff/macro.toml), which runs the routed gates as
transistors at each corner's supply with the clock running and the
sequencer held in reset. No row times the sequencer's own gates at the
rated supply; the self-test on the routed gates is the record of ``make
selftest-gates``.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Constraint
     - Setting
   * - clk
     - 32.768 kHz tester clock, 30517.578 ns
   * - above, below
     - input delay 20% of the period (max) and 0 (min); they are synchronised in two stages
   * - test, level, window, done, pass
     - output delay 20% of the period (max) and 0 (min), 10 fF load
   * - test_en, ready
     - asynchronous: at most 20% of the period to the reset synchroniser, no removal check
   * - inputs
     - driven by sg13g2_buf_1, the kit buffer at each edge of the sequencer
   * - derate
     - 5%, early and late, on cells and nets

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Flow setting
     - Value
   * - die, core
     - 141 um x 145 um; core 100.32 um x 102.06 um on the site grid, 20 um inside the die for the power ring
   * - CORNERS
     - slow fast, with SLOW_LIB_FILES and FAST_LIB_FILES as above; synthesis maps to the slow Liberty
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
   * - clock tree
     - CTS_CLUSTER_SIZE 8 (Liberty's fanout limit), CTS_BUF_DISTANCE 100 um
   * - tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl), layer adjustment 0.3 (flow/fastroute.tcl)
   * - FILL_CELLS
     - sg13g2_fill_1 and sg13g2_fill_2, no decap cells
   * - detailed router
     - at most 20 iterations
   * - NUM_CORES
     - 2

With the pin sides of flow/pins.tcl, ``make flow`` (build/flow) and the flow
bench of ``signoff run signoff/scumble.toml`` printed the same figures:

.. list-table::
   :header-rows: 1
   :widths: 35 16 16 16 17

   * - Figure
     - Slow
     - Fast
     - Worst
     - Limit
   * - Detailed router violations
     -
     -
     - 0
     - at most 0
   * - Worst setup slack
     - 6102.9521 ns
     - 6103.2842 ns
     - 6102.9521 ns
     - at least 0 ns
   * - Worst hold slack
     - 0.2680 ns
     - 0.1131 ns
     - 0.1131 ns
     - at least 0 ns

The routed design holds 121 cells besides fill: 30 flip-flops, 9 clock
buffers and 2 clock inverters, 18 buffers of timing repair, 5 inverters and
57 other gates, 2,368 um2 in all (the flow's 6_report.log). The run of
``make flow`` timed here took 56 s of wall time.
