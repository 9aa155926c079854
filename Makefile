PYTHON3 ?= python3.11
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/scumble.toml
CORNER ?= tt
SIM_BENCHES := openloop loopgain noise follower startup
BLOCKS := scumble_core scumble_bias scumble_testpath
NETLISTS := $(BLOCKS:%=build/extracted/%.spice)
LEF := build/layout/scumble_macro.lef
export PDK_ROOT ?= /opt/pdk
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all venv gmid sim mc crossings selftest selftest-ramp selftest-gates coverage logic flow rules blocks macro layout lef model datasheet test check check-drawn check-scumble clean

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

# the three analog blocks alone; the flow and the macro stay with make layout
sim: $(PY) $(NETLISTS)
	for bench in $(SIM_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# records for doc/, outside CI; two simulations at a time
mc: $(PY) $(NETLISTS)
	$(PY) -m records.mismatch

crossings: $(PY) $(NETLISTS) build/rtl/sequencer.vvp
	$(PY) -m records.crossings

selftest: $(PY) $(NETLISTS) build/rtl/sequencer.vvp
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

selftest-ramp: $(PY) $(NETLISTS) build/rtl/sequencer.vvp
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
model: $(PY) $(NETLISTS)
	$(PY) -m model.record

# doc/datasheet.rst and its plots, from the last signoff run of scumble (make check) and the records in doc/
datasheet: $(PY)
	$(PY) -m records.datasheet

# the kit's PCells are made by KLayout's Python, $PYTHON_EXE
blocks: $(PY)
	$(PY) -m layout.core
	$(PY) -m layout.bias
	$(PY) -m layout.testpath
	signoff extract signoff/core.toml scumble_core
	signoff extract signoff/bias.toml scumble_bias
	signoff extract signoff/testpath.toml scumble_testpath

# one run of make blocks for the three
$(NETLISTS) &:
	$(MAKE) blocks

# the macro places the blocks and the flow's routed sequencer
macro: $(PY) $(SEQUENCER_CDL) $(NETLISTS)
	$(PY) -m layout.macro
	signoff extract signoff/macro.toml scumble_macro
	$(MAKE) lef

layout: blocks macro

# the macro's abstract, written by Magic from its GDS
lef:
	mkdir -p build/lef
	cd build/lef && LEF_GDS=../../build/layout/scumble_macro.gds LEF_CELL=scumble_macro LEF_OUT=../../$(LEF) \
		magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		../../layout/lef.tcl > lef.log 2>&1 || { cat lef.log; exit 1; }
	test -s $(LEF)

test: $(PY)
	$(PY) -m pytest -q tests

# The configurations run in two lanes side by side, each run on its share of the cores (signoff
# takes every core unless told). The drawn cells' lane starts as soon as the macro is drawn, with the
# macro on four cores: one for each corner of selftest_macro, its longest runs, and one for the
# follower's corners in turn; the core, the bias and the test path follow. The scumble lane runs the
# tests and then scumble on six. Each run's output is kept in build/check and printed whole, in
# order, once all have ended.
DRAWN_CONFIGS := macro bias core testpath
DRAWN_JOBS := 4
SCUMBLE_JOBS := 6
# one configuration's signoff run into build/check: its output, exit status and seconds
run_config = start=$$(date +%s); signoff run signoff/$(1).toml -j $(2) > build/check/$(1).log 2>&1; \
	echo $$? > build/check/$(1).status; echo $$(( $$(date +%s) - start )) > build/check/$(1).seconds
check: $(PY) layout
	@echo "open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi
	rm -rf build/check
	mkdir -p build/check
	@$(MAKE) -j 2 -k check-drawn check-scumble; echo $$? > build/check/make.status
	@for config in $(sort $(DRAWN_CONFIGS) scumble); do \
		echo "== signoff run signoff/$$config.toml"; cat build/check/$$config.log; \
	done
	@failed=""; for config in $(sort $(DRAWN_CONFIGS) scumble); do \
		status=$$(cat build/check/$$config.status 2>/dev/null || echo none); \
		echo "signoff/$$config.toml: exit $$status, $$(cat build/check/$$config.seconds 2>/dev/null || echo ?) s"; \
		[ "$$status" = 0 ] || failed="$$failed $$config"; \
	done; \
	[ "$$(cat build/check/make.status)" = 0 ] || failed="$$failed tests-or-builds"; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

check-drawn:
	@for config in $(DRAWN_CONFIGS); do $(call run_config,$$config,$(DRAWN_JOBS)); done

check-scumble: gmid build/rtl/sequencer.vvp rules test
	@$(call run_config,scumble,$(SCUMBLE_JOBS))

clean:
	rm -rf build
