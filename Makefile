PYTHON ?= .venv/bin/python
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(KIT_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SAR_PORTS := clk rst_n en cal_start gain_low cmp_out vccd vss code0 code1 code2 code3 code4 cal_done rep_en sample step cmp_clk low_gain
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIGNOFF_FLAGS ?=
# every configuration, then the pending list; fails if any run failed
RUN_SIGNOFF = status=0; for config in $(CONFIGS); do signoff run $(SIGNOFF_FLAGS) $$config || status=1; done; \
	$(AFTER_SIGNOFF) $(MAKE) -s pending; exit $$status

.PHONY: all venv rtl synth gmid gds layout-png sizes test typical s11-sweep noise-breakdown crossings routed-lna \
	touchstone datasheet-plots datasheet-table iip3-check signoff pending check clean

all: rtl synth gmid gds

venv: .venv/bin/python

.venv/bin/python:
	python3 -m venv .venv
	.venv/bin/pip install --quiet numpy scipy scikit-rf pytest matplotlib gdstk

rtl: build/rtl/cal_sar.vvp

build/rtl/cal_sar.vvp: rtl/cal_sar.sv rtl/cal_sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/cal_sar_cosim.sv rtl/cal_sar.sv

synth: build/synth/cal_sar.spice

build/synth/cal_sar.v: rtl/cal_sar.sv tools/synth_cal_sar.tcl
	mkdir -p build/synth
	LIBERTY=$(LIBERTY) OUT=$@ yosys -q -l build/synth/yosys.log -c tools/synth_cal_sar.tcl

build/synth/cal_sar.spice: build/synth/cal_sar.v tools/netlist_spice.py
	python3 tools/netlist_spice.py $< $@ --kit $(KIT_LIB)/spice/sky130_fd_sc_hd.spice --ports "$(SAR_PORTS)"

gmid: build/gmid/pfet_01v8_l1_tt_27c.csv

build/gmid/pfet_01v8_l1_tt_27c.csv: design/gmid.py
	$(PYTHON) design/gmid.py --out build/gmid

gds: build/lna_core.gds

build/lna_core.gds: layout/lna_core.py
	$(PYTHON) layout/lna_core.py --out $@

layout-png: build/lna_core.gds layout/picture.py
	MPLCONFIGDIR=build/matplotlib $(PYTHON) layout/picture.py build/lna_core.gds doc/lna_core_layout.png

sizes: gmid
	$(PYTHON) design/cancel.py --tables build/gmid

test: all
	$(PYTHON) -m pytest -q tests

typical: all
	signoff sim signoff/tabard_lna.toml lna wake --corner tt --samples 0

CORNERS := tt,slow_hot,slow_cold,fast_hot
CORNER ?= tt

# held-code S11 at every corner beside the calibrated code, written to doc/; rows
# missed in the run do not stop the table, which fails by itself on a missing record
s11-sweep: all
	-signoff sim signoff/tabard_lna.toml lna s11_sweep --corner $(CORNERS) --samples 0 --out build/s11-sweep
	$(PYTHON) tools/sweep_tables.py s11 build/s11-sweep --corners $(CORNERS) > doc/s11_sweep.rst

CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_low_passives,ff_high_passives,ff_cold

# each block's shortest bench once at the crossings of the ranges, outside CI; rows
# missed there do not stop the table, which fails by itself on a missing record
crossings: all
	-signoff sim tools/crossings.toml lna comparator startup --corner $(CROSSINGS) --samples 0 --out build/crossings
	$(PYTHON) tools/sweep_tables.py crossings build/crossings --corners $(CROSSINGS) --command "make crossings" > doc/crossings.rst

noise-breakdown: all
	signoff sim signoff/tabard_lna.toml noise --corner $(CORNER) --samples 0 --out build/noise-breakdown
	$(PYTHON) tools/sweep_tables.py noise build/noise-breakdown --corners $(CORNER)

KIT_VERILOG := $(KIT_LIB)/verilog
ROUTED_NETLIST := build/routed_flow/spec/flow/tt/orfs/results/sky130hd/cal_sar/base/6_final.v

# the routed cal_sar beside the RTL in the lna bench at tt, outside CI
routed-lna: venv rtl synth gds build/routed/cal_sar_routed.vvp
	CAL_SAR_VVP=build/routed/cal_sar_routed.vvp signoff sim signoff/tabard_lna.toml lna --corner tt --samples 0 --out build/routed_lna
	signoff sim signoff/tabard_lna.toml lna --corner tt --samples 0 --out build/routed_lna_rtl

$(ROUTED_NETLIST): rtl/cal_sar.sv flow/cal_sar/config.mk flow/cal_sar/constraint.sdc flow/cal_sar/timing.tcl benches/flow.py
	signoff sim signoff/tabard_lna.toml flow --out build/routed_flow

# ngspice lowers the case of d_cosim's paths, so the view keeps a lower-case name
build/routed/cal_sar_routed.vvp: $(ROUTED_NETLIST) rtl/cal_sar_cosim.sv
	mkdir -p build/routed
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s cal_sar_cosim -o $@ \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $< rtl/cal_sar_cosim.sv

# S-parameters of the calibrated amplifier at the four corners as Touchstone files, not committed
touchstone: all
	signoff sim signoff/tabard_lna.toml lna --corner $(CORNERS) --samples 0 --out build/touchstone-run
	$(PYTHON) tools/touchstone.py build/touchstone-run --corners $(CORNERS) --out build/touchstone \
		--run "signoff sim of the lna bench on $$(git describe --always --dirty)"

# curves and results table of a signoff run, RUN=build/signoff/tabard_lna for instance;
# RUN_NAME is printed on every figure
RUN_NAME ?= signoff run in $(RUN)
datasheet-plots:
	$(if $(RUN),,$(error give the run folder, for instance RUN=build/signoff/tabard_lna))
	MPLCONFIGDIR=build/matplotlib $(PYTHON) tools/datasheet_plots.py $(RUN) --run "$(RUN_NAME)" $(PLOT_FLAGS)

datasheet-table:
	$(if $(RUN),,$(error give the run folder, for instance RUN=build/signoff/tabard_lna))
	$(PYTHON) tools/datasheet_table.py $(RUN) --run "$(RUN_NAME)"
	$(PYTHON) tools/modes_table.py $(RUN) --run "$(RUN_NAME)"

# two tones on the transistors at tt against the model's intercept, outside CI
iip3-check: all
	signoff sim signoff/tabard_lna.toml model --corner tt --samples 0 --out build/iip3-model
	signoff sim tools/two_tone.toml two_tone --corner tt --samples 0 --out build/iip3-two-tone

signoff: all
	$(RUN_SIGNOFF)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the calibrated codes of the mismatch run are printed as well
check: AFTER_SIGNOFF = $(PYTHON) tools/sweep_tables.py codes build/signoff/tabard_lna || status=1;
check: all
	$(PYTHON) -m pytest -q tests
	$(RUN_SIGNOFF)

clean:
	rm -rf build
