Layout of the analog blocks
===========================

``make layout`` draws the three analog cells, scumble_core, scumble_bias and
scumble_testpath, each with a short gdstk script of its own (layout/core.py,
layout/bias.py and layout/testpath.py), places them with the flow's routed
sequencer in the macro, scumble_macro (layout/macro.py, section Macro), and
extracts each with ``signoff extract``. The rule constants, the schematic reader, the kit's PCells and
standard cells and the plot are in one module, layout/kit.py, which the three
scripts import. Each script reads its devices' sizes from the block's
subcircuits and writes its drawing into doc/ (core.png, bias.png,
testpath.png). Each block is signed off in a configuration of its own
(signoff/core.toml, signoff/bias.toml, signoff/testpath.toml) with the kit's
DRC deck, LVS against its schematic, C-only extraction and a row of its own
at the tt, slow and fast corners, and signoff/scumble.toml simulates all three
from their extracted netlists.

Core
----

layout/core.py places the kit's PCells and wires them, and writes the drawing
doc/core.png.
The script reads every device's size from the core's subcircuits, so a resize
is redrawn by running it again; the position of each device is set in the
script (FLOORPLAN for the MIM squares, BANDS for the transistors).

The six MIM squares take 22,980 um2 of the cell, so the transistors sit under
them, wired in Metal1 to Metal4 alone. They sit only under the squares whose
bottom plate is OUT, the net of lowest impedance, and none lies under Cp or
Cph.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Part
     - Placement
   * - MIM squares
     - two rows, 4.4 um apart: Cmh (two 70.9 um squares) and Cp (36.5 um) above, Cm (two 57.4 um squares) and Cph (70.7 um) below, Cp over Cph
   * - stage-4 pull-down
     - 44 fingers of 1 um x 4 um folded in four parts of 11, two parts a band, a dummy at each band end
   * - mirror
     - one band, D1 O1 D2 O2 O3 D3 O4 D4 in units of two fingers, a dummy at each end
   * - vbn diode, stage-2 driver, stage-3 load and feedforward
     - one band of the same fingers, a dummy at each end
   * - heavy mode's replicas; its switches, holds and inverter
     - one band, the replicas with a dummy at each end
   * - input pair
     - two rows of 10 um x 4 um fingers, ABBA over BAAB, a dummy at each row end; its own n-well, tied to the tail node by an ntap strip below and above
   * - PMOS on VDD (tails, master diode, vbn and replica sources, inverter, stage-2 load, stage-3 driver, pull-up)
     - one row in one n-well with an ntap strip, beside the pair
   * - offset trim, sinks and reference diode
     - the bottom band, under the two Cm squares: 40 units of 0.3 um x 16 um in five columns of eight, a row of dummies above and below; each side's sinks on a checkerboard over the upper six rows, each bit centred on the middle column, the ten diode units in the two rows below
   * - offset trim, switches and sign inverter
     - beside the units: each bit's two switches side by side on one poly gate, the sign switches and the inverter's NMOS on top
   * - offset trim, reference chain and the inverter's PMOS
     - the eight 1 um x 4 um devices stacked in a well of their own with an ntap strip, the series nodes joined strip to strip
   * - NMOS
     - each band with a ptap strip above it; the trim's units and switches between a ptap strip below and one above

.. list-table::
   :header-rows: 1
   :widths: 21 79

   * - Wiring
     - Layers
   * - device nets
     - drain and source bars on Metal2 across each device, gates on a poly and Metal1 bar below it, all dropped on Metal3 to the band's channel
   * - channels
     - one Metal4 track a net below each band; N1 nearest the devices, then OUT
   * - between channels
     - a Metal3 trunk for each net in several channels, in the free column that adds the least track
   * - bottom plates
     - Via4 up from the tracks of the plate's net that run under it; a square whose bottom plate is the net of the top plate above it is linked across the gap in TopMetal1 (not used by the drawn core)
   * - top plates
     - TopMetal1 out to a TopVia1 on a Metal5 island in the gap beside the square, Via4 down to the net's track
   * - trim units
     - gates on one Metal2 line a column; sources on Metal3 lines over the gates, down to the band's channel; drains on Metal3 lines up to two Metal2 buses over the top dummy row; each unit's contact strips lengthened on Metal1 to the least area of M1.d
   * - trim, to the rest of the core
     - one Metal3 line up from each drain bus, and lines up from the strips and the chain (VSS, VDD, IB), to the tracks of the channel above, clear of that band's drops
   * - ports
     - labelled on their Metal4 tracks; TRIM0 to TRIM4, which have none, on the Metal4 pads of their gates

``signoff run signoff/core.toml`` signs off the drawn core alone at the tt,
slow and fast corners, with its own open-loop bench (the core biased by
scumble_bias, 20 pF) and the size of the drawing (``python -m layout.measure``
prints the width, height and aspect of the top cell's bounding box); its last
line is SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 47 53

   * - Check
     - Result
   * - DRC, kit deck
     - no violation (density and antenna rules not run)
   * - LVS
     - 103 devices and 12 ports match
   * - Size
     - 195.5 um x 147.2 um, 28,778 um2 (at most 30,000 um2)
   * - Aspect, longer side over shorter
     - 1.33 (at most 2)
   * - Wiring capacitance, extracted
     - 1,324 fF (979 fF without the trim)
   * - DC open-loop gain, extracted core, vcm 0.15 and 0.35 V
     - 97.4 and 99.0 dB at tt, 99.2 and 100.3 dB at slow, 91.4 and 96.9 dB at fast (at least 85 dB)
   * - Planted fault, pair well tied to VDD
     - caught by LVS

Most of the wiring capacitance against the old strip's 532 fF is the bottom
plates of Cm and Cmh (OUT) over the substrate. Cph has the free plate PH on
its bottom plate, so its substrate capacitance hangs on PH, and with HEAVY high
on n1, rather than on n3. The sinks' drains join on Metal2 under the OUT
plates rather than on Metal4 tracks in the channel above, which gave less
coupling from n1d to OUT than tracks there.

``make rules`` measures the latch-up rule LU.b and the wide-metal spacing rules
of the specification on the drawn core with the project's own script
(layout/rules.py), apart from signoff's DRC. It prints the worst figure of
each and fails on a violation. On this layout it gives:

.. list-table::
   :header-rows: 1
   :widths: 44 38 18

   * - Rule
     - Worst
     - Limit
   * - LU.b, N+ to the nearest substrate tie
     - 9.65 um, the middle of a trim unit
     - at most 20 um
   * - Metal1 beside a line wider than 0.3 um
     - 0.97 um
     - at least 0.22 um
   * - Metal2 beside a line wider than 0.39 um
     - no such pair over a run above 1 um
     - at least 0.24 um
   * - Metal3 beside a line wider than 0.39 um
     - no line that wide
     - at least 0.24 um
   * - Metal4 beside a line wider than 0.39 um
     - no line that wide
     - at least 0.24 um
   * - Metal5 beside a line wider than 0.39 um
     - 0.65 um
     - at least 0.24 um
   * - Metal5 beside a line wider than 10 um
     - 3.20 um
     - at least 0.6 um
   * - TopMetal2
     - not used by the core
     -

Bias
----

layout/bias.py draws scumble_bias as one band of devices between the
substrate rail (VSS, Metal1 on a ptap strip) and a band under the supply
rail (VDD, Metal1 on an ntap strip), with one Metal2 track a net over the
devices. The cell is 202.0 um x 13.3 um; its width is set by the start-up
pull-up, one 0.15 um x 200 um PMOS finger, so it fits along the core's
195.5 um edge.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Part
     - Placement
   * - beta multiplier and its copies
     - one row of 2 um x 4 um NMOS fingers, D O T S A B U C D D C U B A S T O D: the unit (U) among the four wide devices (A to D), the core's and the test's copies (O, T) and the start-up's pull-down (S) outside them, mirrored about the middle, a dummy at each end tied to VSS
   * - test switch, kick, READY's NMOS
     - beside the matched row, each with its gate contact beside it
   * - PMOS mirror and READY's PMOS
     - one row in an n-well on VDD, the mirror's two devices side by side between two dummies, under one pSD rectangle
   * - rhigh degeneration
     - twelve series segments of 0.5 um x 7.035 um, drawn as one array of straight strips 1.35 um apart, joined head to head at the top and the bottom in turn, with a dummy strip at each end on VSS
   * - start-up pull-up
     - one 0.15 um x 200 um PMOS finger under the supply rail, its gate on a poly tab down to VSS
   * - wiring
     - drains, sources and gates in Metal1 up to nine Metal2 tracks (RS, NG, PG, TS, IBCORE, IBTEST, TEST, READY, SU)
   * - ports
     - IBCORE, IBTEST, TEST and READY labelled on their Metal2 tracks at the left edge, VDD and VSS on their Metal1 rails

The degeneration was one 85.5 um strip in the schematic. It is now twelve
segments in the schematic too, each 7.035 um long, so that the twelve heads
keep 277 kOhm at tt, and LVS matches them one by one.

``signoff run signoff/bias.toml`` runs the bias alone after a 1 us supply
ramp into a diode sized as the core's master (benches/bias.sp) and reads
IBCORE and READY 100 us later. Its last line is SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 47 53

   * - Check
     - Result
   * - DRC, kit deck
     - no violation (density and antenna rules not run)
   * - LVS
     - 27 devices and 6 ports match
   * - Size
     - 202.0 um x 13.3 um, 2,680 um2
   * - Wiring capacitance, extracted
     - 219 fF
   * - IBCORE, 100 us after a 1 us ramp (110 to 480 nA)
     - 214.1 nA at tt, 125.2 nA at slow, 427.8 nA at fast
   * - READY over VDD (at least 0.9)
     - 0.9999 at fast, the least
   * - ``make rules``
     - LU.b 1.90 um at worst (at most 20 um); Metal1 0.37 um beside a line wider than 0.3 um (at least 0.22 um); no Metal2 line wider than 0.39 um

Test path
---------

layout/testpath.py draws scumble_testpath, with the ladder and both
comparators, as one leaf cell of 86.0 um x 40.7 um. From the foot up it is
the ladder's rppd array, the substrate rail, the NMOS band, a channel of
Metal2 tracks, and the PMOS band with the kit inverters, mirrored under the
supply rail.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Part
     - Placement
   * - rppd ladder
     - 89 identical units of 0.5 um x 9.575 um (near 5 kOhm at tt), one array of straight strips 0.86 um apart in series order from VSS, joined head to head at the bottom and the top in turn, with a dummy strip at each end on VSS; each tap rises from the head where it lies
   * - switches
     - the input, feedback, level and window NMOS switches side by side at the left of the NMOS band
   * - comparator input pairs
     - each pair as two fingers a device, dummy A B B A dummy, in an n-well of its own on TAIL with an ntap strip at each end, in the NMOS band beside its comparator's NMOS loads and second stage
   * - PMOS mirror
     - the IB diode between the two tails and the two second-stage sources, a dummy at each end, in the PMOS band
   * - PMOS switches
     - the ladder's header, the tail and second-stage switches, the clamps and the output PMOS, in the PMOS band beside the mirror
   * - kit inverters
     - the nine sg13g2_inv_1 of the control lines and enables, placed from the kit's GDS at the left of the PMOS band, their VDD rail on the band's rail
   * - wiring
     - the NMOS band rises to the Metal2 tracks in Metal1; the PMOS band and the ladder's taps drop or rise to them in Metal3, the taps on the lowest tracks and the ports on the top ones
   * - ports
     - the ten signal ports and the inner nets LOW and HIGH labelled on their Metal2 tracks, VDD and VSS on their Metal1 rails; the tracks of VIN, INP, INN and OUT run out to the left edge and those of TEST, LEVEL, WINDOW, ABOVE, BELOW and IB to the right edge, where the macro joins them

The ladder had sections of one strip each (16, 4, 4, 7, 4, 4 and 51
ninetieths less the header). It is now a string of identical units, each
its own device in the schematic, so that LVS matches them one by one and the
tap ratios rest on equal strips. The top section is 50 units: the header's
2.6 kOhm is about half a unit, so the taps sit 0.5% over their ninetieths,
where 51 units would put them 0.6% under. The comparator's pair is now two
fingers a device in the schematic too.

The kit's ntap1 PCell draws nBuLay around its active. Under the kit
inverters it made a pnpMPA of their PMOS in the extraction, so the supply
rail's ntap strip starts beyond the inverters, whose own rail ties their
well.

``signoff run signoff/testpath.toml`` runs the test path alone with TEST
high, 200 nA sunk from IB and OUT ramped slowly through both references
(benches/comparators.sp), and takes each comparator's trip point less its
reference, LOW for ABOVE and HIGH for BELOW, in both windows. Its last line
is SIGNOFF PASS, with the planted fault ladder_taps_swapped caught by LVS.

.. list-table::
   :header-rows: 1
   :widths: 47 53

   * - Check
     - Result
   * - DRC, kit deck
     - no violation (density and antenna rules not run)
   * - LVS
     - 143 devices and 12 ports match
   * - Size
     - 86.0 um x 40.7 um, 3,503 um2
   * - Wiring capacitance, extracted
     - 461 fF
   * - ABOVE's trip less LOW, windows 0 and 1 (within 10 mV)
     - -0.31 and -0.28 mV at tt, -0.12 and -0.10 mV at slow, -0.93 and -0.89 mV at fast
   * - BELOW's trip less HIGH, windows 0 and 1 (within 10 mV)
     - 0.46 and 0.44 mV at tt, 0.26 and 0.24 mV at slow, 1.03 and 1.01 mV at fast
   * - ``make rules``
     - LU.b 4.90 um at worst (at most 20 um); Metal1 0.37 um beside a line wider than 0.3 um (at least 0.22 um); no Metal2 pair over a run above 1 um, no Metal3 line wider than 0.39 um

Macro
-----

layout/macro.py places the three drawn blocks and the flow's routed
sequencer (build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds) in one
cell, scumble_macro, of 367.2 um x 211.7 um, and joins them with straps. It
reads each block's port labels from its GDS, runs each port out to a channel
beside the blocks and holds no router: every net has its own track, mostly
Metal4 across and Metal5 up and down, with stacked vias where they meet;
HEAVY and TRIM0 to TRIM4 run under the sequencer on Metal3. The sequencer's
own routing grid (flow/make_tracks.tcl, 0.48 um across and 0.42 um up every
layer) is not the platform's, so its pins to the hub are bridged out to the
platform's tracks at the macro's edge. The blocks
keep their own layers below: the core's Metal1 to TopMetal1, the bias's
Metal1 and Metal2, the test path's Metal1 to Metal3, and the sequencer's
Metal1 to TopMetal2.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Placement
   * - core
     - at the bottom left, with a 16.6 um channel on its left for the analog tracks and the supply straps
   * - sequencer
     - right of the core across a 12 um channel, 5 um above the bottom edge; its pins to the blocks on its left edge and the hub's on its right (flow/pins.tcl)
   * - test path and bias
     - side by side above the core and the channel over it, 7 um apart
   * - core's ports
     - their Metal4 tracks run out to the core's left edge (INP, INN, OUT, IB, VDD, VSS, HEAVY) or right edge (TRIM0 to TRIM4); HEAVY goes round above the core, because the way right runs under the Metal5 plate of Cp, which is n1
   * - test path's ports
     - Metal2 out of its left edge (VIN, INP, INN, OUT) and right edge (TEST, LEVEL, WINDOW, ABOVE, BELOW, IB)
   * - bias's ports
     - Metal2 out of its left edge into the channel between the test path and the bias
   * - sequencer's inner nets
     - along the channel above the core, down the channel beside it and into its Metal3 pins
   * - HEAVY and TRIM0 to TRIM4
     - down the channel beside the core and under the sequencer on Metal3, two Metal4 tracks (0.84 um) apart, to their pins at the right edge
   * - VDD and VSS
     - 4 um TopMetal2 straps, VDD outside VSS so that they never cross, from the bottom left up the left channel and across the top to the bias's far end; stacked vias to the core's Metal4 supply tracks and to the Metal1 rails of the test path and the bias
   * - VDDD and VSSD
     - the sequencer's own TopMetal2 ring, brought out at the right edge
   * - substrate
     - the kit's digital boundary layer (DigiBnd, 16/0) over the sequencer, which Magic's rules take as a substrate region of its own, so that VSSD and VSS stay two nets
   * - pins
     - 17 shapes at the edge, each a metal shape, the same shape on pin purpose and its label on pin purpose, which Magic reads as ports; VIN on Metal2, INN and OUT on Metal4 at the left edge, the hub's digital pins on Metal3 and the control pins on Metal4 at the right edge, the supplies on TopMetal2
   * - pins on the hub's tracks
     - every pin but the supplies is a stub 0.84 to 1.08 um long, centred in x and y on the routing tracks of its layer in the platform's make_tracks.tcl (Metal2 and Metal4 0.42 um, Metal3 0.48 um, from zero), and joined to its net through a via to the next metal: Magic's LEF writer gives a pin all the metal joined to it on its own layer, so a net that reached its pin on the same layer would move the pin's centre off the track
   * - outline
     - a prBoundary rectangle (189/4) from the origin, 765 sites of 0.48 um by 56 rows of 3.78 um, which Magic takes as the LEF's SIZE, with ORIGIN 0 0; the script stops if a shape lies outside it

layout/lef.tcl has Magic read the GDS, set each port's direction and use,
and write the abstract with ``lef write -hide`` into
build/layout/scumble_macro.lef. ``make rules`` is not run on the macro,
whose own shapes are straps, vias and pins; each block's rule figures above
stand for it.

``signoff run signoff/macro.toml`` lists scumble_macro alone, which hides
the blocks' own layouts, and judges it at the tt, slow and fast corners.

.. list-table::
   :header-rows: 1
   :widths: 47 53

   * - Check
     - Result
   * - DRC, kit deck
     - no violation (density and antenna rules not run)
   * - LVS
     - 1723 devices and 17 ports match
   * - LEF
     - 17 pins, no metal outside a PIN or an obstruction, 367.2 by 211.68 um, ORIGIN 0 0
   * - Size (macro_area, macro_aspect)
     - 367.2 um x 211.7 um, 77,729 um2 (at most 120,000), sides 1.73 to 1 (at most 2)
   * - Wiring capacitance, extracted
     - 4,212 fF
   * - Pins on tracks, size on the site (tests/test_layout_macro.py)
     - 13 pins on their tracks, SIZE a whole number of sites and rows
   * - Planted fault done_pass_swapped
     - caught by LVS
