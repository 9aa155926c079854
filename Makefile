PYTHON3 ?= python3.11
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/scumble.toml
CORNER ?= tt
SIM_BENCHES := openloop loopgain noise follower startup
CELLS := scumble_core scumble_bias scumble_testpath scumble_macro
GDS := $(CELLS:%=build/layout/%.gds)
LEF := build/layout/scumble_macro.lef
export PDK_ROOT ?= /opt/pdk
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all venv gmid sim mc crossings selftest selftest-ramp selftest-gates coverage logic flow rules layout lef model datasheet test check clean

all: sim

venv: $(PY)

$(PY): requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

gmid: $(PY)
	$(PY) -m gmid.sweep --out build/gmid
	$(PY) -m gmid.plot build/gmid build/gmid/gmid.png

# doc/gmid.png is generated; refresh it with this target after a sweep
doc/gmid.png: build/gmid/gmid.png
	cp $< $@

build/gmid/gmid.png:
	$(MAKE) gmid

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

sim: $(PY) $(GDS)
	for bench in $(SIM_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# records for doc/, outside CI; two simulations at a time
mc: $(PY) $(GDS)
	$(PY) -m records.mismatch

crossings: $(PY) $(GDS) build/rtl/sequencer.vvp
	$(PY) -m records.crossings

selftest: $(PY) $(GDS) build/rtl/sequencer.vvp
	signoff sim $(CONFIG) selftest --corner $(CORNER)

# Icarus benches of the sequencer, behavioural test path
logic: $(PY)
	$(PY) -m logic.bench sequencer --build build/logic
	$(PY) -m logic.bench reset --build build/logic

# the sequencer through the kit's stock OpenROAD flow, timed at slow and fast
flow: $(PY)
	$(PY) -m flow.bench build/flow

# the routed sequencer for the macro, in build/flow since a bench's run folder is emptied on every run
SEQUENCER_CDL := build/flow/sequencer.cdl
STDCELL_CDL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
$(SEQUENCER_CDL): rtl/sequencer.sv flow/config.mk flow/sequencer.sdc flow/pins.tcl | $(PY)
	$(MAKE) flow
	CDL_ODB=build/flow/results/ihp-sg13g2/sequencer/base/6_final.odb CDL_MASTERS=$(STDCELL_CDL) CDL_OUT=$@ \
		openroad -no_init -no_splash -exit -threads 1 flow/write_cdl.tcl > build/flow/write_cdl.log 2>&1

# the self-test with the sequencer's gates as transistors, at tt, slow and fast, into doc/selftest_gates.rst;
# outside CI, three simulations at a time
selftest-gates: $(PY) $(SEQUENCER_CDL)
	$(PY) -m records.selftest_gates

selftest-ramp: $(PY) $(GDS) build/rtl/sequencer.vvp
	$(PY) -m records.selftest_ramp

# each run in a copy under build/coverage with its own sequencer build
coverage: $(PY)
	$(PY) -m records.coverage

# LU.b and wide-metal spacing on each drawn cell, apart from signoff's DRC; each names the metals
# that it is wired in, none above Metal5
rules: $(PY)
	$(PY) -m layout.rules build/layout/scumble_core.gds --cell scumble_core --metals Metal1,Metal2,Metal3,Metal4,Metal5
	$(PY) -m layout.rules build/layout/scumble_bias.gds --cell scumble_bias --metals Metal1,Metal2
	$(PY) -m layout.rules build/layout/scumble_testpath.gds --cell scumble_testpath --metals Metal1,Metal2,Metal3

# the model's sensor record at each corner, into doc/model.rst and doc/model.png
model: $(PY) $(GDS)
	$(PY) -m model.record

# doc/datasheet.rst and its plots, from the last signoff run of scumble (make check) and the records in doc/
datasheet: $(PY)
	$(PY) -m records.datasheet

# the kit's PCells are made by KLayout's Python, $PYTHON_EXE; the macro places the blocks and the flow's
# routed sequencer
layout: $(PY) $(SEQUENCER_CDL)
	$(PY) -m layout.core
	$(PY) -m layout.bias
	$(PY) -m layout.testpath
	$(PY) -m layout.macro
	signoff extract signoff/core.toml scumble_core
	signoff extract signoff/bias.toml scumble_bias
	signoff extract signoff/testpath.toml scumble_testpath
	signoff extract signoff/macro.toml scumble_macro
	$(MAKE) lef

# the macro's abstract, written by Magic from its GDS
lef:
	mkdir -p build/lef
	cd build/lef && LEF_GDS=../../build/layout/scumble_macro.gds LEF_CELL=scumble_macro LEF_OUT=../../$(LEF) \
		magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		../../layout/lef.tcl > lef.log 2>&1 || { cat lef.log; exit 1; }
	test -s $(LEF)

$(GDS):
	$(MAKE) layout

test: $(PY)
	$(PY) -m pytest -q tests

check: $(PY) gmid build/rtl/sequencer.vvp layout rules test
	@echo "open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
