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
        | mirror --- n1d -------------------------- gmf3 (stage-3 load)        |
        +------+ -- n1 ------------------------------------------ gmf4 (NMOS) -+
           IB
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
| scumble_gain_p | spice/gain_p.spice | N2 N1D N3 VDD VSS |
| scumble_output | spice/output_stage.spice | N3 N1 OUT VDD VSS |
| scumble_bias | spice/bias.spice | TEST IBCORE IBTEST READY VDD VSS |
| scumble_testpath | spice/testpath.spice | VIN INP INN OUT TEST LEVEL WINDOW ABOVE BELOW IB VDD VSS |
| scumble_ladder | spice/ladder.spice | TEST T1 T2 T3 T4 T5 T6 VDD VSS |
| scumble_comparator | spice/comparator.spice | INP INN OUTP EN IB VDD VSS |
| scumble_sequencer | spice/sequencer.spice, rtl/sequencer.sv | CLK TEST_EN READY ABOVE BELOW TEST LEVEL WINDOW DONE PASS VDD VSS |

Cm is 9.3 pF and Cp is 2.9 pF, both chosen by `python -m model.compensation`
on the four-node model with the schematic's operating point
(model/parameters.py). The sizing tables come from `make gmid` and are drawn in
doc/gmid.png, which `make doc/gmid.png` regenerates.

## Results

All figures are from the schematic at the typical corner (tt, 0.9 V, 27 C),
from the run `signoff run signoff/scumble.toml`, in which every bench
instantiates the whole circuit with the core biased by scumble_bias. The slow
and fast corners of the same run meet every row listed here. No layout is
drawn yet, so the rows that the specification states on the extracted core are
judged on the schematic.

| Figure | Conditions | Value | Limit |
|---|---|---|---|
| DC open-loop gain | vcm 0.15 V, 0.35 V | 97.1 dB, 98.6 dB | at least 85 dB |
| Unity-gain bandwidth | vcm 0.15 V, 0.35 V | 361 kHz, 350 kHz | at least 60 kHz |
| Phase margin as a follower | 10 pF, vcm 0.15 V and 0.35 V | 95.5 to 96.3 deg | at least 55 deg |
| Phase margin as a follower | 30 pF, vcm 0.15 V and 0.35 V | 74.1 to 77.6 deg | at least 55 deg |
| Overshoot of a 10 mV step | 10 pF and 30 pF | below 0.001% | printed only |
| Power, test path off | | 6.61 uW | at most 8 uW |
| Input offset sigma | 30 mismatch samples | 0.83 mV | at most 4 mV |
| Input noise at 1 kHz | vcm 0.15 V, 0.35 V | 155 nV/rtHz | at most 300 nV/rtHz |
| Follower 1% settling, 0.2 to 0.35 V and back | 20 pF | 14.6 us | at most 100 us |
| Settled after the supply ramp | 1 us, 1 ms ramp | 10.1 us, 0 us | at most 200 us |
| Self-test PASS | whole circuit with the sequencer | 33 cycles | at most 64 cycles |
| PSRR at DC | | 93.0 dB | at least 50 dB (stretch) |

The lowest phase margin of the run is 58.2 degrees, at the fast corner with
30 pF, which meets the limit but not the design target of 60 degrees. At the
slow corner the follower settles in 23.9 us, within the stretch limit of 30 us.

The start-up figure at the 1 ms ramp is zero because the reference and the
follower have settled before the supply reaches 90% of its final value.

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
| make selftest | the whole circuit with the sequencer through d_cosim |
| make test | pytest on the model, the gm/ID tables and the measurements |
| make check | the venv, the gm/ID tables, the sequencer build and pytest, then prints signoff/pending and runs `signoff run` on each configuration in signoff/ |
| make layout, make model, make datasheet | not built yet; they stop with a message |

The tools that the project needs are not installed by it:

| Tool | Use |
|---|---|
| signoff | the project's sign-off command |
| ngspice 45 with XSPICE and the ivlng d_cosim library | every bench |
| Icarus Verilog 13 (iverilog, vvp) | the sequencer in d_cosim |
| Python 3.11 | the virtual environment in build/venv (numpy, scipy, control, matplotlib, pytest from requirements.txt) |
| IHP SG13G2 under PDK_ROOT | models, standard-cell SPICE |

## Sign-off

`signoff run signoff/scumble.toml` judges every row of the specification at
the tt, slow and fast corners. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure stands in signoff/pending, which lists
each row not yet met and each part of the specification not yet built, with
its reason, and which CI prints.

CI (`.ci/run`) installs the Debian packages it uses, checks that the tools
above are present and calls `make check`. On a clean clone with an empty HOME,
`.ci/run` took 97 s of wall time on this machine (8 cores). The selftest bench alone took 31 s of wall time at typical
(`signoff sim signoff/scumble.toml selftest --corner tt`). The pm_mismatch row,
added after that timing, adds ten mismatch samples of the loopgain bench, about
70 s of CPU time; CI has not been timed again since.

## Documents

| Document | Holds |
|---|---|
| doc/design_review.rst | the review findings, their fixes and the tests that cover them |
| doc/failures.rst | the design failures met so far, with cause and fix |
| doc/crossings.rst | the crossing runs, generated by `make crossings` |
| doc/mismatch.rst | the mismatch runs, generated by `make mc` |
