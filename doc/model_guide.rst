Model of the core
=================

The model (model/) is the nodal model of the core, (G + sC) v + (g_p + s c_p)
vp + (g_n + s c_n) vn = 0, at the nodes n1, n1d, n2, n3, OUT, MH and PH, with
the load on OUT and INN tied to OUT as a follower. MH and PH are the free
plates of the heavy mode's Cmh (to OUT) and Cph (to n3). In the normal mode
each is held through its switch at a replica diode (near 380 kOhm at tt), so
Cmh and Cph hang as series RC branches on OUT and n3, with corners near 28
and 70 kHz. Folded into a plain load at the admittance deck's 1 kHz, they
would take the model's least damping at tt and 20 pF from 0.759 to 0.586. In
the heavy mode a switch of near 1 kOhm (Cmh) and 2 kOhm (Cph) at tt joins
each plate to n1. python-control gives the model's open-loop gain, loop gain
margins, poles and step response. The large-signal follower keeps every term
linear except the pair, whose current into n1 and n1d saturates as g_p v_sat
tanh((vp - vo) / v_sat).

Its parameters come from the command bench settling_model (``python -m
model.bench``), which lists scumble_core, scumble_bias and scumble_testpath and
simulates at the corner that signoff gives it, from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Every extraction deck drives the HEAVY pin through 1 kOhm
from VDD (heavy mode) or ground (normal mode), as the benches do.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Deck
     - What it gives
   * - operating point, core and bias as a follower at 0.2 V and at 0.35 V, in each mode
     - the node voltages
   * - admittances, every model node and both inputs held at the operating point, one source excited at a time, AC at 1 kHz, in each mode
     - G and C of the stages, switches, devices and wiring together, and the input columns
   * - pair saturation, INP moved by 0.3 V either way with the nodes held
     - the pair's current into n1 and n1d, hence v_sat
   * - the netlist's cap_cmim instances, those of the core's subcircuits included
     - the drawn Cm (n1 to OUT), Cp (n3 to n1), Cmh (MH to OUT) and Cph (PH to n3)
   * - benches/follower.sp itself, on the same header and netlist, with cload=20p heavy=0 and with cload=100p heavy=1 (in the run folder's heavy/)
     - the transistors' 1% settling in each mode

The bench then steps the large-signal model from 0.2 to 0.35 V (linearised at
0.35 V, from the operating point at 0.2 V) and back in each mode, and prints
these figures:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Meaning
   * - model_settle_us, transistor_settle_us, error_pct
     - normal mode, 20 pF: the model's and the transistors' 1% settling, and their difference as a share of the transistors' figure (row model_agreement)
   * - model_heavy_settle_us, transistor_heavy_settle_us, error_heavy_pct
     - the same in the heavy mode at 100 pF (row model_agreement_heavy)
   * - model_gain_db, model_ugb_khz, model_pm_deg
     - the normal mode's model at 0.35 V
   * - model_gain_db_heavy, model_ugb_khz_heavy, model_pm_deg_heavy
     - the heavy mode's model at 0.35 V
   * - gm1_us to go_us, gmh_us, gph_us, c1_pf to cl_pf
     - the normal mode's stage parameters; gmh and gph are the plates' conductances
   * - gmh_us_heavy, gph_us_heavy
     - the switches from MH and PH to n1 in the heavy mode

It writes the parameters to core.json in its run folder: the normal mode's
cores at both levels (low, high) and the heavy mode's (heavy_low,
heavy_high). From the run ``signoff run signoff/scumble.toml``, on the extracted
core:

.. list-table::
   :header-rows: 1
   :widths: 8 20 9 8 19 9 8 19

   * - Corner
     - Model 1% settling, normal
     - Transistors
     - Error
     - Model 1% settling, heavy
     - Transistors
     - Error
     - Model UGB, normal and heavy
   * - tt
     - 10.44 us
     - 10.62 us
     - 1.65%
     - 29.17 us
     - 29.86 us
     - 2.33%
     - 115.6 kHz, 69.2 kHz
   * - slow
     - 17.49 us
     - 17.68 us
     - 1.10%
     - 48.29 us
     - 49.24 us
     - 1.93%
     - 67.6 kHz, 37.3 kHz
   * - fast
     - 5.81 us
     - 5.91 us
     - 1.62%
     - 16.34 us
     - 16.53 us
     - 1.13%
     - 220.9 kHz, 144.4 kHz

``make model`` (``python -m model.record``) runs settling_model and the noise
bench at tt, slow and fast, 200 offset samples at tt and the trim bench over
200 samples at tt, which finds each sample's code at 27 C and holds it at 0
and 70 C. It fits S(f) = S_white + K / f to the noise, and runs the normal
mode's model over a record of 500 sensor steps at each corner (a new level
from 0.15 to 0.35 V every 30 us, fixed seed, the fitted noise added), reading
the error at the end of each hold, once with the raw offset of a drawn part
and once with its trimmed offset. It writes doc/model.rst and doc/model.png.
Its last run, on the extracted core with the trim drawn, gave:

.. list-table::
   :header-rows: 1
   :widths: 8 14 11 8 11 14 17 17

   * - Corner
     - Model 1% settling
     - Transistors
     - Error
     - Model UGB
     - RMS error at 30 us
     - 99% of error with offset
     - 99% of error with trimmed offset
   * - tt
     - 10.45 us
     - 10.62 us
     - 1.63%
     - 115.5 kHz
     - 49.3 uV
     - 1.91 mV
     - 0.199 mV
   * - slow
     - 17.48 us
     - 17.67 us
     - 1.09%
     - 67.6 kHz
     - 112.3 uV
     - 2.02 mV
     - 0.331 mV
   * - fast
     - 5.81 us
     - 5.95 us
     - 2.32%
     - 221.4 kHz
     - 67.4 uV
     - 2.03 mV
     - 0.227 mV

The noise fit of each corner is the noisiest of the noise bench's runs, which
now include the full-scale codes; at every corner that is a run at code -15.
Over the 200 trim samples the trimmed offset has a sigma of 0.072 mV at 27 C,
0.110 mV at 0 C and 0.203 mV at 70 C. Four of the 200 samples lie beyond the
0.5 mV of offset_trimmed_hot at 70 C (worst 0.627 mV) and none beyond the
limits at 27 and 0 C; the row judges the first 30 samples, whose worst at
70 C in this run is 0.417 mV. The design failures give the cause.

The RMS error at slow is twice that of the first version's core (55.1 uV).
In a scratch evaluation of the slow corner's linear model (not kept), the
150 mV step was 152 uV from its final value 30 us after the edge, and 28 uV
with Cmh and Cph taken out of the model, so the held plates leave a tail of
about 0.1% of the step that has not died out by the end of each hold. The
1% settling is not affected.

``python -m model.compensation CORE_TT CORE_SLOW CORE_FAST`` applies the sizing
rule to the model of each corner (the core.json files of settling_model) in
both modes. In each it prints the region where every coefficient of the
open-loop denominator is positive, then sets the positive-feedback capacitor
for a least damping of 1/sqrt(2) at typical and takes the Miller capacitor of
the shortest settling that keeps the mode's UGB target at typical, 60 degrees
of phase margin and a least damping of 0.5 at every corner and load. It also
prints the choice of least total capacitance that meets the corner damping,
phase margin and UGB targets, and the corner table of each choice and of the
drawn values. At each corner the capacitors carry that corner's cmim spread
(1.1 at slow, 0.9 at fast).

.. list-table::
   :header-rows: 1
   :widths: 8 31 11 14 24 12

   * - Mode
     - Sized
     - Loads
     - Damping target at
     - UGB target at typical
     - Drawn
   * - normal
     - Cm, Cp
     - 10, 20, 30 pF
     - 20 pF
     - 100 kHz (60 kHz left at slow)
     - 9.9 pF, 2.0 pF
   * - heavy
     - Cmh, Cph, beside the drawn Cm and Cp
     - 30, 100 pF
     - 100 pF
     - 55 kHz (30 kHz left at slow)
     - 15.1 pF, 7.5 pF

On the extracted model of the three cases the rule gives:

.. list-table::
   :header-rows: 1
   :widths: 9 21 20 50

   * - Mode
     - Butterworth choice
     - Least total
     - Drawn: least damping, least PM, UGB at typical and slow
   * - normal
     - Cm 7.7 pF, Cp 2.4 pF
     - Cm 7.2 pF, Cp 2.9 pF
     - 0.545 (fast, 30 pF), 93.5 deg, 115.5 kHz, 67.6 kHz (20 pF)
   * - heavy
     - Cmh 14.5 pF, Cph 14.9 pF
     - Cmh 12.6 pF, Cph 9.5 pF
     - 0.502 (fast, 100 pF), 86.7 deg, 69.2 kHz, 37.3 kHz (100 pF)

The drawn values meet the rule's corner targets in both modes. The heavy
mode's Butterworth choice needs 7.4 pF more of Cph than is drawn, more MIM
than the core's area allows, and the normal mode's would raise the UGB of
every first-version row 1.4 times; neither is drawn (Design failures). The test cases
tests/cases/settling_model_*.json are the core.json files of the three
corners, written by tests/cases/make_settling_model.py from settling_model
runs on the extracted core.
