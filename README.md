# scumble

scumble is a four-stage microwatt CMOS operational amplifier for the always-on
domain of an IHP SG13G2 sensor hub. It buffers a slow, low-biased sensor bridge
onto a 20 pF sampling and routing load from a 0.9 V rail, with more than 85 dB
of open-loop gain in under 8 uW. It is compensated by cross-feedforward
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
```

| Subcircuit | File | Ports |
|---|---|---|
| scumble | spice/scumble.spice | VIN INN OUT TEST LEVEL WINDOW ABOVE BELOW READY VDD VSS |
| scumble_core | spice/core.spice | INP INN OUT IB VDD VSS |
| scumble_input | spice/input_stage.spice | INP INN N1 N1D VBP VDD VSS |
| scumble_gain_n | spice/gain_n.spice | N1 N2 VDD VSS |
| scumble_gain_p | spice/gain_p.spice | N2 N1D VBN N3 VDD VSS |
| scumble_output | spice/output_stage.spice | N3 N1 OUT VDD VSS |
| scumble_bias | spice/bias.spice | TEST IBCORE IBTEST READY VDD VSS |
| scumble_testpath | spice/testpath.spice | VIN INP INN OUT TEST LEVEL WINDOW ABOVE BELOW IB VDD VSS |
| scumble_ladder | spice/ladder.spice | TEST T1 T2 T3 T4 T5 T6 VDD VSS |
| scumble_comparator | spice/comparator.spice | INP INN OUTP EN IB VDD VSS |
| scumble_sequencer | spice/sequencer.spice, rtl/sequencer.sv | CLK TEST_EN READY ABOVE BELOW TEST LEVEL WINDOW DONE PASS VDD VSS |

Cm is 9.9 pF and Cp is 2.0 pF, both chosen by `python -m model.compensation`
on the four-node model with the schematic's operating point
(model/parameters.py) and the pair's gm spread over the corners as the
transistors give it (0.66 to 1.66 of typical). One of the three fingers of the
stage-3 load is gated by n1d and is the feedforward gmf3; the other two are
gated by VBN, a diode in the core that copies the n1d level without its
signal. With the whole load on n1d the feedforward zero sat under the loop's
crossing (see Design failures). The sizing tables come from `make gmid` and
are drawn in doc/gmid.png, which `make doc/gmid.png` regenerates.

## Results

Figures are from the run `signoff run signoff/scumble.toml`, in which every
bench instantiates the whole circuit with the core biased by scumble_bias.
The core (scumble_core) is simulated from its extracted layout, with the
wiring capacitance that Magic finds; the bias, the test path and the
sequencer's gates are simulated from their schematics, since they are not
drawn. signoff's table therefore marks every row "met on the schematic". The
typical corner is tt, 0.9 V, 27 C; slow is ss, 0.85 V, 0 C with wcs passives;
fast is ff, 1.0 V, 70 C with bcs passives.

| Figure | Conditions | Netlist | Typical | Worst corner | Limit |
|---|---|---|---|---|---|
| DC open-loop gain, extracted core | vcm 0.15 V, 0.35 V | core extracted | 97.4 dB, 99.0 dB | 91.4 dB (fast, 0.15 V) | at least 85 dB |
| Unity-gain bandwidth, extracted core | vcm 0.15 V, 0.35 V | core extracted | 130 kHz, 128 kHz | 72.4 kHz (slow, 0.35 V) | at least 60 kHz |
| Phase margin as a follower | 10 pF, vcm 0.15 V and 0.35 V | core extracted | 103.7 deg | 102.5 deg (fast, 0.15 V) | at least 55 deg |
| Phase margin as a follower | 30 pF, vcm 0.15 V and 0.35 V | core extracted | 104.4 deg | 101.5 deg (fast, 0.15 V) | at least 55 deg |
| Ringing of a 10 mV step (peak less the following valley) | 30 pF | core extracted | 0.55% | 5.7% (fast, 0.15 V) | printed only |
| 1% settling of a 10 mV step | 10 pF and 30 pF | core extracted | 9.4 to 9.6 us | 15.8 us (slow) | printed only |
| Power, test path off | | core extracted | 6.26 uW | | at most 8 uW |
| Input offset sigma | 30 mismatch samples | core extracted | 0.80 mV | | at most 4 mV |
| Worst input offset magnitude (own row) | 30 mismatch samples | core extracted | 1.82 mV | | at most 12 mV |
| Input noise at 1 kHz, extracted core | vcm 0.15 V, 0.35 V | core extracted | 155 nV/rtHz | 167.6 nV/rtHz (slow, 0.35 V) | at most 300 nV/rtHz |
| Follower 1% settling to the input, 0.2 to 0.35 V and back | 20 pF | core extracted | 10.7 us | 17.7 us (slow) | at most 100 us |
| Follower error, OUT minus VIN, settled | 0.35 V and 0.2 V | core extracted | below 0.001 mV | -0.024 mV (fast, 0.35 V) | printed only |
| Settled to the input after the supply ramp | 1 us, 1 ms ramp | core extracted | 7.7 us, 0 us | 9.5 us (slow, 1 us) | at most 200 us |
| Self-test PASS | whole circuit with the sequencer | core extracted | 33 cycles | 33 cycles | at most 64 cycles |
| Self-test PASS, TEST_EN high from time zero (own row) | 1 us supply ramp | core extracted | 33 cycles | 33 cycles | at most 64 cycles |
| Self-test PASS, INN open outside the IP (own row) | OUT to INN through the feedback switch alone | core extracted | 33 cycles | 33 cycles | at most 64 cycles |
| PSRR at DC | | core extracted | 98.0 dB | 79.8 dB (fast) | at least 50 dB (stretch) |
| Follower 1% settling at slow | 20 pF | core extracted | | 17.7 us | at most 30 us (stretch) |
| Phase margin over 10 mismatch samples (own row) | 30 pF, vcm 0.15 V | core extracted | 104.3 deg or more | | at least 60 deg |

The offset rows run 30 fixed-seed mismatch samples at typical on the same
netlists as the other rows, so the core's devices carry their extracted
wiring, which does not bear on a DC offset. The start-up figure at the 1 ms
ramp is zero because the reference and the follower have settled before the supply reaches 90% of its final value.
The follower and start-up figures settle to the input's level, so an offset
of more than 1% of the step fails them. The two own self-test rows were run by
`signoff sim signoff/scumble.toml selftest --corner CORNER` at tt, slow and
fast on the same netlists, not in a whole `signoff run`.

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
still passed in 33 cycles, while the same command with external_feedback=0
ended with PASS low (BELOW low in every reading). That copy is not kept.

On a 10 ms supply ramp with TEST_EN high from time zero (`make
selftest-ramp`, doc/selftest_ramp.rst), the self-test does not wait for the
supply. At tt, READY crosses half of the supply at 0.129 V, and DONE and PASS
rise together with the supply at 0.539 V. PASS then reads high to the end of
the record, so a tester that raises TEST_EN during the ramp reads a result
taken far below the rated supply of 0.85 to 1.0 V. The datasheet must state
that TEST_EN may rise only once the supply is within its range. In this bench
the sequencer sees its inputs only above half of the final supply (0.45 V at
tt), the threshold of its input bridges, which sets where the test starts.
At slow, ngspice reports a time reversal in the Icarus VPI at 5.29 ms and
5.38 ms (supply near 0.45 V, at clock edges), and signoff voids the run. A
maximum step of 50 ns (in the record) and of 0.1 us
(`signoff sim signoff/scumble.toml selftest --corner slow --at ramp=10m --at enable_delay=0 --at external_feedback=1 --at max_step=0.1u --samples 0 -j 1`)
gave the same reversals at the same times, so a smaller step does not cure
it.

`make coverage` (doc/selftest_coverage.rst) runs the self-test at tt with Cm
and Cp made 1, 3, 10 and 30 times larger, on the schematic, in copies of the
project under build/coverage. The UGB fell from 128 kHz to 3.97 kHz and the
follower no longer settled within 100 us at 10 and 30 times, yet PASS rose in
33 cycles at every scale. The self-test as now sequenced does not catch an
amplifier 30 times slower than designed.

### Crossings and mismatch

`make crossings` ran the shortest benches at the six crossings that the locked
corners leave out (ff at 0.85 V and 70 C, ss at 1.0 V and 0 C, sf, fs, ss
with bcs passives and ff with wcs passives), on the same netlists; the record
is doc/crossings.rst. Every binding row held at every crossing. The phase
margin was 102.9 degrees or more, the DC gain 91.9 dB or more, the UGB
96.8 kHz or more, the input noise 157.7 nV/rtHz or less, the follower settled
in 13.3 us or less, and the self-test passed in 33 cycles everywhere. The idle
power reached 8.04 uW with ff transistors at 0.85 V and 70 C, over the 8 uW
that the specification states at typical alone.

`make mc` ran the fixed-seed mismatch sets of doc/mismatch.rst at typical:

| Figure | Samples | Mean | Sigma | Worst |
|---|---|---|---|---|
| Input offset | 200 | 0.009 mV | 0.78 mV | 1.84 mV |
| Phase margin, 30 pF, vcm 0.15 V | 30 | 104.6 deg | 0.41 deg | 103.7 deg |
| Phase margin, 30 pF, vcm 0.35 V | 30 | 104.6 deg | 0.40 deg | 103.7 deg |
| Idle power | 30 | 6.25 uW | 0.43 uW | 7.21 uW |
| ABOVE trip point less its reference | 30 | -0.58 mV | 4.45 mV | 11.2 mV, 28.8 mV of the 40 mV half window left |
| BELOW trip point less its reference | 30 | 1.11 mV | 2.99 mV | 6.8 mV, 33.2 mV left |

The trip points are the same in both windows within 0.05 mV. Each set runs
on the same netlists as the rows, the core extracted.

## Layout of the core

`make layout` draws scumble_core with layout/core.py, a gdstk script that
places the kit's PCells and wires them, and writes the drawing doc/core.png.
The script reads every device's size from the core's subcircuits, so a resize
is redrawn by running it again; the position of each device is set in the
script.

| Part | Placement |
|---|---|
| mirror, vbn diode, stage-2 driver, stage-3 load, stage-4 pull-down | one row of equal 1 um x 4 um fingers with a dummy at each end, a ptap strip along it |
| input pair | two rows of 10 um x 4 um fingers, ABBA over BAAB, a dummy at each row end; its own n-well, tied to the tail node |
| PMOS on VDD (master diode, vbn source, tails, stage-2 load, stage-3 driver, pull-up) | one row in one n-well with an ntap strip |
| Cp, Cm in two squares | MIM beside the pull-up |
| wiring | a channel of Metal4 tracks, one a net, between the rows; Metal3 from the NMOS row, Metal5 from above; ports labelled on Metal4 |

`signoff run signoff/core.toml` signs off the drawn core alone at the tt,
slow and fast corners, with its own open-loop bench (the core biased by
scumble_bias, 20 pF); its last line is SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, kit deck | no violation (density and antenna rules not run) |
| LVS | 28 devices and 6 ports match |
| Size | 374.6 um x 87.9 um, 32,936 um2 |
| Wiring capacitance, extracted | 532 fF |
| DC open-loop gain, extracted core, vcm 0.15 and 0.35 V | 97.4 and 99.0 dB at tt, 99.2 and 100.3 dB at slow, 91.5 and 96.9 dB at fast (at least 85 dB) |
| Planted fault, pair well tied to VDD | caught by LVS |

The core is 10% larger than the 0.03 mm2 that the plan set as its target,
because the n-channel row of 76 fingers sets its width.

`make rules` measures the latch-up rule LU.b and the wide-metal spacing rules
of the specification on the drawn core with the project's own script
(layout/rules.py), apart from signoff's DRC. It prints the worst figure of
each and fails on a violation. On this layout it gives:

| Rule | Worst | Limit |
|---|---|---|
| LU.b, N+ to the nearest substrate tie | 2.40 um | at most 20 um |
| Metal1 beside a line wider than 0.3 um | 0.87 um | at least 0.22 um |
| Metal2 beside a line wider than 0.39 um | no such pair over a run above 1 um | at least 0.24 um |
| Metal3 beside a line wider than 0.39 um | 1.00 um | at least 0.24 um |
| Metal4 beside a line wider than 0.39 um | 0.50 um | at least 0.24 um |
| Metal5 beside a line wider than 0.39 um | 4.00 um | at least 0.24 um (0.6 um past 10 um) |
| TopMetal2 | not used by the core | |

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
| make mc | fixed-seed mismatch runs into doc/mismatch.rst: 200 samples of the offset bench, 30 each of the phase margin at 30 pF (vcm 0.15 V and 0.35 V), the idle power and the trip points of both comparators in both windows |
| make crossings | each block's shortest bench once at the crossings of supply, temperature and process that the locked corners leave out, into doc/crossings.rst |
| make selftest | the whole circuit with the sequencer through d_cosim, in the three self-test cases of the rows selftest, selftest_enable_at_start and selftest_feedback_switch |
| make selftest-ramp | the self-test on a 10 ms supply ramp with TEST_EN high from time zero, at tt and slow, into doc/selftest_ramp.rst |
| make coverage | the openloop, follower and selftest benches at tt with Cm and Cp 1, 3, 10 and 30 times larger, each scale in a copy of the project under build/coverage, into doc/selftest_coverage.rst |
| make rules | LU.b and the wide-metal spacing rules measured on build/layout/scumble_core.gds by `python -m layout.rules` |
| make test | pytest on the model, the gm/ID tables, the measurements and the layout rule script |
| make check | the venv, the gm/ID tables, the sequencer build, the layout and its rule script, and pytest, then prints signoff/pending and runs `signoff run` on each configuration in signoff/ (core.toml and scumble.toml) |
| make layout | draws the core into build/layout/scumble_core.gds and doc/core.png (layout/core.py), then extracts it with `signoff extract` |
| make model, make datasheet | not built yet; they stop with a message |

The tools that the project needs are not installed by it:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command |
| ngspice 45 with XSPICE and the ivlng d_cosim library | every bench |
| Icarus Verilog 13 (iverilog, vvp) | the sequencer in d_cosim |
| Python 3.11 | the virtual environment in build/venv (gdstk, klayout, numpy, scipy, control, matplotlib, pytest from requirements.txt) |
| KLayout's Python, named by PYTHON_EXE | the kit's PCells in make layout |
| IHP SG13G2 under PDK_ROOT | models, standard-cell SPICE, PCells |

## Sign-off

`signoff run signoff/scumble.toml` judges every row of the specification at
the tt, slow and fast corners, and `signoff run signoff/core.toml` signs off
the drawn core with DRC, LVS and its own row. Only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure stands in
signoff/pending, which lists each row not yet met and each part of the
specification not yet built, with its reason, and which CI prints.

The project's own rows in signoff/scumble.toml are offset_worst (every one of
30 mismatch samples within 12 mV), pm_mismatch (every one of 10 mismatch
samples at 30 pF and vcm 0.15 V at 60 degrees or more), and the two self-test
cases selftest_enable_at_start and selftest_feedback_switch (PASS within 64
cycles at every corner). The planted faults are
mirror_half in signoff/scumble.toml, half of the n1-side mirror left out of
the schematic and the layout, caught by offset_worst, and pair_well_to_vdd in
signoff/core.toml, the pair's n-well tied to VDD, caught by LVS.

CI (`.ci/run`) installs the Debian packages it uses, checks that the tools
above are present and calls `make check`. On a clean clone with an empty HOME,
`.ci/run` took 334 s of wall time on this machine (8 cores) and ended with
SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for signoff/scumble.toml.
The selftest bench alone took 88 s of wall time at typical with the extracted
core (`signoff sim signoff/scumble.toml selftest --corner tt`), before the two
own self-test rows were added. The same command now runs the three cases, and
took 115 s of wall time with the three side by side on a machine that was
running other simulations too. The CI time has not been measured again with
these rows.

## Documents

| Document | Holds |
|---|---|
| doc/design_review.rst | the review findings, their fixes and the tests that cover them |
| doc/failures.rst | the design failures met so far, with cause and fix |
| doc/crossings.rst | the crossing runs, generated by `make crossings` |
| doc/mismatch.rst | the mismatch runs, generated by `make mc` |
| doc/selftest_ramp.rst | the self-test on a slow supply ramp, generated by `make selftest-ramp` |
| doc/selftest_coverage.rst | the self-test of an amplifier made slow by larger Cm and Cp, generated by `make coverage` |
