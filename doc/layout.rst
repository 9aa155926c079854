Layout of the core
==================

``make layout`` draws scumble_core with layout/core.py, a gdstk script that
places the kit's PCells and wires them, and writes the drawing doc/core.png.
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
