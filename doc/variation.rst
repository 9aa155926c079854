Crossings and mismatch
======================

``make crossings`` ran the shortest benches at the six crossings that the locked
corners leave out (ff at 0.85 V and 70 C, ss at 1.0 V and 0 C, sf, fs, ss
with bcs passives and ff with wcs passives), in both modes, on the same
netlists; the record is doc/crossings.rst. Every binding row held at every
crossing.

.. list-table::
   :header-rows: 1
   :widths: 43 28 29

   * - Figure
     - Normal mode
     - Heavy mode
   * - Least phase margin
     - 93.2 deg (ss, bcs passives, 30 pF)
     - 87.9 deg (ss, bcs passives, 100 pF)
   * - Least gain margin
     - 17.1 dB (ss, bcs passives, 30 pF)
     - 19.7 dB (ss, bcs passives, 100 pF)
   * - Largest ringing of the 10 mV step
     - 0.36% (ff, wcs passives, 10 pF)
     - 2.16% (ss, bcs passives, 100 pF)
   * - Least DC gain
     - 91.7 dB (ff, 0.85 V, 70 C)
     - 91.6 dB (ff, 0.85 V, 70 C, 100 pF)
   * - Least UGB
     - 91.4 kHz (ff, wcs passives)
     - 52.2 kHz (ff, wcs passives, 100 pF)
   * - Longest follower 1% settling
     - 13.3 us (ff, wcs passives)
     - 36.5 us (ff, wcs passives, 100 pF)
   * - Longest follower 0.1% and 0.02% settling (printed only)
     - 24.2 and 35.9 us (ff, wcs passives)
     - 56.4 and 69.7 us (ff, wcs passives, 100 pF)
   * - Largest input noise at 1 kHz
     - 158.6 nV/rtHz (ff, 0.85 V, 70 C, code +15)
     -
   * - Least trim span, and the step
     - 3.12 mV (ss, 1.0 V, 0 C); step 0.210 to 0.307 mV
     -
   * - Longest return within 1.5 mV after a change of HEAVY
     -
     - 7.4 us (ff, wcs passives)

The three self-test cases passed in 35 cycles everywhere. The idle power
reached 8.34 uW with ff transistors at 0.85 V and 70 C in both modes, over
the 8 uW that the specification states at typical alone. The heavy-mode
runs of the openloop bench with ff transistors and wcs passives exit 1,
because signoff also judges the normal mode's 60 kHz UGB row on them (52.2 kHz
at 100 pF); the record leaves such a row out of the verdict.

``make mc`` ran the fixed-seed mismatch sets of doc/mismatch.rst at typical:

.. list-table::
   :header-rows: 1
   :widths: 37 7 12 12 32

   * - Figure
     - Samples
     - Mean
     - Sigma
     - Worst
   * - Input offset
     - 200
     - -0.06 mV
     - 0.79 mV
     - 2.23 mV
   * - Phase margin, 30 pF, vcm 0.15 V and 0.35 V
     - 30 each
     - 94.8 and 95.1 deg
     - 0.44 and 0.42 deg
     - 93.4 deg
   * - Gain margin, 30 pF, vcm 0.15 V and 0.35 V
     - 30 each
     - 18.2 and 18.7 dB
     - 0.28 and 0.29 dB
     - 17.4 dB
   * - Ringing, 30 pF, vcm 0.15 V and 0.35 V
     - 30 each
     - 0.03% and 0.02%
     -
     - 0.07%
   * - Phase margin, heavy mode, 100 pF, vcm 0.15 V and 0.35 V
     - 30 each
     - 94.6 and 96.2 deg
     - 1.7 and 1.4 deg
     - 89.9 deg
   * - Gain margin, heavy mode, 100 pF
     - 30 each
     - 20.4 and 21.3 dB
     - 0.35 and 0.34 dB
     - 19.5 dB
   * - Ringing, heavy mode, 100 pF
     - 30 each
     - 0.36% and 0.13%
     -
     - 1.71%
   * - Idle power, either mode
     - 30
     - 6.42 uW
     - 0.44 uW
     - 7.31 uW
   * - ABOVE trip point less its reference
     - 30
     - -0.20 mV
     - 3.59 mV
     - -7.2 mV, 32.8 mV of the 40 mV half window left
   * - BELOW trip point less its reference
     - 30
     - -0.20 mV
     - 3.43 mV
     - 6.7 mV, 33.3 mV left

The trip points are the same in both windows within 0.05 mV. The samples
draw every device of the netlist, so the trim's devices, added since the
previous record, give each sample other draws than before. Each set runs
on the same netlists as the rows, the core extracted. The idle power is the
same in both modes, because HEAVY switches capacitors alone.
