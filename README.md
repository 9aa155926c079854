# scumble

scumble is a four-stage microwatt CMOS operational amplifier for the always-on
domain of an IHP SG13G2 sensor hub. It buffers a slow, low-biased sensor bridge
onto a 20 pF sampling and routing load from a 0.9 V rail, with more than 85 dB
of open-loop gain in under 8 uW. A static pin, HEAVY, sets a heavy-load mode
for 30 to 100 pF, and five static pins, TRIM0 to TRIM4, trim the input offset.
It is compensated by cross-feedforward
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
  trim: IB/16 -> reference diode -> binary sinks on n1 (code > 0) or n1d (code < 0),
        switched at their sources by TRIM0 to TRIM3 and the sign TRIM4
```

| Subcircuit | File | Ports |
|---|---|---|
| scumble_macro | spice/macro.spice | VIN INN OUT HEAVY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK TEST_EN DONE PASS VDD VSS VDDD VSSD |
| sequencer | build/flow/sequencer.cdl, written by the flow's OpenROAD (`write_cdl` with the kit's CDL) | above below clk done level pass ready test test_en window VDD VSS |
| scumble | spice/scumble.spice | VIN INN OUT TEST LEVEL WINDOW ABOVE BELOW READY HEAVY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS |
| scumble_core | spice/core.spice | INP INN OUT IB HEAVY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS |
| scumble_input | spice/input_stage.spice | INP INN N1 N1D VBP VDD VSS |
| scumble_gain_n | spice/gain_n.spice | N1 N2 VDD VSS |
| scumble_gain_p | spice/gain_p.spice | N2 N1D VBN N3 VDD VSS |
| scumble_output | spice/output_stage.spice | N3 N1 OUT VDD VSS |
| scumble_heavy | spice/heavy.spice | N1 N3 OUT MH PH IB HEAVY VDD VSS |
| scumble_trim | spice/trim.spice | N1 N1D IB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS |
| scumble_bias | spice/bias.spice | TEST IBCORE IBTEST READY VDD VSS |
| scumble_testpath | spice/testpath.spice | VIN INP INN OUT TEST LEVEL WINDOW ABOVE BELOW IB VDD VSS |
| scumble_ladder | spice/ladder.spice | TEST T1 T2 T3 T4 T5 T6 VDD VSS |
| scumble_comparator | spice/comparator.spice | INP INN OUTP EN IB VDD VSS |
| scumble_sequencer | spice/sequencer.spice, rtl/sequencer.sv | CLK TEST_EN READY ABOVE BELOW TEST LEVEL WINDOW DONE PASS VDD VSS (the RTL in d_cosim, for the benches of signoff/scumble.toml) |

## Pins

The IP is the macro scumble_macro (spice/macro.spice): scumble and the
sequencer's routed gates in one drawn cell. TEST, LEVEL, WINDOW, ABOVE, BELOW
and READY join scumble to the sequencer inside it and are not the hub's.

| Pin | Side | Direction | Level | Function |
|---|---|---|---|---|
| VIN | left | input, analog | 0.15 to 0.35 V | sensor input, passed to the amplifier's non-inverting input outside test |
| INN | left | input, analog | 0.15 to 0.35 V | inverting input, tied to OUT as a follower |
| OUT | left | output, analog | 0.15 to 0.35 V | amplifier output, 10 to 30 pF with HEAVY low, 30 to 100 pF with HEAVY high |
| HEAVY | right | input, static | VDD or VSS | low for the normal mode, high for the heavy-load mode; held by a register |
| TRIM0 to TRIM3 | right | input, static | VDD or VSS | offset trim magnitude, TRIM0 the least significant bit; held by a register |
| TRIM4 | right | input, static | VDD or VSS | offset trim sign, high for a negative code; 00000 leaves the amplifier untrimmed |
| CLK | right | input, digital | VDDD or VSSD | 32.768 kHz clock, needed only in the self-test; may run in use (section Integration) |
| TEST_EN | right | input, digital | VDDD or VSSD | self-test enable; low clears the sequencer at once |
| DONE | right | output, digital | VDDD or VSSD | high when the self-test has finished, held until TEST_EN falls |
| PASS | right | output, digital | VDDD or VSSD | self-test result, valid while DONE is high |
| VDD, VSS | bottom left | supply | 0.85 to 1.0 V | the amplifier, the bias and the test path |
| VDDD, VSSD | right | supply | VDD and VSS | the sequencer alone; the hub joins them to VDD and VSS in its grid |

Outside the self-test VIN draws the leakage of the test path's off level
switch, largest at ff and 70 C; through the sensor's resistance it offsets OUT
and lowers the PSRR, and with 100 kOhm the follower fails its 1% settling to
the sensor's level at fast. The sensor's source resistance may be at most
10 kOhm, through which every bench of scumble and the macro drives VIN but the
noise bench, which uses 1 kOhm.

Cm is 9.9 pF and Cp is 2.0 pF. They were chosen before the layout on a
four-node model with the schematic's operating point and the pair's gm spread
over the corners as the transistors give it (0.66 to 1.66 of typical). One of
the three fingers of the stage-3 load is gated by n1d and is the feedforward
gmf3; the other two are gated by VBN, a diode in the core that copies the n1d
level without its signal. With the whole load on n1d the feedforward zero sat
under the loop's crossing (see Design failures). The sizing tables come from
`make gmid` and are drawn in doc/gmid.png, which `make doc/gmid.png`
regenerates.

## Results

Figures are from the run `signoff run signoff/scumble.toml`, in which every
bench instantiates the whole circuit with the core biased by scumble_bias.
The three analog blocks, scumble_core, scumble_bias and scumble_testpath, are
simulated from their extracted layouts, with the wiring capacitance that
Magic finds, in both modes and with the trim. In the self-test rows the
sequencer runs as its RTL in d_cosim between kit buffers (sg13g2_buf_1),
which are extracted from the kit's own drawing. The typical corner is tt, 0.9 V, 27 C; slow is ss, 0.85 V, 0 C with wcs passives;
fast is ff, 1.0 V, 70 C with bcs passives.

The first table is the normal mode (HEAVY low) at trim code 0, in which
every row of the first version keeps its limit. The second is the heavy mode
(HEAVY high), and the third the offset trim; their rows are the project's
own.

| Figure | Conditions | Netlist | Typical | Worst corner | Limit |
|---|---|---|---|---|---|
| DC open-loop gain, extracted core | vcm 0.15 V, 0.35 V | extracted blocks | 97.4 dB, 99.0 dB | 91.4 dB (fast, 0.15 V) | at least 85 dB |
| Unity-gain bandwidth, extracted core | vcm 0.15 V, 0.35 V | extracted blocks | 116.8 kHz, 115.6 kHz | 67.7 kHz (slow, 0.35 V) | at least 60 kHz |
| Phase margin as a follower | 10 pF, vcm 0.15 V and 0.35 V | extracted blocks | 97.0 deg, 97.1 deg | 95.7 deg (fast, 0.15 V) | at least 55 deg |
| Phase margin as a follower | 30 pF, vcm 0.15 V and 0.35 V | extracted blocks | 94.9 deg, 95.2 deg | 92.5 deg (fast, 0.15 V) | at least 55 deg |
| Gain margin of the loop (own row) | 10 pF and 30 pF, both vcm | extracted blocks | 18.1 dB (30 pF, 0.15 V) | 15.9 dB (fast, 30 pF, 0.15 V) | at least 10 dB |
| Ringing of a 10 mV step, peak less the following valley (own row) | 10 pF and 30 pF, both vcm | extracted blocks | 0.23% (10 pF, 0.15 V) | 0.59% (slow, 10 pF, 0.15 V) | at most 10% |
| Least abs(1 + L) over 1 Hz to 100 MHz | 10 pF and 30 pF, both vcm | extracted blocks | 0.81 (30 pF, 0.15 V) | 0.76 (fast, 30 pF, 0.15 V) | printed only |
| Power, test path off | | extracted blocks | 6.48 uW | | at most 8 uW |
| Input offset sigma, untrimmed | 30 mismatch samples | extracted blocks | 0.99 mV | | at most 4 mV |
| Worst input offset magnitude, untrimmed (own row) | 30 mismatch samples | extracted blocks | 1.98 mV | | at most 12 mV |
| Input noise at 1 kHz, extracted core | vcm 0.15 V, 0.35 V | extracted blocks | 155.2 nV/rtHz, 155.1 nV/rtHz | 167.5 nV/rtHz (slow, 0.35 V) | at most 300 nV/rtHz |
| Follower 1% settling to the input, 0.2 to 0.35 V and back | 20 pF | extracted blocks | 10.6 us | 17.6 us (slow) | at most 100 us |
| Follower 0.1% and 0.02% settling about OUT's rest | 20 pF | extracted blocks | 19.6 us, 30.8 us | 31.3 us, 45.7 us (slow) | printed only |
| Follower error, OUT minus the VIN pin, settled | 0.35 V and 0.2 V | extracted blocks | 0.001 mV, 0.002 mV | 0.027 mV (fast, 0.2 V) | printed only |
| Settled to the input after the supply ramp | 1 us, 1 ms ramp | extracted blocks | 10.9 us, 0 us | 10.9 us (tt, 1 us) | at most 200 us |
| Self-test PASS | whole circuit with the sequencer | extracted blocks | 35 cycles | 35 cycles | at most 64 cycles |
| Self-test PASS, TEST_EN high from time zero (own row) | 1 us supply ramp | extracted blocks | 35 cycles | 35 cycles | at most 64 cycles |
| Self-test PASS, INN open outside the IP (own row) | OUT to INN through the feedback switch alone | extracted blocks | 35 cycles | 35 cycles | at most 64 cycles |
| PSRR at DC | VIN from 10 kOhm | extracted blocks | 98.9 dB | 81.6 dB (fast) | at least 50 dB (stretch) |
| Follower 1% settling at slow | 20 pF | extracted blocks | | 17.6 us | at most 30 us (stretch) |
| Phase margin over 10 mismatch samples (own row) | 30 pF, vcm 0.15 V | extracted blocks | 93.9 deg or more | | at least 60 deg |
| Model against transistors, follower 1% settling | settling_model bench, 20 pF | model and extracted blocks | 1.64% | 2.34% (fast) | at most 15% |
| Sequencer self-checking bench, failed checks | eight cases, follower from the model at tt | RTL | 0 | | at most 0 |
| Sequencer reset test, unknown outputs | three clears | RTL | 0 | | at most 0 |
| Sequencer routed, router violations | kit's OpenROAD flow | routed sequencer | 0 | | at most 0 |
| Sequencer worst setup slack | slow and fast Liberty, 5% derate | routed sequencer | | 6103 ns | at least 0 ns |
| Sequencer worst hold slack | slow and fast Liberty, 5% derate | routed sequencer | | 0.113 ns | at least 0 ns |

| Heavy-mode figure (own rows) | Conditions | Netlist | Typical | Worst corner | Limit |
|---|---|---|---|---|---|
| Phase margin as a follower | 30 pF and 100 pF, both vcm | extracted blocks | 94.6 deg (100 pF, 0.15 V) | 83.8 deg (fast, 100 pF, 0.15 V) | at least 55 deg |
| Gain margin of the loop | 30 pF and 100 pF, both vcm | extracted blocks | 20.4 dB (100 pF, 0.15 V) | 18.2 dB (fast, 100 pF, 0.15 V) | at least 10 dB |
| Ringing of a 10 mV step | 30 pF and 100 pF, both vcm | extracted blocks | 0.51% (30 pF, 0.15 V) | 4.18% (fast, 100 pF, 0.15 V) | at most 10% |
| Least abs(1 + L) over 1 Hz to 100 MHz | 30 pF and 100 pF, both vcm | extracted blocks | 0.77 (100 pF, 0.15 V) | 0.72 (fast, 100 pF, 0.15 V) | printed only |
| Unity-gain bandwidth | 100 pF, both vcm | extracted blocks | 72.6 kHz, 69.0 kHz | 37.3 kHz (slow, 0.35 V) | at least 30 kHz |
| Follower 1% settling to the input, 0.2 to 0.35 V and back | 100 pF | extracted blocks | 29.9 us | 49.2 us (slow) | at most 100 us |
| Follower 0.1% and 0.02% settling about OUT's rest | 100 pF | extracted blocks | 46.1 us, 57.5 us | 73.6 us, 87.2 us (slow) | printed only |
| Follower error, OUT minus the VIN pin, settled | 0.35 V and 0.2 V, 100 pF | extracted blocks | -0.009 mV, -0.008 mV | -0.065 mV (fast, 0.35 V) | printed only |
| Power, test path off | | extracted blocks | 6.48 uW | | at most 8 uW |
| OUT back within 1.5 mV after HEAVY rises and after it falls | 0.35 V held, 20 pF | extracted blocks | 3.67 us | 3.75 us (fast) | at most 100 us |
| Largest excursion of OUT after a change of HEAVY | 0.35 V held, 20 pF | extracted blocks | -1.85 mV | -2.89 mV (fast) | printed only |
| Model against transistors, follower 1% settling | settling_model bench, 100 pF | model and extracted blocks | 2.37% | 2.37% (tt) | at most 15% |

| Trim figure (own rows) | Conditions | Netlist | Typical | Worst corner | Limit |
|---|---|---|---|---|---|
| Offset after the trim search | 27 C, HEAVY low, each of 30 mismatch samples | extracted blocks | 0.114 mV (worst sample) | | at most 0.2 mV |
| Offset with the code held | 0 C, HEAVY low, each of 30 samples | extracted blocks | 0.300 mV (worst sample) | | at most 0.5 mV |
| Offset with the code held | 70 C, HEAVY low, each of 30 samples | extracted blocks | 0.432 mV (worst sample) | | at most 0.5 mV |
| Offset with the code held | 27 C, HEAVY high, each of 30 samples | extracted blocks | 0.119 mV (worst sample) | | at most 0.2 mV |
| Offset with the code held | 70 C, HEAVY high, each of 30 samples | extracted blocks | 0.446 mV (worst sample) | | at most 0.5 mV |
| Span, offset moved by the full-scale code, smaller sign | codes +15 and -15 | extracted blocks | 3.56 mV | 3.06 mV (slow) | at least 3 mV |
| Step, offset moved by code +1 | trim_range bench | extracted blocks | 0.239 mV | 0.206 to 0.307 mV (slow, fast) | printed only |
| Least step between neighbouring codes, -15 to +15 | trim_step bench, HEAVY low | extracted blocks | 0.237 mV | 0.203 mV (slow) | at least 0.001 mV |
| Input noise at 1 kHz with the full-scale code | codes +15 and -15, both vcm | extracted blocks | 156.1 nV/rtHz | 168.9 nV/rtHz (slow, +15, 0.35 V) | at most 300 nV/rtHz |
| Power with the full-scale code | codes +15 and -15 | extracted blocks | 6.40 uW, 6.39 uW | | at most 8 uW |
| Current into the HEAVY pin, held high | code 0 | extracted blocks | 0.11 nA | 1.30 nA (fast) | printed only |
| Offset shift with HEAVY high | code 0 | extracted blocks | -0.010 mV | -0.080 mV (fast) | printed only |

The offset rows run 30 fixed-seed mismatch samples at typical on the same
netlists as the other rows, so the devices carry their extracted wiring,
which does not bear on a DC offset. Drawing the bias and the test path added
devices to the netlist, so the same seeds now draw other mismatch for the
core, and the 30 samples' sigma moved from 0.76 to 0.99 mV. The trim rows find each sample's
code at 27 C with HEAVY low and hold it; a code found at 27 C moves the
offset 22.3% more at 70 C and 11.5% less at 0 C, fitted over the 30 samples.
Over 200 samples (`make model`, [Model record](doc/model.rst)) four lie
beyond 0.5 mV at 70 C, the worst at 0.627 mV; the design failures give the
cause. The start-up figure at the 1 ms ramp is zero because the reference
and the follower have settled before the supply reaches 90% of its final
value. The follower and start-up figures settle to the input's level, so an
offset of more than 1% of the step fails them. The 0.1% and 0.02% figures
are taken about OUT's own rest and are not judged; the held plates of the
heavy mode leave the tail that sets them (design failures). The largest
excursion after a change of HEAVY follows the rise, when the switches close
onto plates held 2 to 6 mV above n1; after the fall OUT never leaves the
1.5 mV band. This run of `signoff run signoff/scumble.toml` ended with
SIGNOFF PASS, and doc/datasheet.rst (`make datasheet`) is built from its
tables, with every corner of the settling and trim figures and a stability
table of every loopgain run in both modes.

## Set-up

On a machine with the tools below, two commands do all set-up and run:

```
make sim      # builds build/venv and the three analog blocks, runs the main benches at typical
make check    # builds everything, runs pytest and signoff on each configuration
```

`make sim` builds neither the sequencer's flow nor the macro, which its
benches do not use. On a fresh clone of f9afb04 with an empty HOME it took
322 s on this machine, otherwise idle: the venv, the three blocks' drawing
and extraction, then the benches, most of it the 18 loopgain runs and the
1 ms start-up ramp. `make sim CORNER=slow` runs the same benches at another corner
of signoff/scumble.limits.toml.

| Target | Does |
|---|---|
| make gmid | ngspice sweeps of sg13_lv_nmos and sg13_lv_pmos into build/gmid/ (gm/ID, current density, intrinsic gain, transit frequency, flicker noise at 1 kHz) at tt, slow and fast |
| make sim | the venv and make blocks, then openloop, loopgain, noise, follower and startup at CORNER (default tt) |
| make mc | fixed-seed mismatch runs into doc/mismatch.rst: 200 samples of the offset bench, 30 each of the phase margin, gain margin and ringing at 30 pF and, with HEAVY high, at 100 pF (vcm 0.15 V and 0.35 V), of the idle power in both modes and of the trip points of both comparators in both windows |
| make crossings | each block's shortest bench once at the crossings of supply, temperature and process that the locked corners leave out, in both modes, into doc/crossings.rst |
| make selftest | the whole circuit with the sequencer through d_cosim, in the three self-test cases of the rows selftest, selftest_enable_at_start and selftest_feedback_switch |
| make selftest-gates | the self-test on the macro with the sequencer's routed gates as transistors, at tt, slow and fast, with the configuration's options and with 0.1 ns tester edges and backward Euler, into doc/selftest_gates.rst |
| make selftest-ramp | the self-test on a 10 ms supply ramp with TEST_EN high from time zero, at tt and slow, into doc/selftest_ramp.rst |
| make coverage | the openloop, follower and selftest benches at tt with Cm and Cp 1, 3, 10 and 30 times larger, each scale in a copy of the project under build/coverage, into doc/selftest_coverage.rst |
| make logic | the sequencer's self-checking bench and reset test in Icarus, into build/logic/ |
| make flow | the sequencer through the stock OpenROAD flow into build/flow/, timed at slow and fast (`python -m flow.bench`) |
| make rules | LU.b and the wide-metal spacing rules measured on the core, the bias and the test path in build/layout/ by `python -m layout.rules`; not run on the macro, whose own shapes are straps, vias and pins |
| make test | pytest on the model, the gm/ID tables, the measurements, the layout scripts, the rule and size scripts, the logic benches' parser and the flow's report parsing |
| make check | the venv and make layout, then prints signoff/pending and runs `signoff run signoff/macro.toml` on four cores beside the gm/ID tables, the sequencer build, the rule script, pytest and `signoff run` on bias.toml, core.toml, scumble.toml and testpath.toml in turn on five; each configuration's output is kept in build/check and printed whole in order, with its exit status and time, once all have ended |
| make blocks | draws the core, the bias and the test path into build/layout/ and doc/core.png, doc/bias.png and doc/testpath.png (layout/core.py, layout/bias.py, layout/testpath.py) and extracts each with `signoff extract` into build/extracted/ |
| make macro | runs the flow into build/flow/ and writes the routed sequencer's gate netlist, build/flow/sequencer.cdl (OpenROAD's `write_cdl`); draws the macro into build/layout/ and doc/macro.png (layout/macro.py), extracts it and runs make lef |
| make layout | make blocks and make macro |
| make lef | the macro's LEF from its GDS by Magic, build/layout/scumble_macro.lef (layout/lef.tcl) |
| make model | settling_model and noise at tt, slow and fast, 200 offset samples and 200 trim samples, then the model's sensor record with the raw and the trimmed offset, into doc/model.rst and doc/model.png (`python -m model.record`) |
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
| OpenROAD 26Q2, Yosys 0.69 with read_slang, KLayout 0.30 | the flow's tools; OpenROAD's `write_cdl` writes the macro's gate netlist |
| Magic 8.3 with the kit's magicrc | the macro's LEF (make lef) |

## Layout

Each analog block is drawn by a short gdstk script under layout/ and signed
off alone by `signoff run signoff/NAME.toml`, each of which ended with
SIGNOFF PASS. The macro places them with the sequencer's routed gates
(section Integration). The sizes are the bounding boxes; DRC is the kit's deck without
its density and antenna rules. The placement of each block, its matching and
its rule figures are in [Layout of the analog blocks](doc/layout.rst).

| Cell | Configuration | Size | Area | DRC | LVS | Wiring | Drawing |
|---|---|---|---|---|---|---|---|
| scumble_core | core | 195.5 um x 147.2 um | 28,778 um2 | no violation | 103 devices and 12 ports match | 1,324 fF | [core.png](doc/core.png) |
| scumble_bias | bias | 202.0 um x 13.3 um | 2,680 um2 | no violation | 27 devices and 6 ports match | 219 fF | [bias.png](doc/bias.png) |
| scumble_testpath | testpath | 86.0 um x 40.7 um | 3,503 um2 | no violation | 143 devices and 12 ports match | 461 fF | [testpath.png](doc/testpath.png) |
| scumble_macro | macro | 367.2 um x 211.7 um | 77,729 um2 | no violation | 1723 devices and 17 ports match | 4,212 fF | [macro.png](doc/macro.png) |

## Integration

The hub places one cell, scumble_macro, of 367.2 um x 211.7 um, whose size
is a whole number of 0.48 um by 3.78 um sites. Every pin but the supplies
is centred on the platform's routing tracks of its layer. The amplifier's
pins lie on the left edge, the digital and static pins on the right, and VDD
and VSS leave at the bottom left; VDDD and VSSD feed the sequencer alone.
CLK may run in use. The pins' places, the supplies, the abstract, the
macro's sign-off and its run times are in [Integration](doc/integration.rst).

## Heavy-load mode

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

How the free plates are held while HEAVY is low, and how the benches set the mode: [Heavy-load mode](doc/heavy_mode.rst).

## Offset trim

TRIM0 to TRIM4 are static, held by the hub's always-on registers, and carry a
sign and magnitude code with TRIM4 as the sign. A positive code sinks a
current from n1 and a negative one from n1d. The current is a binary multiple
(1, 2, 4 and 8 units) of a unit, a tenth of a reference copied from a
sixteenth of the core's master current, so the step follows the bias over
the corners. Each side's switches
sit at the sources of its sinks, in series with its sign switch, so no switch
has a terminal on n1 or n1d. Code 00000, the registers' reset value, switches
every sink off and leaves the amplifier untrimmed; every row of the first
version runs at it. In the run of the results above the step is 0.239 mV at tt and
the span at least 3.06 mV either way at every corner. The step follows
n UT, so a code found at 27 C moves the offset 22.3% more at 70 C (fitted
over the trim bench's 30 samples in that run). The reference draws a sixteenth of the master current at
every code (near 14 nA at tt) and the sinks take up to one and a half times
that from n1 or n1d, current that the core's mirror carried before; with the
master current near 340 nA at fast the two come to near 53 nA, under the
budget of 0.3 uA. The supply current does not rise with the code: the idle power is 6.40 and 6.39 uW at codes +15 and -15
against 6.48 uW at code 0 (row power_trim_full).

| Pin | Direction | Meaning |
|---|---|---|
| TRIM0 to TRIM3 | input, static | magnitude, TRIM0 the least significant bit |
| TRIM4 | input, static | sign, high for a negative code (OUT moved down) |

Every bench takes a deck parameter trim, the signed code from -15 to +15
(default 0), which drives the five pins through 1 kOhm from VDD or VSS. The
trim bench (`python -m trim.bench`, a command bench of signoff/scumble.toml)
finds each mismatch sample's code by successive approximation on OUT minus
VIN of the follower at 0.25 V, at 27 C with HEAVY low, compares it with the
next larger magnitude and keeps the smaller error, and then holds the code at
0 and 70 C and with HEAVY high at 27 and 70 C. The trim_range bench prints the
step, the span of each sign, the HEAVY pin's current and the offset shift
between the modes. The trim_step bench takes an operating point of the same
follower at each code from -15 to +15 and prints the least step between
neighbouring codes (step_min_mv) and the lower code of that pair
(step_min_code); it prints no step when READY is low at any code. The datasheet gives the tester's procedure.

## Follower figures

The follower bench steps a source from 0.2 to 0.35 V at 20 us and back at
120 us, through 10 kOhm into the VIN pin, and `python -m measure follower`
prints the figures below for each run. Every hold is 100 us, and a level or
rest is OUT's mean over the last 5 us of its hold. The 0.1% and 0.02%
figures are printed only; no row judges them.

| Figure | Edge | Band | About |
|---|---|---|---|
| settle_rise_us, settle_fall_us, settle_us | rise, fall, worse | 1% of VIN's step | VIN's level |
| error_high_mv, error_low_mv | 0.35 V hold, 0.2 V hold | | OUT's rest minus the VIN pin |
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

## Sign-off

`signoff run signoff/scumble.toml` judges every row of the specification at
the tt, slow and fast corners on the extracted netlists of the three analog
blocks. `signoff run signoff/core.toml`, `signoff/bias.toml` and
`signoff/testpath.toml` sign off each drawn block with the kit's DRC deck,
LVS against its schematic, C-only extraction and its own rows, and
`signoff run signoff/macro.toml` the macro with its LEF (section
Integration). Only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failure stands in
signoff/pending, which lists each row not yet met and each part of the
specification not yet built, with its reason, and which CI prints. Every
row is met; the list holds the parts not yet built: the symbol, the
Verilog-A model and the real-number model of the macro, the trim held over
temperature and process in every sample, and the compensation of the margin
step.

The project's own rows in signoff/scumble.toml are offset_worst (every one of
30 mismatch samples within 12 mV), pm_mismatch (every one of 10 mismatch
samples at 30 pF and vcm 0.15 V at 60 degrees or more), the two self-test
cases selftest_enable_at_start and selftest_feedback_switch (PASS within 64
cycles at every corner), gain_margin, ringing (30 pF) and ringing_10p in
the normal mode, and the heavy mode's rows (phase_margin_heavy,
gain_margin_heavy, ringing_heavy (100 pF), ringing_heavy_30p, ugb_heavy, follower_heavy, power_heavy, heavy_change and
model_agreement_heavy), and the trim's rows (offset_trimmed,
offset_trimmed_cold, offset_trimmed_hot, offset_trimmed_heavy,
offset_trimmed_heavy_hot, trim_span, trim_step, noise_trim_full and
power_trim_full), whose limits are in the results tables above. Ringing is
one row a load so that a planted fault reruns the load that it upsets
alone.
signoff/core.toml adds the core's area (at most 30,000 um2) and aspect (at
most 2) to its DC gain. signoff/bias.toml judges IBCORE into a diode sized
as the core's master, within the design range of 110 to 480 nA, and READY
above 0.9 VDD, 100 us after a 1 us supply ramp. signoff/testpath.toml judges
each comparator's trip point within 10 mV of its reference in both windows.
signoff/macro.toml judges follower_macro (the follower's 1% settling at
20 pF on the extracted macro with the clock running, at most 100 us at every
corner), selftest_macro (PASS within 64 cycles on the extracted macro with
the sequencer's gates as transistors), macro_area (at most 120,000 um2) and
macro_aspect (at most 2).

Each planted fault is a patch in tests/faults/ that signoff applies to a copy
of the project, rebuilds and reruns the named check on, at every corner:

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| mirror_half | scumble | half of the n1-side mirror left out of the schematic and the layout; the amplifier settles about 24 mV low | offset_worst row |
| miller_half_open | scumble | one of the two squares of Cm with both plates on n1; Cm halves, which moves the model's UGB and phase margin, and the 10 mV step rings 15.2% at fast with 30 pF | ringing row |
| heavy_switch_inverted | scumble | the gate lines of the heavy Miller capacitor's switch and hold swapped, so the heavy mode keeps only the added Cph; the 10 mV step at 100 pF rings 47.5% at tt and 70.2% at fast | ringing_heavy row |
| trim_bits_swapped | scumble | TRIM1 and TRIM2 exchanged on the core's instance, so the weights two and four reach the wrong sinks and the offset falls by three steps from code 3 to 4, a least step of -0.720 mV at tt | trim_step row |
| pass_last_reading | scumble | PASS taken from the sequencer's last reading alone | logic_bench row |
| pair_well_to_vdd | core | the input pair's n-well tied to VDD in the layout | LVS |
| ladder_taps_swapped | testpath | the ladder's taps T2 and T3 wired to each other's tracks in the layout, so the level select reads 24/90 of VDD and the upper window 20/90 | LVS |
| done_pass_swapped | macro | the DONE and PASS pin labels exchanged at the macro's edge | LVS |

CI (`.ci/run`) installs the Debian packages it uses, checks that the tools
above are present and calls `make check`. On a clean clone with an empty
HOME and a copy of the shared lock beside it, `.ci/run` at f9afb04 took
1566 s of wall time on this machine (8 cores, nothing else running) and
ended with SIGNOFF PASS for signoff/bias.toml, signoff/core.toml,
signoff/macro.toml, signoff/scumble.toml and signoff/testpath.toml, with 562
tests passed. `make check` runs two lanes side by side after about 110 s of
building:

| Lane | Runs | Time |
|---|---|---|
| drawn cells | macro on four cores (rows 1216 s, nearly all of it the three corners of selftest_macro side by side, 1,174 to 1,203 s of ngspice's time each), then bias, core and testpath | 1227 s, 7 s, 24 s, 52 s |
| scumble | gm/ID tables, rule script and pytest (77 s), then scumble on six cores (rows 1098 s, five planted faults 277 s) | 1376 s for scumble |

Before this, one configuration after another on all eight cores took 3120
s (Design failures). The self-test benches end 5 us after the 35th clock
edge after TEST_EN, ringing is one row a load so that miller_half_open and
heavy_switch_inverted each rerun 6 loopgain runs, and trim_bits_swapped
reruns the 31 operating points of trim_step in place of the 30-sample trim
search.

## Design

- The nodal model, its extraction, its agreement with the transistors and the sizing rule: [Model of the core](doc/model_guide.rst).
- The selftest bench's parameters, the open-INN case, the slow supply ramp and what the self-test catches: [Self-test cases](doc/selftest.rst).
- The crossings that the locked corners leave out and the mismatch sets: [Crossings and mismatch](doc/variation.rst).
- Placement, wiring, each drawn block's sign-off and the project's rule script: [Layout of the analog blocks](doc/layout.rst).
- The sequencer's phases, its self-checking bench and its reset test: [Logic](doc/logic.rst).
- The sequencer's OpenROAD flow, its constraints and its timing: [Flow of the sequencer](doc/flow.rst).

## Documents

- [Design review](doc/design_review.rst): the review findings, their fixes and the tests that cover them.
- [Integration](doc/integration.rst): the macro's pins on the routing grid, its supplies, its abstract, its sign-off and its run times.
- [Design failures](doc/failures.rst): the design failures met so far, with cause and fix.
- [Heavy-load mode](doc/heavy_mode.rst), [Model of the core](doc/model_guide.rst), [Self-test cases](doc/selftest.rst), [Crossings and mismatch](doc/variation.rst), [Layout of the analog blocks](doc/layout.rst), [Logic](doc/logic.rst), [Flow of the sequencer](doc/flow.rst): the design sections above.
- [Crossing runs](doc/crossings.rst): the crossing runs, generated by `make crossings`.
- [Mismatch runs](doc/mismatch.rst): the mismatch runs, generated by `make mc`.
- [Self-test on a slow supply ramp](doc/selftest_ramp.rst): generated by `make selftest-ramp`.
- [Self-test coverage of a slow amplifier](doc/selftest_coverage.rst): the self-test of an amplifier made slow by larger Cm and Cp, generated by `make coverage`.
- [Model record](doc/model.rst) and its [figure](doc/model.png): the model against the transistors, the noise fit, the offset and the sensor record, generated by `make model`.
- [Datasheet](doc/datasheet.rst): the datasheet with its plots ([open loop](doc/datasheet_openloop.png), [follower](doc/datasheet_follower.png), [noise](doc/datasheet_noise.png), [offset](doc/datasheet_offset.png)), the model figure and the drawings, generated by `make datasheet`.
- Drawings of the [core](doc/core.png), the [bias](doc/bias.png), the [test path](doc/testpath.png) and the [macro](doc/macro.png): written by `make layout`.
- [Self-test on the routed gates](doc/selftest_gates.rst): the self-test with the sequencer's routed gates as transistors, generated by `make selftest-gates`. It was made before the macro's pins moved, with the bench's trtol at ngspice's 7, steps of at most 0.2 us and a 1.2 ms run; the bench now has trtol 20, steps of at most 0.1 us and ends 5 us after the 35th clock edge, and the record was not made again.
- [gm/ID curves](doc/gmid.png): regenerated by `make doc/gmid.png`.

The crossing, mismatch, slow-ramp and model records were last made before
the bias and the test path were drawn, and each says what it simulated
from a schematic; they were not made again on the extracted blocks.
