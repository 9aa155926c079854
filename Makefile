PYTHON3 ?= python3.11
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/scumble.toml
CORNER ?= tt
SIM_BENCHES := openloop loopgain noise follower startup
export PDK_ROOT ?= /opt/pdk
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all venv gmid sim mc crossings selftest layout model datasheet test check clean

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

sim: $(PY)
	for bench in $(SIM_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# records for doc/, outside CI; two simulations at a time
mc: $(PY)
	$(PY) -m records.mismatch

crossings: $(PY) build/rtl/sequencer.vvp
	$(PY) -m records.crossings

selftest: $(PY) build/rtl/sequencer.vvp
	signoff sim $(CONFIG) selftest --corner $(CORNER)

layout model datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2
	@exit 1

test: $(PY)
	$(PY) -m pytest -q tests

check: $(PY) gmid build/rtl/sequencer.vvp test
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
