# Vepod: the DQ slice of a DRAM interface. Bare `make` lists the targets.
#
# All Python runs in .venv (made by the `deps` target from $(PYTHON), 3.11 or later), so that a fresh
# machine, CI and an empty HOME see the same packages. ngspice, Icarus, Verilator and signoff are
# the machine's (README, "Tools").

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
DEPS   := build/.deps-stamp
PKGS   := numpy scipy scikit-rf matplotlib pytest cocotb
CORNER ?= tt

.PHONY: help deps test lane signoff signoff-sim channel plots zq-sweep lint-rtl clean

help:
	@echo "Vepod make targets:"
	@echo "  make lane        the transistor lane at typical: PRBS7 through tx, channel and rx;"
	@echo "                   prints bit errors, bits compared and the CTLE-output eye, writes"
	@echo "                   docs/img/eye_ctle_tt.png (CORNER=ss|ff for another corner)"
	@echo "  make test        the project's tests (pytest, RTL lint and RTL known-answer run)"
	@echo "  make signoff     signoff run signoff/vepod.toml (the sign-off; minutes)"
	@echo "  make channel     regenerate benches/parts/channel.sp from vepod/channel.py"
	@echo "  make plots       the channel-loss plot docs/img/channel_loss.png"
	@echo "  make zq-sweep    the ZQ code sweep at a corner, docs/sweeps/zq_CORNER.csv (CORNER=tt, ss or ff)"
	@echo "  make lint-rtl    verilator --lint-only -Wall on every RTL file"
	@echo "  make deps        the Python environment in .venv"
	@echo "  make clean       remove build/"

$(DEPS):
	@mkdir -p build
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check $(PKGS)
	@touch $@

deps: $(DEPS)

lint-rtl:
	@for f in rtl/*.sv; do \
	  verilator --lint-only -Wall --top-module $$(basename $$f .sv) $$f || exit 1; \
	done
	@echo "lint-rtl: every RTL file passes verilator --lint-only -Wall"

test: $(DEPS) lint-rtl
	$(PY) -m pytest -q tests

lane: $(DEPS)
	$(PY) benches/lane/lane.py --corner $(CORNER) --plot docs/img/eye_ctle_$(CORNER).png

signoff: $(DEPS)
	signoff run signoff/vepod.toml

channel: $(DEPS)
	$(PY) -m vepod.channel

plots: $(DEPS)
	$(PY) scripts/plot_channel.py

zq-sweep: $(DEPS)
	$(PY) scripts/zq_sweep.py --corner $(CORNER)

clean:
	rm -rf build
