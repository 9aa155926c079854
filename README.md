# scumble

scumble is a four-stage microwatt CMOS operational amplifier for the always-on
domain of an IHP SG13G2 sensor hub. It buffers a slow, low-biased sensor bridge
onto a 20 pF sampling and routing load from a 0.9 V rail, with more than 85 dB
of open-loop gain in under 8 uW. A static pin, HEAVY, sets a heavy-load mode
for 30 to 100 pF. It is compensated by cross-feedforward
positive feedback frequency compensation (CFPFC): a Miller capacitor Cm from
the output to the first stage, a capacitor Cp in a positive-feedback loop
around the two inner stages, and feedforward transconductors that bypass them.
A self-test path and its sequencer let a production tester check the
amplifier with one pin (TEST_EN) and a 32 kHz clock.

Every analog device is an sg13_lv transistor or a kit passive (rhigh, rppd,
cap_cmim). The circuits are hand-written SPICE under spice/, and the sequencer
is SystemVerilog under rtl/.

## Block diagram

```
                 +------------------------ Cm ------------------------+
                 |            +------------ Cp ------------+          |
  INP --+------+ |            |                            |          |
        | pair |-+-- n1 --+-- stage 2 --- n2 --- stage 3 --+-- n3 -- stage 4 --+-- OUT
  INN --+------+          |  (NMOS into PMOS diode)  (PMOS CS)          PMOS   |   20 pF
        | mirror --- n1d -------------------------- gmf3 (one third of the   |
        +------+ -- n1 -------------------------   stage-3 load) gmf4 (NMOS) -+
           IB -- master diode -- vbn diode ------- rest of the stage-3 load
  bias: beta multiplier with rhigh and start-up -> IBCORE, IBTEST (test only), READY
  test path: input and feedback switches, rppd ladder, two window comparators
  sequencer: CLK, TEST_EN, READY -> TEST, LEVEL, WINDOW; ABOVE, BELOW -> DONE, PASS
  heavy mode: HEAVY closes Cmh (OUT to n1) and Cph (n3 to n1) at n1;
              while it is low their free plates MH and PH sit on replicas of n1
```

| Subcircuit | File | Ports |
|---|---|---|
| scumble | spice/scumble.spice | VIN INN OUT TEST LEVEL WINDOW ABOVE BELOW READY HEAVY VDD VSS |
| scumble_core | spice/core.spice | INP INN OUT IB HEAVY VDD VSS |
| scumble_input | spice/input_stage.spice | INP INN N1 N1D VBP VDD VSS |
| scumble_gain_n | spice/gain_n.spice | N1 N2 VDD VSS |
| scumble_gain_p | spice/gain_p.spice | N2 N1D VBN N3 VDD VSS |
| scumble_output | spice/output_stage.spice | N3 N1 OUT VDD VSS |
| scumble_heavy | spice/heavy.spice | N1 N3 OUT MH PH IB HEAVY VDD VSS |
| scumble_bias | spice/bias.spice | TEST IBCORE IBTEST READY VDD VSS |
| scumble_testpath | spice/testpath.spice | VIN INP INN OUT TEST LEVEL WINDOW ABOVE BELOW IB VDD VSS |
| scumble_ladder | spice/ladder.spice | TEST T1 T2 T3 T4 T5 T6 VDD VSS |
| scumble_comparator | spice/comparator.spice | INP INN OUTP EN IB VDD VSS |
| scumble_sequencer | spice/sequencer.spice, rtl/sequencer.sv | CLK TEST_EN READY ABOVE BELOW TEST LEVEL WINDOW DONE PASS VDD VSS |

Cm is 9.9 pF and Cp is 2.0 pF. They were chosen before the layout on a
four-node model with the schematic's operating point and the pair's gm spread
over the corners as the transistors give it (0.66 to 1.66 of typical). One of
the three fingers of the stage-3 load is gated by n1d and is the feedforward
gmf3; the other two are gated by VBN, a diode in the core that copies the n1d
level without its signal. With the whole load on n1d the feedforward zero sat
under the loop's crossing (see Design failures). The sizing tables come from
`make gmid` and are drawn in doc/gmid.png, which `make doc/gmid.png`
regenerates.

### Heavy-load mode

HEAVY is static, held by the hub's always-on registers, so the sequencer stays
the only logic. With HEAVY low the amplifier is the first version, for 10 to
30 pF. With HEAVY high, NMOS switches at n1 add Cmh of 15.1 pF to the Miller
capacitor and Cph of 7.5 pF to the positive-feedback capacitor, so Cm rises to
25.0 pF and Cp to 9.5 pF, for 30 to 100 pF. n1 sits near 0.23 V, so the
switches have 0.6 V of gate drive at the slow corner and their series zero
lies near 5 MHz. No bias current changes, so the power is the same in both
modes.

| Pin | Direction | Level | Mode |
|---|---|---|---|
| HEAVY | input, static | low (VSS) | normal, load 10 to 30 pF |
| HEAVY | input, static | high (VDD) | heavy, load 30 to 100 pF |

A capacitor switched in at n1 must not carry the wrong charge: left at OUT's
level while n1 sits near 0.23 V, closing it would move n1 by tens of
millivolts and the output current by several times. While HEAVY is low each
free plate (MH of Cmh, PH of Cph) is therefore held through an NMOS switch at
a replica diode of the n1 level, a series pair of mirror units fed by half
the master current. Each plate has a replica of its own, because one replica
for both would couple OUT into n3 through the two capacitors in series. The
held capacitors hang on OUT and n3 through about 380 kOhm, which damps the
normal mode's closed-loop pair. The replicas sit 2 to 6 mV above n1, and the
heavy_change bench shows the change of mode during a held level.

Every bench takes a deck parameter heavy (0 or 1, default 0), which drives
HEAVY through 1 kOhm from VDD or VSS, as the control lines are driven. The
follower and openloop benches also take cload (default 20p). Every row of the
first version runs with heavy=0.

## Model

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

Its parameters come from the command bench settling_model (`python -m
model.bench`), which lists scumble_core, scumble_bias and scumble_testpath and
simulates at the corner that signoff gives it, from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Every extraction deck drives the HEAVY pin through 1 kOhm
from VDD (heavy mode) or ground (normal mode), as the benches do.

| Deck | What it gives |
|---|---|
| operating point, core and bias as a follower at 0.2 V and at 0.35 V, in each mode | the node voltages |
| admittances, every model node and both inputs held at the operating point, one source excited at a time, AC at 1 kHz, in each mode | G and C of the stages, switches, devices and wiring together, and the input columns |
| pair saturation, INP moved by 0.3 V either way with the nodes held | the pair's current into n1 and n1d, hence v_sat |
| the netlist's cap_cmim instances, those of the core's subcircuits included | the drawn Cm (n1 to OUT), Cp (n3 to n1), Cmh (MH to OUT) and Cph (PH to n3) |
| benches/follower.sp itself, on the same header and netlist, with cload=20p heavy=0 and with cload=100p heavy=1 (in the run folder's heavy/) | the transistors' 1% settling in each mode |

The bench then steps the large-signal model from 0.2 to 0.35 V (linearised at
0.35 V, from the operating point at 0.2 V) and back in each mode, and prints
these figures:

| Figure | Meaning |
|---|---|
| model_settle_us, transistor_settle_us, error_pct | normal mode, 20 pF: the model's and the transistors' 1% settling, and their difference as a share of the transistors' figure (row model_agreement) |
| model_heavy_settle_us, transistor_heavy_settle_us, error_heavy_pct | the same in the heavy mode at 100 pF (row model_agreement_heavy) |
| model_gain_db, model_ugb_khz, model_pm_deg | the normal mode's model at 0.35 V |
| model_gain_db_heavy, model_ugb_khz_heavy, model_pm_deg_heavy | the heavy mode's model at 0.35 V |
| gm1_us to go_us, gmh_us, gph_us, c1_pf to cl_pf | the normal mode's stage parameters; gmh and gph are the plates' conductances |
| gmh_us_heavy, gph_us_heavy | the switches from MH and PH to n1 in the heavy mode |

It writes the parameters to core.json in its run folder: the normal mode's
cores at both levels (low, high) and the heavy mode's (heavy_low,
heavy_high). From the run `signoff run signoff/scumble.toml`, on the extracted
core:

| Corner | Model 1% settling, normal | Transistors | Error | Model 1% settling, heavy | Transistors | Error | Model UGB, normal and heavy |
|---|---|---|---|---|---|---|---|
| tt | 10.44 us | 10.62 us | 1.65% | 29.17 us | 29.86 us | 2.33% | 115.6 kHz, 69.2 kHz |
| slow | 17.49 us | 17.68 us | 1.10% | 48.29 us | 49.24 us | 1.93% | 67.6 kHz, 37.3 kHz |
| fast | 5.81 us | 5.91 us | 1.62% | 16.34 us | 16.53 us | 1.13% | 220.9 kHz, 144.4 kHz |

`make model` (`python -m model.record`) runs settling_model and the noise
bench at tt, slow and fast and 200 offset samples at tt, fits S(f) = S_white +
K / f to the noise, and runs the normal mode's model over a record of 500
sensor steps at each corner (a new level from 0.15 to 0.35 V every 30 us,
fixed seed, the fitted noise added), reading the error at the end of each
hold. It writes doc/model.rst and doc/model.png. Its last run, on the
extracted core with the heavy mode drawn, gave:

| Corner | Model 1% settling | Transistors | Error | Model UGB | RMS error at 30 us | 99% of error with offset |
|---|---|---|---|---|---|---|
| tt | 10.44 us | 10.62 us | 1.65% | 115.5 kHz | 47.9 uV | 2.04 mV |
| slow | 17.49 us | 17.68 us | 1.10% | 67.6 kHz | 111.8 uV | 2.21 mV |
| fast | 5.81 us | 5.91 us | 1.62% | 220.9 kHz | 51.8 uV | 2.21 mV |

The RMS error at slow is twice that of the first version's core (55.1 uV).
In a scratch evaluation of the slow corner's linear model (not kept), the
150 mV step was 152 uV from its final value 30 us after the edge, and 28 uV
with Cmh and Cph taken out of the model, so the held plates leave a tail of
about 0.1% of the step that has not died out by the end of each hold. The
1% settling is not affected.

`python -m model.compensation CORE_TT CORE_SLOW CORE_FAST` applies the sizing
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

| Mode | Sized | Loads | Damping target at | UGB target at typical | Drawn |
|---|---|---|---|---|---|
| normal | Cm, Cp | 10, 20, 30 pF | 20 pF | 100 kHz (60 kHz left at slow) | 9.9 pF, 2.0 pF |
| heavy | Cmh, Cph, beside the drawn Cm and Cp | 30, 100 pF | 100 pF | 55 kHz (30 kHz left at slow) | 15.1 pF, 7.5 pF |

On the extracted model of the three cases the rule gives:

| Mode | Butterworth choice | Least total | Drawn: least damping, least PM, UGB at typical and slow |
|---|---|---|---|
| normal | Cm 7.7 pF, Cp 2.4 pF | Cm 7.2 pF, Cp 2.9 pF | 0.545 (fast, 30 pF), 93.5 deg, 115.5 kHz, 67.6 kHz (20 pF) |
| heavy | Cmh 14.5 pF, Cph 14.9 pF | Cmh 12.6 pF, Cph 9.5 pF | 0.502 (fast, 100 pF), 86.7 deg, 69.2 kHz, 37.3 kHz (100 pF) |

The drawn values meet the rule's corner targets in both modes. The heavy
mode's Butterworth choice needs 7.4 pF more of Cph than is drawn, more MIM
than the core's area allows, and the normal mode's would raise the UGB of
every first-version row 1.4 times; neither is drawn (design failures). The test cases
tests/cases/settling_model_*.json are the core.json files of the three
corners, written by tests/cases/make_settling_model.py from settling_model
runs on the extracted core.

## Results

Figures are from the run `signoff run signoff/scumble.toml`, in which every
bench instantiates the whole circuit with the core biased by scumble_bias.
The core (scumble_core) is simulated from its extracted layout, with the
wiring capacitance that Magic finds; the bias, the test path and the
sequencer's gates are simulated from their schematics, since they are not
drawn. signoff's table therefore marks every row "met on the schematic". The
typical corner is tt, 0.9 V, 27 C; slow is ss, 0.85 V, 0 C with wcs passives;
fast is ff, 1.0 V, 70 C with bcs passives.

The first table is the normal mode (HEAVY low), in which every row of the
first version keeps its limit. The second is the heavy mode (HEAVY high),
whose rows are the project's own.

| Figure | Conditions | Netlist | Typical | Worst corner | Limit |
|---|---|---|---|---|---|
| DC open-loop gain, extracted core | vcm 0.15 V, 0.35 V | core extracted | 97.4 dB, 99.0 dB | 91.4 dB (fast, 0.15 V) | at least 85 dB |
| Unity-gain bandwidth, extracted core | vcm 0.15 V, 0.35 V | core extracted | 117 kHz, 115 kHz | 67.5 kHz (slow, 0.35 V) | at least 60 kHz |
| Phase margin as a follower | 10 pF, vcm 0.15 V and 0.35 V | core extracted | 97.1 deg | 95.9 deg (fast, 0.15 V) | at least 55 deg |
| Phase margin as a follower | 30 pF, vcm 0.15 V and 0.35 V | core extracted | 95.0 deg | 92.7 deg (fast, 0.15 V) | at least 55 deg |
| Gain margin of the loop (own row) | 10 pF and 30 pF, both vcm | core extracted | 18.4 dB (30 pF) | 16.1 dB (fast, 30 pF, 0.15 V) | at least 10 dB |
| Ringing of a 10 mV step, peak less the following valley (own row) | 10 pF and 30 pF, both vcm | core extracted | 0.22% (10 pF) | 0.59% (slow, 10 pF, 0.15 V) | at most 10% |
| Least abs(1 + L) over 1 Hz to 100 MHz | 10 pF and 30 pF, both vcm | core extracted | 0.81 (30 pF) | 0.76 (fast, 30 pF, 0.15 V) | printed only |
| Power, test path off | | core extracted | 6.47 uW | | at most 8 uW |
| Input offset sigma | 30 mismatch samples | core extracted | 0.78 mV | | at most 4 mV |
| Worst input offset magnitude (own row) | 30 mismatch samples | core extracted | 1.77 mV | | at most 12 mV |
| Input noise at 1 kHz, extracted core | vcm 0.15 V, 0.35 V | core extracted | 155 nV/rtHz | 167.6 nV/rtHz (slow, 0.35 V) | at most 300 nV/rtHz |
| Follower 1% settling to the input, 0.2 to 0.35 V and back | 20 pF | core extracted | 10.6 us | 17.7 us (slow) | at most 100 us |
| Follower error, OUT minus VIN, settled | 0.35 V and 0.2 V | core extracted | below 0.001 mV | -0.024 mV (fast, 0.35 V) | printed only |
| Settled to the input after the supply ramp | 1 us, 1 ms ramp | core extracted | 10.8 us, 0 us | 10.8 us (tt, 1 us) | at most 200 us |
| Self-test PASS | whole circuit with the sequencer | core extracted | 35 cycles | 35 cycles | at most 64 cycles |
| Self-test PASS, TEST_EN high from time zero (own row) | 1 us supply ramp | core extracted | 35 cycles | 35 cycles | at most 64 cycles |
| Self-test PASS, INN open outside the IP (own row) | OUT to INN through the feedback switch alone | core extracted | 35 cycles | 35 cycles | at most 64 cycles |
| PSRR at DC | | core extracted | 98.0 dB | 79.7 dB (fast) | at least 50 dB (stretch) |
| Follower 1% settling at slow | 20 pF | core extracted | | 17.7 us | at most 30 us (stretch) |
| Phase margin over 10 mismatch samples (own row) | 30 pF, vcm 0.15 V | core extracted | 94.4 deg or more | | at least 60 deg |
| Model against transistors, follower 1% settling | settling_model bench, 20 pF | model and core extracted | 1.65% | 1.65% (tt) | at most 15% |
| Sequencer self-checking bench, failed checks | eight cases, follower from the model at tt | RTL | 0 | | at most 0 |
| Sequencer reset test, unknown outputs | three clears | RTL | 0 | | at most 0 |
| Sequencer routed, router violations | kit's OpenROAD flow | routed sequencer | 0 | | at most 0 |
| Sequencer worst setup slack | slow and fast Liberty, 5% derate | routed sequencer | | 6103 ns | at least 0 ns |
| Sequencer worst hold slack | slow and fast Liberty, 5% derate | routed sequencer | | 0.112 ns | at least 0 ns |

| Heavy-mode figure (own rows) | Conditions | Netlist | Typical | Worst corner | Limit |
|---|---|---|---|---|---|
| Phase margin as a follower | 30 pF and 100 pF, both vcm | core extracted | 94.7 deg (100 pF) | 84.0 deg (fast, 100 pF, 0.15 V) | at least 55 deg |
| Gain margin of the loop | 30 pF and 100 pF, both vcm | core extracted | 20.6 dB (100 pF) | 18.4 dB (fast, 100 pF, 0.15 V) | at least 10 dB |
| Ringing of a 10 mV step | 30 pF and 100 pF, both vcm | core extracted | 0.51% (30 pF) | 4.05% (fast, 100 pF, 0.15 V) | at most 10% |
| Least abs(1 + L) over 1 Hz to 100 MHz | 30 pF and 100 pF, both vcm | core extracted | 0.77 (100 pF) | 0.72 (fast, 100 pF, 0.15 V) | printed only |
| Unity-gain bandwidth | 100 pF, both vcm | core extracted | 72.5 kHz, 68.9 kHz | 37.1 kHz (slow, 0.35 V) | at least 30 kHz |
| Follower 1% settling to the input, 0.2 to 0.35 V and back | 100 pF | core extracted | 29.9 us | 49.2 us (slow) | at most 100 us |
| Power, test path off | | core extracted | 6.47 uW | | at most 8 uW |
| OUT back within 1.5 mV after HEAVY rises and after it falls | 0.35 V held, 20 pF | core extracted | 3.66 us | 3.71 us (fast) | at most 100 us |
| Largest excursion of OUT after a change of HEAVY | 0.35 V held, 20 pF | core extracted | -1.89 mV | -2.96 mV (fast) | printed only |
| Model against transistors, follower 1% settling | settling_model bench, 100 pF | model and core extracted | 2.33% | 2.33% (tt) | at most 15% |

The offset rows run 30 fixed-seed mismatch samples at typical on the same
netlists as the other rows, so the core's devices carry their extracted
wiring, which does not bear on a DC offset. The start-up figure at the 1 ms
ramp is zero because the reference and the follower have settled before the supply reaches 90% of its final value.
The follower and start-up figures settle to the input's level, so an offset
of more than 1% of the step fails them. The largest excursion after a change
of HEAVY follows the rise, when the switches close onto plates held 2 to 6 mV
above n1; after the fall OUT never leaves the 1.5 mV band. The last whole run
ended with SIGNOFF PASS, and doc/datasheet.rst (`make datasheet`) is built
from its tables, with a stability table of every loopgain run in both modes.

### Follower figures

The follower bench steps VIN from 0.2 to 0.35 V at 20 us and back at 120 us,
and `python -m measure follower` prints the figures below for each run. Every
hold is 100 us, and a level or rest is OUT's mean over the last 5 us of its
hold. The 0.1% and 0.02% figures are printed only; no row judges them.

| Figure | Edge | Band | About |
|---|---|---|---|
| settle_rise_us, settle_fall_us, settle_us | rise, fall, worse | 1% of VIN's step | VIN's level |
| error_high_mv, error_low_mv | 0.35 V hold, 0.2 V hold | | OUT's rest minus VIN |
| settle_01_rise_us, settle_01_fall_us, settle_01_us | rise, fall, worse | 0.1% of OUT's step | OUT's rest |
| settle_002_rise_us, settle_002_fall_us, settle_002_us | rise, fall, worse | 0.02% of OUT's step | OUT's rest |

The finer bands are taken about OUT's own rest, not VIN, because the static
offset (tens of microvolts, up to 0.1 mV in the heavy mode at fast) is as
large as the 30 uV band of 0.02%. An edge whose OUT still spans more than a
band over the last 5 us of its hold has not settled to it: the measurement
leaves out that edge's figure and the worse-edge figure of that band, names
them on stderr, and still prints the rest and exits 0. A 1% figure that is not
reached fails the measurement as before. A drift slower than the hold that
moves less than the band over those 5 us is not caught, and the figure is then
the settling to OUT's level at the end of the hold.

### Self-test cases

The selftest bench (benches/selftest.sp) takes four parameters. Its defaults
give the row selftest, and each own row sets one of them.

| Parameter | Default | Meaning |
|---|---|---|
| enable_delay | 20u | TEST_EN rises with a 10 ns edge at this time. A time within the supply ramp makes TEST_EN follow the supply, so 0 holds it high from time zero (row selftest_enable_at_start). |
| external_feedback | 1 | 1 ties INN to OUT outside the IP, as the follower application does. 0 leaves INN open outside the IP, so OUT reaches INN through the test path's feedback switch alone (row selftest_feedback_switch). |
| ramp | 1u | Time of the supply ramp from zero. The transient runs to 1.2 ms, or to 0.2 ms past the ramp. |
| max_step | 0.2u | Maximum time step of the transient, which is ngspice's default for 1.2 ms. |

Its measurement prints the clock cycles from TEST_EN to DONE and to PASS,
each counted to the rise that holds to the end of the record, and the supply
at those rises (done_supply_v, pass_supply_v) and where READY crosses half of
the supply (ready_supply_v). PASS that rises and falls again gives no
pass_cycles.

The case with INN open exercises the feedback switch. In a copy of the
project with the gate of S_fb tied to VSS,
`signoff sim signoff/scumble.toml selftest --corner tt --schematic --at external_feedback=1 --at enable_delay=20u`
still passed in 33 cycles with the first sequencer, while the same command
with external_feedback=0 ended with PASS low (BELOW low in every reading).
That copy is not kept.

On a 10 ms supply ramp with TEST_EN high from time zero (`make
selftest-ramp`, doc/selftest_ramp.rst), the self-test does not wait for the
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
(`signoff sim signoff/scumble.toml selftest --corner slow --at ramp=10m --at enable_delay=0 --at external_feedback=1 --at max_step=0.1u --samples 0 -j 1`,
with the first sequencer) gave the same reversals at the same times, so a
smaller step does not cure it.

`make coverage` (doc/selftest_coverage.rst) runs the self-test at tt with Cm
and Cp made 1, 3, 10 and 30 times larger, on the schematic, in copies of the
project under build/coverage, in the normal mode:

| Scale | UGB | Follower 1% settling | Self-test |
|---|---|---|---|
| 1 | 116 kHz | 10.6 us | PASS at 35 cycles |
| 3 | 40 kHz | 31.9 us | PASS at 35 cycles |
| 10 | 12.1 kHz | not settled to 1% within 100 us | PASS at 35 cycles |
| 30 | 4 kHz | not settled within 100 us | PASS low, DONE at 35 cycles |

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

### Crossings and mismatch

`make crossings` ran the shortest benches at the six crossings that the locked
corners leave out (ff at 0.85 V and 70 C, ss at 1.0 V and 0 C, sf, fs, ss
with bcs passives and ff with wcs passives), in both modes, on the same
netlists; the record is doc/crossings.rst. Every binding row held at every
crossing.

| Figure | Normal mode | Heavy mode |
|---|---|---|
| Least phase margin | 93.4 deg (ss, bcs passives, 30 pF) | 88.1 deg (ss, bcs passives, 100 pF) |
| Least gain margin | 17.3 dB (ss, bcs passives, 30 pF) | 19.9 dB (ss, bcs passives, 100 pF) |
| Largest ringing of the 10 mV step | 0.36% (ff, wcs passives, 10 pF) | 2.06% (ss, bcs passives, 100 pF) |
| Least DC gain | 91.7 dB (ff, 0.85 V, 70 C) | 91.6 dB (ff, 0.85 V, 70 C, 100 pF) |
| Least UGB | 91.4 kHz (ff, wcs passives) | 52.2 kHz (ff, wcs passives, 100 pF) |
| Longest follower 1% settling | 13.3 us (ff, wcs passives) | 36.5 us (ff, wcs passives, 100 pF) |
| Largest input noise at 1 kHz | 157.7 nV/rtHz (ff, 0.85 V, 70 C) | |
| Longest return within 1.5 mV after a change of HEAVY | | 7.4 us (ff, wcs passives) |

The three self-test cases passed in 35 cycles everywhere. The idle power
reached 8.32 uW with ff transistors at 0.85 V and 70 C in both modes, over
the 8 uW that the specification states at typical alone. The heavy-mode
runs of the openloop bench with ff transistors and wcs passives exit 1,
because signoff also judges the normal mode's 60 kHz UGB row on them (52.2 kHz
at 100 pF); the record leaves such a row out of the verdict.

`make mc` ran the fixed-seed mismatch sets of doc/mismatch.rst at typical:

| Figure | Samples | Mean | Sigma | Worst |
|---|---|---|---|---|
| Input offset | 200 | -0.12 mV | 0.85 mV | 2.31 mV |
| Phase margin, 30 pF, vcm 0.15 V and 0.35 V | 30 each | 95.1 and 95.4 deg | 0.65 and 0.62 deg | 93.8 deg |
| Gain margin, 30 pF, vcm 0.15 V and 0.35 V | 30 each | 18.4 and 18.9 dB | 0.24 and 0.25 dB | 17.9 dB |
| Ringing, 30 pF, vcm 0.15 V and 0.35 V | 30 each | 0.03% and 0.01% | | 0.07% |
| Phase margin, heavy mode, 100 pF, vcm 0.15 V and 0.35 V | 30 each | 95.0 and 96.6 deg | 1.9 and 1.7 deg | 90.4 deg |
| Gain margin, heavy mode, 100 pF | 30 each | 20.6 and 21.5 dB | 0.31 and 0.30 dB | 20.1 dB |
| Ringing, heavy mode, 100 pF | 30 each | 0.30% and 0.13% | | 0.85% |
| Idle power, either mode | 30 | 6.47 uW | 0.36 uW | 7.04 uW |
| ABOVE trip point less its reference | 30 | -0.35 mV | 4.45 mV | 11.1 mV, 28.9 mV of the 40 mV half window left |
| BELOW trip point less its reference | 30 | -1.24 mV | 3.1 mV | 7.0 mV, 33.0 mV left |

The trip points are the same in both windows within 0.05 mV. Each set runs
on the same netlists as the rows, the core extracted. The idle power is the
same in both modes, because HEAVY switches capacitors alone.

## Layout of the core

`make layout` draws scumble_core with layout/core.py, a gdstk script that
places the kit's PCells and wires them, and writes the drawing doc/core.png.
The script reads every device's size from the core's subcircuits, so a resize
is redrawn by running it again; the position of each device is set in the
script (FLOORPLAN for the MIM squares, BANDS for the transistors).

The six MIM squares take 22,980 um2 of the cell, so the transistors sit under
them, wired in Metal1 to Metal4 alone. They sit only under the squares whose
bottom plate is OUT, the net of lowest impedance, and none lies under Cp or
Cph.

| Part | Placement |
|---|---|
| MIM squares | two rows, 4.4 um apart: Cmh (two 70.9 um squares) and Cp (36.5 um) above, Cm (two 57.4 um squares) and Cph (70.7 um) below, Cp over Cph |
| stage-4 pull-down | 44 fingers of 1 um x 4 um folded in four parts of 11, two parts a band, a dummy at each band end |
| mirror | one band, D1 O1 D2 O2 O3 D3 O4 D4 in units of two fingers, a dummy at each end |
| vbn diode, stage-2 driver, stage-3 load and feedforward | one band of the same fingers, a dummy at each end |
| heavy mode's replicas; its switches, holds and inverter | one band, the replicas with a dummy at each end |
| input pair | two rows of 10 um x 4 um fingers, ABBA over BAAB, a dummy at each row end; its own n-well, tied to the tail node by an ntap strip below and above |
| PMOS on VDD (tails, master diode, vbn and replica sources, inverter, stage-2 load, stage-3 driver, pull-up) | one row in one n-well with an ntap strip, beside the pair |
| NMOS | each band with a ptap strip above it |

| Wiring | Layers |
|---|---|
| device nets | drain and source bars on Metal2 across each device, gates on a poly and Metal1 bar below it, all dropped on Metal3 to the band's channel |
| channels | one Metal4 track a net below each band; N1 nearest the devices, then OUT |
| between channels | a Metal3 trunk for each net in several channels, in the free column that adds the least track |
| bottom plates | Via4 up from the tracks of the plate's net that run under it; a square whose bottom plate is the net of the top plate above it is linked across the gap in TopMetal1 (not used by the drawn core) |
| top plates | TopMetal1 out to a TopVia1 on a Metal5 island in the gap beside the square, Via4 down to the net's track |
| ports | labelled on their Metal4 tracks |

`signoff run signoff/core.toml` signs off the drawn core alone at the tt,
slow and fast corners, with its own open-loop bench (the core biased by
scumble_bias, 20 pF) and the size of the drawing (`python -m layout.measure`
prints the width, height and aspect of the top cell's bounding box); its last
line is SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, kit deck | no violation (density and antenna rules not run) |
| LVS | 43 devices and 7 ports match |
| Size | 195.5 um x 147.2 um, 28,778 um2 (at most 30,000 um2) |
| Aspect, longer side over shorter | 1.33 (at most 2) |
| Wiring capacitance, extracted | 979 fF |
| DC open-loop gain, extracted core, vcm 0.15 and 0.35 V | 97.4 and 99.0 dB at tt, 99.2 and 100.3 dB at slow, 91.4 and 96.9 dB at fast (at least 85 dB) |
| Planted fault, pair well tied to VDD | caught by LVS |

Most of the wiring capacitance against the old strip's 532 fF is the bottom
plates of Cm and Cmh (OUT) over the substrate. Cph has the free plate PH on
its bottom plate, so its substrate capacitance hangs on PH, and with HEAVY high
on n1, rather than on n3.

`make rules` measures the latch-up rule LU.b and the wide-metal spacing rules
of the specification on the drawn core with the project's own script
(layout/rules.py), apart from signoff's DRC. It prints the worst figure of
each and fails on a violation. On this layout it gives:

| Rule | Worst | Limit |
|---|---|---|
| LU.b, N+ to the nearest substrate tie | 3.50 um | at most 20 um |
| Metal1 beside a line wider than 0.3 um | 0.97 um | at least 0.22 um |
| Metal2 beside a line wider than 0.39 um | no such pair over a run above 1 um | at least 0.24 um |
| Metal3 beside a line wider than 0.39 um | no line that wide | at least 0.24 um |
| Metal4 beside a line wider than 0.39 um | no line that wide | at least 0.24 um |
| Metal5 beside a line wider than 0.39 um | 0.65 um | at least 0.24 um |
| Metal5 beside a line wider than 10 um | 3.20 um | at least 0.6 um |
| TopMetal2 | not used by the core | |

## Logic

The self-test sequencer (rtl/sequencer.sv) is synthesisable SystemVerilog.
TEST_EN low or READY low clears it at once; the clear is released through a
two-stage synchroniser, and ABOVE and BELOW each pass through a two-stage
synchroniser too. TEST, LEVEL and WINDOW are registered. Edges in the table
count clock rises after TEST_EN and READY are both high.

| Phase | Controls set at edge | Length | LEVEL, WINDOW | INP, references | Comparators captured at edges | Expected |
|---|---|---|---|---|---|---|
| reset synchroniser, waiting | | 3 cycles | 0, 0 | sensor | none | |
| low inside | 3, TEST rises | 8 cycles | 0, 0 | T2; T1, T3 | 11 only | ABOVE and BELOW high |
| low under | 11 | 3 cycles | 0, 1 | T2; T4, T6 | 12 to 14 | ABOVE low, BELOW high |
| high inside | 14 | 8 cycles | 1, 1 | T5; T4, T6 | 15 to 22 | ABOVE and BELOW high |
| high over | 22 | 3 cycles | 1, 0 | T5; T1, T3 | 23 to 25 | ABOVE high, BELOW low |
| low return | 25 | 8 cycles | 0, 0 | T2; T1, T3 | 26 to 33 | ABOVE and BELOW high |
| draining | 33, TEST falls | 2 cycles | 0, 0 | sensor | none | |
| finished | 35, DONE rises | | 0, 0 | sensor | none | |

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

`signoff sim signoff/scumble.toml selftest --corner tt` ran the whole circuit
with this sequencer: PASS at 35 cycles (DONE at 35), and ABOVE and BELOW at the
five phase ends as expected (the two low readings at -2.5 uV and -1.3 uV, the
others within 0.1 mV of 0.9 V). The three self-test cases pass in 35 cycles
at tt, slow and fast in the sign-off run (Results), and at the six crossings
(doc/crossings.rst).

### Benches

Both benches run in Icarus (`iverilog -g2012`) through `python -m
logic.bench`, which compiles into $SIGNOFF_DIR or the folder given by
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

| Case | Follower or fault | Expected | Own checks |
|---|---|---|---|
| good | tau from --tau-ns, dead time from --delay-ns | PASS | OUT inside the window one period after LEVEL rises; all outputs low when TEST_EN falls after DONE |
| slow | tau of two periods (61 us) | PASS low | OUT outside the window one period after LEVEL rises, inside it before that phase ends |
| above_stuck_high, above_stuck_low, below_stuck_high, below_stuck_low | one comparator output forced | PASS low | |
| test_en_drop | TEST_EN falls four cycles into the high level, then rises again | PASS on the second test | all outputs low at once and over three cycles with TEST_EN low |
| ready_drop | READY falls four cycles into the high level, then rises again | PASS on the second test | all outputs low at once and over three cycles with READY low |

The bench prints one line per case and `failures = N`, the number of failed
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
`unknown_outputs = N`, the number of output bits found x or z.

| Bench | By hand | In signoff | Row | Result |
|---|---|---|---|---|
| logic | `build/venv/bin/python -m logic.bench sequencer --build build/logic` | `signoff sim signoff/scumble.toml logic --corner tt` | logic_bench | failures = 0 |
| logic_reset | `build/venv/bin/python -m logic.bench reset --build build/logic` | `signoff sim signoff/scumble.toml logic_reset --corner tt` | logic_reset | unknown_outputs = 0 |

`make logic` runs both by hand. The bench on the sequencer as it was before
the early readings (one reading at each phase's end) fails the slow case with
PASS high. The planted fault pass_last_reading (tests/faults/pass_last_reading.patch)
takes PASS from the last reading alone; on a patched copy the bench gives
failures = 9 (the slow case and both stuck-high cases end with PASS high).

## Flow of the sequencer

`make flow` runs rtl/sequencer.sv, whatever it holds, through the stock
OpenROAD-flow-scripts flow in $FLOW_HOME on its ihp-sg13g2 platform, with
the project's flow/config.mk and flow/sequencer.sdc, from its own Makefile.
Every output lands in build/flow/; the routed design is
build/flow/results/ihp-sg13g2/sequencer/base/6_final.odb and 6_final.gds.
The target calls `python -m flow.bench build/flow`, and signoff runs the same
module as the command bench flow in $SIGNOFF_DIR.

After the flow, the module times 6_final.odb in one openroad session for each
corner, with that corner's Liberty alone, the committed SDC with propagated
clocks and the flow's own extraction (6_final.spef, from the platform's one
set of RC rules, so both corners see the same wiring). It reads the detailed
router's count after its last iteration from the route log. It prints
`violations`, the worst setup and hold slack of each corner and
`setup_slack_ns` and `hold_slack_ns`, the worst over both, and exits non-zero
when the flow fails, leaves no routed design, or a log or report is missing
or unreadable.

| Corner | Liberty | Supply | Temperature |
|---|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 1.08 V | 125 C |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 1.32 V | -40 C |

The kit's standard-cell Liberty starts at 1.08 V, so the flow times the logic
only at 1.08 and 1.32 V. At the rated 0.85 to 1.0 V the logic is covered only
by the self-test (the selftest row at each corner), a transistor-level run of
the whole circuit in which the sequencer's input and output gates are kit
transistors and its logic runs as RTL in Icarus through d_cosim. No row
therefore times the sequencer's own gates at the rated supply.

| Constraint | Setting |
|---|---|
| clk | 32.768 kHz tester clock, 30517.578 ns |
| above, below | input delay 20% of the period (max) and 0 (min); they are synchronised in two stages |
| test, level, window, done, pass | output delay 20% of the period (max) and 0 (min), 10 fF load |
| test_en, ready | asynchronous: at most 20% of the period to the reset synchroniser, no removal check |
| inputs | driven by sg13g2_buf_1, the kit buffer at each edge of the sequencer |
| derate | 5%, early and late, on cells and nets |

| Flow setting | Value |
|---|---|
| die, core | 141 um x 145 um; core 100.32 um x 102.06 um on the site grid, 20 um inside the die for the power ring |
| CORNERS | slow fast, with SLOW_LIB_FILES and FAST_LIB_FILES as above; synthesis maps to the slow Liberty |
| HOLD_SLACK_MARGIN | 0.1 ns |
| clock tree | CTS_CLUSTER_SIZE 8 (Liberty's fanout limit), CTS_BUF_DISTANCE 100 um |
| tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl), layer adjustment 0.3 (flow/fastroute.tcl) |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |
| detailed router | at most 20 iterations |
| NUM_CORES | 2 |

`make flow` (build/flow) and `signoff sim signoff/scumble.toml flow --corner
tt` (build/signoff/scumble.sim.flow) printed the same figures:

| Figure | Slow | Fast | Worst | Limit |
|---|---|---|---|---|
| Detailed router violations | | | 0 | at most 0 |
| Worst setup slack | 6102.9863 ns | 6103.2969 ns | 6102.9863 ns | at least 0 ns |
| Worst hold slack | 0.2637 ns | 0.1114 ns | 0.1114 ns | at least 0 ns |

The worst setup slack is that of the bound on ready into the reset
synchroniser; the worst clocked path (done to its output) has 24413.19 ns at
slow. The worst hold slack is between the two stages of the above
synchroniser. The routed design holds 22 flip-flops, 5 clock buffers and 13
buffers of timing repair among 96 cells besides fill, 1814 um2 in all. Each
run took 1 min 55 s to 2 min 3 s of wall time.

## Set-up

On a machine with the tools below, two commands do all set-up and run:

```
make sim      # builds build/venv and runs the main benches at typical
make check    # builds everything, runs pytest and signoff on each configuration
```

`make sim CORNER=slow` runs the same benches at another corner of
signoff/scumble.limits.toml.

| Target | Does |
|---|---|
| make gmid | ngspice sweeps of sg13_lv_nmos and sg13_lv_pmos into build/gmid/ (gm/ID, current density, intrinsic gain, transit frequency, flicker noise at 1 kHz) at tt, slow and fast |
| make sim | openloop, loopgain, noise, follower and startup at CORNER (default tt) |
| make mc | fixed-seed mismatch runs into doc/mismatch.rst: 200 samples of the offset bench, 30 each of the phase margin, gain margin and ringing at 30 pF and, with HEAVY high, at 100 pF (vcm 0.15 V and 0.35 V), of the idle power in both modes and of the trip points of both comparators in both windows |
| make crossings | each block's shortest bench once at the crossings of supply, temperature and process that the locked corners leave out, in both modes, into doc/crossings.rst |
| make selftest | the whole circuit with the sequencer through d_cosim, in the three self-test cases of the rows selftest, selftest_enable_at_start and selftest_feedback_switch |
| make selftest-ramp | the self-test on a 10 ms supply ramp with TEST_EN high from time zero, at tt and slow, into doc/selftest_ramp.rst |
| make coverage | the openloop, follower and selftest benches at tt with Cm and Cp 1, 3, 10 and 30 times larger, each scale in a copy of the project under build/coverage, into doc/selftest_coverage.rst |
| make logic | the sequencer's self-checking bench and reset test in Icarus, into build/logic/ |
| make flow | the sequencer through the stock OpenROAD flow into build/flow/, timed at slow and fast (`python -m flow.bench`) |
| make rules | LU.b and the wide-metal spacing rules measured on build/layout/scumble_core.gds by `python -m layout.rules` |
| make test | pytest on the model, the gm/ID tables, the measurements, the layout script, its rule and size scripts, the logic benches' parser and the flow's report parsing |
| make check | the venv, the gm/ID tables, the sequencer build, the layout and its rule script, and pytest, then prints signoff/pending and runs `signoff run` on each configuration in signoff/ (core.toml and scumble.toml) |
| make layout | draws the core into build/layout/scumble_core.gds and doc/core.png (layout/core.py), then extracts it with `signoff extract` |
| make model | settling_model and noise at tt, slow and fast and 200 offset samples, then the model's sensor record, into doc/model.rst and doc/model.png (`python -m model.record`) |
| make datasheet | doc/datasheet.rst and its plots from the last `signoff run signoff/scumble.toml` of make check and the records in doc/, with idle runs at slow and fast (`python -m records.datasheet`) |

The tools that the project needs are not installed by it:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command |
| ngspice 45 with XSPICE and the ivlng d_cosim library | every bench |
| Icarus Verilog 13 (iverilog, vvp) | the sequencer in d_cosim and the logic benches |
| Python 3.11 | the virtual environment in build/venv (gdstk, klayout, numpy, scipy, control, matplotlib, pytest from requirements.txt) |
| KLayout's Python, named by PYTHON_EXE | the kit's PCells in make layout |
| IHP SG13G2 under PDK_ROOT | models, standard-cell SPICE and Liberty, PCells |
| OpenROAD-flow-scripts under FLOW_HOME, with its ihp-sg13g2 platform | make flow and the flow bench |
| OpenROAD 26Q2, Yosys 0.69 with read_slang, KLayout 0.30 | the flow's tools |

## Sign-off

`signoff run signoff/scumble.toml` judges every row of the specification at
the tt, slow and fast corners, and `signoff run signoff/core.toml` signs off
the drawn core with DRC, LVS and its own rows. Only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure stands in
signoff/pending, which lists each row not yet met and each part of the
specification not yet built, with its reason, and which CI prints. It is
empty now: every row is met and every part of the specification is built.

The project's own rows in signoff/scumble.toml are offset_worst (every one of
30 mismatch samples within 12 mV), pm_mismatch (every one of 10 mismatch
samples at 30 pF and vcm 0.15 V at 60 degrees or more), the two self-test
cases selftest_enable_at_start and selftest_feedback_switch (PASS within 64
cycles at every corner), gain_margin and ringing in the normal mode, and the
heavy mode's rows (phase_margin_heavy, gain_margin_heavy, ringing_heavy,
ugb_heavy, follower_heavy, power_heavy, heavy_change and
model_agreement_heavy), whose limits are in the results tables above.
signoff/core.toml adds the core's area (at most 30,000 um2) and aspect (at
most 2) to its DC gain.

Each planted fault is a patch in tests/faults/ that signoff applies to a copy
of the project, rebuilds and reruns the named check on, at every corner:

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| mirror_half | scumble | half of the n1-side mirror left out of the schematic and the layout; the amplifier settles about 24 mV low | offset_worst row |
| miller_half_open | scumble | one of the two squares of Cm with both plates on n1; Cm halves, which moves the model's UGB and phase margin, and the 10 mV step rings 15.2% at fast with 30 pF | ringing row |
| heavy_switch_inverted | scumble | the gate lines of the heavy Miller capacitor's switch and hold swapped, so the heavy mode keeps only the added Cph; the 10 mV step at 100 pF rings 47.5% at tt and 70.2% at fast | ringing_heavy row |
| pass_last_reading | scumble | PASS taken from the sequencer's last reading alone | logic_bench row |
| pair_well_to_vdd | core | the input pair's n-well tied to VDD in the layout | LVS |

CI (`.ci/run`) installs the Debian packages it uses, checks that the tools
above are present and calls `make check`. On a clean clone with an empty
HOME, `.ci/run` took 294 s of wall time on this machine (8 cores) and ended
with SIGNOFF PASS for signoff/core.toml and for signoff/scumble.toml. In the
scumble configuration the rows took 128 s and the four planted faults 65 s.
In that clone no shared lock lay beside the project, so signoff's lock check
was not applicable there; in the project's own tree it passed.

## Documents

| Document | Holds |
|---|---|
| doc/design_review.rst | the review findings, their fixes and the tests that cover them |
| doc/failures.rst | the design failures met so far, with cause and fix |
| doc/crossings.rst | the crossing runs, generated by `make crossings` |
| doc/mismatch.rst | the mismatch runs, generated by `make mc` |
| doc/selftest_ramp.rst | the self-test on a slow supply ramp, generated by `make selftest-ramp` |
| doc/selftest_coverage.rst | the self-test of an amplifier made slow by larger Cm and Cp, generated by `make coverage` |
| doc/model.rst, doc/model.png | the model against the transistors, the noise fit, the offset and the sensor record, generated by `make model` |
| doc/datasheet.rst | the datasheet with its plots (doc/datasheet_*.png, doc/model.png, doc/core.png), generated by `make datasheet` |
