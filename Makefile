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

.PHONY: help deps test lane lane-cost worst-patterns blocks figures mismatch-figures trim-mid mismatch-groups logic flow layout-png signoff channel plots zq-sweep wire-loads lint-rtl clean

help:
	@echo "Vepod make targets:"
	@echo "  make lane        the transistor lane at typical: PRBS7 through tx, channel and rx;"
	@echo "                   prints bit errors, bits compared and the CTLE-output eye, writes"
	@echo "                   docs/img/eye_ctle_tt.png (CORNER=ss|ff for another corner)"
	@echo "  make lane-cost   the lane deck's cost at typical on fixed codes: its ngspice CPU seconds,"
	@echo "                   bits simulated and compared, CPU s a compared and a simulated bit"
	@echo "                   (a recorded measurement, gating nothing; build/runs/lanecost-tt)"
	@echo "  make worst-patterns  the model's worst-case patterns through the transistor lane at tt"
	@echo "                   (boost 0, 1, 3), ss and ff, beside the model's worst-case eye:"
	@echo "                   docs/worst-patterns.md (generated; five lane.py processes of two runs each,"
	@echo "                   JOBS=N at once, default the cores less 2; not in CI; build/runs/worst-CASE)"
	@echo "  make test        the project's tests (pytest, RTL lint and RTL known-answer run)"
	@echo "  make blocks      the blocks bench at a corner (CORNER=tt|ss|ff): each block alone, the"
	@echo "                   model, the logic's loops on it, the legs and ZQ block at the codes found"
	@echo "  make figures     the block figures at tt that the logic bench's model is built from"
	@echo "                   (tests/cases/model/figures_tt.json, generated: commit it with its change)"
	@echo "  make trim-mid    the logic's table of the slicer trim's trip curve (rtl/trim_mid.sv,"
	@echo "                   generated from figures_tt.json: commit it with its change)"
	@echo "  make mismatch-figures  the block figures at tt, ss and ff that the mismatch bench's model"
	@echo "                   is built from (benches/mismatch/figures/CORNER.json, generated)"
	@echo "  make mismatch-groups  each device group's share of the trim-0 offset at the pad, at a corner"
	@echo "                   (CORNER=tt|ss|ff; the mismatch bench's draws on one group at a time;"
	@echo "                   by hand, not in CI; build/runs/groups-CORNER)"
	@echo "  make logic       the logic's cocotb bench around the model, and its Icarus reset test"
	@echo "  make flow        vepod_ctrl through the kit's stock OpenROAD flow, timed at the slow and"
	@echo "                   fast Liberty (the sign-off's flow bench; about an hour; build/flow)"
	@echo "  make layout-png  docs/img/layout_ctrl.png from the last make flow's final GDS"
	@echo "  make signoff     signoff run signoff/vepod.toml (the sign-off; minutes)"
	@echo "  make channel     regenerate benches/parts/channel.sp from vepod/channel.py"
	@echo "  make plots       the channel-loss plot, and from a blocks run at ss (make blocks"
	@echo "                   CORNER=ss first) the model's bathtub and bit 0's training trace"
	@echo "  make zq-sweep    the ZQ code sweep at a corner, docs/sweeps/zq_CORNER.csv (CORNER=tt, ss or ff)"
	@echo "  make wire-loads  every transistor row at tt, ss and ff with 0.15 and 0.30 fF a local net:"
	@echo "                   docs/wire-loads.md and docs/img/wire_loads.png (a recorded run, hours"
	@echo "                   of CPU; not in CI)"
	@echo "  make lint-rtl    verilator --lint-only -Wall on every RTL file"
	@echo "  make deps        the Python environment in .venv"
	@echo "  make clean       remove build/"

$(DEPS):
	@mkdir -p build
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check $(PKGS)
	@touch $@

deps: $(DEPS)

# Each module's file is linted as the top of its own hierarchy; -y rtl finds the modules it
# instantiates (one module a file, named as the file). The package of the training engine's types
# (rtl/vref_train_pkg.sv) is read first in every run, since Verilator needs a package before its
# users; it is linted with them, not as a top of its own.
RTL_PKG := rtl/vref_train_pkg.sv
lint-rtl:
	@for f in rtl/*.sv; do \
	  [ "$$f" = "$(RTL_PKG)" ] && continue; \
	  verilator --lint-only -Wall -y rtl --top-module $$(basename $$f .sv) $(RTL_PKG) $$f || exit 1; \
	done
	@echo "lint-rtl: every RTL module passes verilator --lint-only -Wall (with $(RTL_PKG))"

# The logic's command bench (the sign-off's `logic`): builds vepod_ctrl with Verilator, runs every
# cocotb case on the loop model at tt, then the Icarus reset test (minutes; works in build/logic).
logic: $(DEPS)
	$(PY) benches/logic/logic.py

# The logic's flow bench (the sign-off's `flow`): the stock OpenROAD flow scripts on vepod_ctrl
# (flow/config.mk), then its final layout timed one Liberty corner at a time; works in build/flow.
flow: $(DEPS)
	$(PY) benches/flow/flow.py --run build/flow

# The routed layout's picture (generated file: commit it with scripts/plot_layout.py), drawn by
# KLayout's Python module ($(PYTHON_EXE), which has it) from the last `make flow`'s final GDS.
FLOW_GDS := build/flow/orfs/results/asap7/vepod_ctrl/base/6_final.gds
layout-png:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set (a Python with the klayout module)"; exit 1; }
	$(PYTHON_EXE) scripts/plot_layout.py $(FLOW_GDS) docs/img/layout_ctrl.png

# The blocks bench by hand (the sign-off's `blocks`), in build/runs/blocks-$(CORNER)
blocks: $(DEPS)
	$(PY) benches/blocks/blocks.py --corner $(CORNER)

# The logic bench's block figures: the blocks at tt, written by the blocks bench (generated file)
figures: $(DEPS)
	$(PY) benches/blocks/blocks.py --corner tt --figures-only --run build/runs/figures-tt \
	  --figures-out tests/cases/model/figures_tt.json

# The logic's table of the slicer trim's nominal trip curve (generated file: commit rtl/trim_mid.sv
# with its figures), from the logic bench's block figures at tt
trim-mid: $(DEPS)
	$(PY) scripts/gen_trim_mid.py --figures tests/cases/model/figures_tt.json --out rtl/trim_mid.sv

# The mismatch bench's model figures at each corner (generated files: commit them with their
# change; benches/mismatch/mismatch.py checks their receive side against its own transistors)
mismatch-figures: $(DEPS)
	for c in tt ss ff; do \
	  $(PY) benches/blocks/blocks.py --corner $$c --figures-only --run build/runs/figures-$$c \
	    --figures-out benches/mismatch/figures/$$c.json || exit 1; \
	done

# Each device group's share of the mismatch bench's trim-0 offset at the pad (a by-hand analysis,
# not a bench of the sign-off; docs/notes/mismatch-groups.md): about 600 CPU s at a corner
mismatch-groups: $(DEPS)
	$(PY) benches/mismatch/groups.py --corner $(CORNER) --workers 2 --run build/runs/groups-$(CORNER)

test: $(DEPS) lint-rtl
	$(PY) -m pytest -q tests

lane: $(DEPS)
	$(PY) benches/lane/lane.py --corner $(CORNER) --plot docs/img/eye_ctle_$(CORNER).png

# The lane deck's cost (docs/notes/lane-cost.md): the deck alone (no blocks, no logic) at tt on the
# codes that the logic found in the sign-off run of 2026-12-19 (u,w,boost,vref,trim_e,trim_o,strobe),
# so that one run compares with the next. Prints the cost lines of lane.py's figures (all of them in
# build/runs/lanecost-tt.out) and fails when the deck or its measurement fails.
LANE_COST_CODES := 15,16,3,32,3,3,19
LANE_COST_FIGS  := bit_errors|bits_compared|lane_bits_simulated|lane_cpu_s|lane_cpu_s_per_compared_bit|lane_cpu_s_per_bit|lane_max_step_ps|lane_step_fell_back|lane_tran_iterations|lane_tran_points|lane_tran_rejected
lane-cost: $(DEPS)
	@mkdir -p build/runs
	$(PY) benches/lane/lane.py --corner tt --codes $(LANE_COST_CODES) --run build/runs/lanecost-tt \
	  > build/runs/lanecost-tt.out
	@grep -E '^($(LANE_COST_FIGS)) = ' build/runs/lanecost-tt.out

# The model's worst-case patterns through the transistor lane (a recorded run, not in CI; the
# report is a generated file: commit it with benches/lane/worst_patterns.py)
JOBS ?=
worst-patterns: $(DEPS)
	$(PY) benches/lane/worst_patterns.py $(if $(JOBS),--jobs $(JOBS))

signoff: $(DEPS)
	signoff run signoff/vepod.toml

channel: $(DEPS)
	$(PY) -m vepod.channel

plots: $(DEPS)
	$(PY) scripts/plot_channel.py
	$(PY) scripts/plot_bathtub.py build/runs/blocks-ss/figures.json build/runs/blocks-ss/loops.json \
	  --out docs/img/bathtub_ss.png
	$(PY) scripts/plot_training.py build/runs/blocks-ss/loops.json --out docs/img/training_ss.png

zq-sweep: $(DEPS)
	$(PY) scripts/zq_sweep.py --corner $(CORNER)

# The wire-load report (generated files: commit them with scripts/wire_loads.py)
wire-loads: $(DEPS)
	$(PY) scripts/wire_loads.py

clean:
	rm -rf build
