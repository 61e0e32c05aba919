# Ebetrace: build the controller model, run the row, the tests and the sizing sweeps.
#   make          the controller model for d_cosim, then the row bench at tt (figures printed)
#   make test     the controller's Icarus bench and the pytest suite
#   make check    the README's test command: make test, the layout, both sign-off runs, the pending list
#   make layout   the sensor cell's GDS, its extraction and build/plate.inc
#   make sizing   the gm/ID, delay, follower-range and switch sweeps (tables in sizing/tables/)
#   make flow     the controller through the OpenROAD flow on sky130_fd_sc_hd (figures printed)
#   make gate-sim the controller's Icarus bench on the routed netlist
#   make plots    the datasheet's staircase plot (row bench at tt; needs matplotlib)
#   make model-sweep   the model's Vsense and noise for n = 1..16 at tt (doc/vsense_vs_n.*)
#   make model-ktc     the plate's reset kT/C against a seeded-noise transient
#   make pair-trade    noise against matching over the input pair's width (sizing/tables/pair_trade.csv, doc/noise_vs_matching.png)
#   make model-reset   the reset-instant term against a seeded-noise transient (needs make layout)
PYTHON ?= python3
CONFIG := signoff/ebetrace.toml
VVP := build/rtl/ebetrace_ctrl.vvp

.PHONY: all rtl row test test-rtl test-py check signoff layout sizing flow gate-sim plots model-sweep model-ktc model-reset pair-trade clean

all: row

# What d_cosim loads: the controller compiled by Icarus.
rtl: $(VVP)
$(VVP): rtl/ebetrace_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

row: $(VVP) layout
	signoff sim $(CONFIG) row --corner tt

# The controller bench, as the sign-off command bench runs it; any failed
# check or unknown output fails the target.
test-rtl: rtl/ebetrace_ctrl.sv rtl/tb_ebetrace_ctrl.sv rtl/run_ctrl_bench.sh
	SIGNOFF_DIR=build/rtl sh rtl/run_ctrl_bench.sh
	cat build/rtl/tb_ebetrace_ctrl.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' build/rtl/tb_ebetrace_ctrl.log
	grep -Eq '^unknown_outputs = 0$$' build/rtl/tb_ebetrace_ctrl.log

test-py:
	$(PYTHON) -m pytest -q tests

test: test-rtl test-py

layout:
	sh layout/build.sh plate

# every configuration in signoff/ but the locked limits it includes
signoff: $(VVP) layout
	signoff run signoff/sensor_cell.toml
	signoff run $(CONFIG)

check: test signoff
	@echo "---- signoff/pending: open items ----"
	@cat signoff/pending

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py
	$(PYTHON) sizing/follower_range.py
	$(PYTHON) sizing/tg_ron.py

# routed controller, written under build/flow
FLOW_NETLIST := build/flow/results/sky130hd/ebetrace_ctrl/base/6_final.v
CELL_MODELS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

flow:
	sh flow/run_flow.sh

$(FLOW_NETLIST): rtl/ebetrace_ctrl.sv flow/config.mk flow/ebetrace_ctrl.sdc flow/run_flow.sh
	sh flow/run_flow.sh

# Zero cell delay by default: the bench checks sample's edges at the clock's
# own instants, which a unit delay (GATE_DELAY='#1') moves by 1 ns.
GATE_DELAY ?=
gate-sim: $(FLOW_NETLIST) rtl/tb_ebetrace_ctrl.sv
	mkdir -p build/gate
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=$(GATE_DELAY) -o build/gate/tb_ebetrace_ctrl.vvp \
		$(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v \
		$(FLOW_NETLIST) rtl/tb_ebetrace_ctrl.sv
	vvp -n build/gate/tb_ebetrace_ctrl.vvp > build/gate/tb_ebetrace_ctrl.log
	cat build/gate/tb_ebetrace_ctrl.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' build/gate/tb_ebetrace_ctrl.log
	grep -Eq '^unknown_outputs = 0$$' build/gate/tb_ebetrace_ctrl.log

# The row bench holds rows that may miss (pending), so the simulation's exit
# status is not used here; the plot fails on a missing or short waveform.
plots: $(VVP) layout
	-signoff sim $(CONFIG) row --corner tt --out build/plots/row
	$(PYTHON) doc/plots.py staircase build/plots/row/spec/row/tt/row_wave.txt doc/row_staircase.png \
		--note "signoff sim $(CONFIG) row --corner tt, $$(date -u +%F), commit $$(git rev-parse --short HEAD)"

# The model bench's row may miss (noise), so its exit status is not used here;
# the sweep fails on a missing or stale block-run file.
MODEL_RUN := build/model/sweep_sim
model-sweep: $(VVP) layout
	rm -rf $(MODEL_RUN)
	-signoff sim $(CONFIG) model --corner tt --out $(MODEL_RUN)
	$(PYTHON) -m model.sweep $(MODEL_RUN)/spec/model/tt/block_runs.json

model-ktc:
	$(PYTHON) -m model.ktc_check --corner tt --runs 8 --openings 100

model-reset:
	$(PYTHON) -m model.reset_check --corner tt --runs 4 --openings 60

pair-trade: $(VVP) layout
	$(PYTHON) sizing/pair_trade.py

clean:
	rm -rf build
