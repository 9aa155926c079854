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
