# Mako-Therm build and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

RTL := $(sort $(wildcard rtl/*.sv))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build rtl flow layout layout-png sim startup-point crossings test signoff unit pending fit tolerance yardstick budget logic-tb area datasheet-plots clean

all: build

build: rtl flow layout

# LOGIC FOR D_COSIM
rtl: build/rtl/mt_ctrl_cosim.vvp

build/rtl/mt_ctrl_cosim.vvp: $(RTL) benches/cosim/mt_ctrl_log.sv benches/cosim/mt_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s mt_ctrl_cosim $(RTL) benches/cosim/mt_ctrl_log.sv benches/cosim/mt_ctrl_cosim.sv

# CONVERSION CONTROL THROUGH THE KIT'S STOCK OPENROAD FLOW
# Routed at NUM_CORES (2 unless given). The routed netlist, written by write_cdl, feeds the supply
# bench, and the bench flow reads the routed design.
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
FLOW_ODB := build/flow/results/ihp-sg13g2/mt_ctrl/base/6_final.odb

flow: $(FLOW_ODB)

$(FLOW_ODB): $(RTL) flow/config.mk flow/constraint.sdc flow/tracks.tcl flow/flow.tcl
	TMPDIR=/tmp tclsh flow/flow.tcl run build/flow

# PTAT CORE LAYOUT
layout:
	mkdir -p build/layout
	rm -f build/layout/mt_ptat_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	    layout/mt_ptat_core.tcl > build/layout/mt_ptat_core.log 2>&1
	$(PYTHON_EXE) scripts/layout_extblock.py build/layout/mt_ptat_core.gds

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/mt_ptat_core.gds doc/mt_ptat_core_layout.png

# FAST CONVERSIONS AT -40, 27 AND 125 C, TYPICAL
sim: build
	signoff sim signoff/makotherm.toml conv_fast --corner tt | tee build/sim.log
	@grep -E "conv_fast" build/sim.log | tr ', ' '\n\n' | grep -E "^(mu|reading|err|raw_err|t_conv)_" || { echo "make sim: no conversion figures"; exit 1; }

# ONE START-UP POINT, TYPICAL, -40 C
startup-point: build
	signoff sim signoff/makotherm.toml startup --corner tt --at temp=-40 | tee build/startup_point.log
	@grep -E "startup" build/startup_point.log | tr ', ' '\n\n' | grep -E "^t_start_us=" || { echo "make startup-point: no start-up figure"; exit 1; }

# BLOCK BENCHES AND START-UP AT THE CROSSINGS
# Run once outside CI. Two corners of one bench must not run side by side, because they share
# signoff's output folder.
CROSSINGS_CONFIG := crossings/makotherm_crossings.toml
CROSSING_RUNS := \
    comparator:ss_cold_3v0 comparator:ss_cold_3v6 comparator:ff_hot_bcs comparator:ff_hot_wcs comparator:sf_cold comparator:fs_cold \
    lvlup:ss_cold_3v0 lvlup:ss_cold_3v6 lvlup:ff_hot_bcs lvlup:ff_hot_wcs lvlup:sf_cold lvlup:fs_cold \
    integrator:ss_cold_3v0 integrator:ss_cold_3v6 integrator:ff_hot_bcs integrator:ff_hot_wcs \
    bias:ss_cold_3v0 bias:ss_cold_3v6 bias:ff_hot_bcs bias:ff_hot_wcs \
    startup:ss_cold_3v0 startup:ss_cold_3v6 startup:ff_hot_bcs startup:ff_hot_wcs

crossings: build
	@mkdir -p build/crossings; status=0; \
	for run in $(CROSSING_RUNS); do \
	    bench=$${run%%:*}; corner=$${run#*:}; \
	    echo "== signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner"; \
	    signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner | tee build/crossings/$$bench.$$corner.log; \
	    [ $${PIPESTATUS[0]} = 0 ] || status=1; \
	done; exit $$status

# CONVERSION CONSTANTS FROM TYPICAL RUNS
fit: build
	signoff sim fit/makotherm_fit.toml conv_fit --corner tt
	tclsh scripts/fit.tcl scripts/conversion_constants.txt \
	    "signoff sim conv_fit, corner tt, transistors with the PTAT core extracted, mu corrected for the charge left on C, at -40, 0, 27, 85 and 125 C" \
	    $$(find build/signoff/makotherm_fit.sim.conv_fit -name conversion.txt | sort)

# CHEAPER SIMULATOR SETTINGS
# Every transient that may take a cheaper setting, at it and at the header's own, at every corner.
# tolerance/settings.txt then holds the setting that each run of CI starts from. A cell change
# reruns it, as it reruns make fit.
TOLERANCE_OUT := build/signoff/makotherm_tolerance.sim.tolerance
TOLERANCE_SUPPLY_OUT := build/signoff/makotherm_tolerance.sim.tolerance_supply

tolerance: build
	signoff sim tolerance/makotherm_tolerance.toml tolerance --corner tt,ss_cold,ff_hot -j 3
	signoff sim tolerance/makotherm_tolerance.toml tolerance_supply --corner tt
	tclsh scripts/tolerance.tcl tolerance/settings.txt build/tolerance/tolerance.md \
	    "signoff sim tolerance at tt, ss_cold and ff_hot and tolerance_supply at tt on $$(git describe --always --dirty)" \
	    $$(find $(TOLERANCE_OUT) $(TOLERANCE_SUPPLY_OUT) -name tolerance_rows.txt | sort)

# YARDSTICK OF THE CPU BUDGET
# conv_fast at tt on a fresh clone of the commit that the budget is scaled to, run alone on the
# idle machine just before the CI run that it judges. CI stays within 8 times its CPU time.
YARDSTICK_COMMIT := cb7f841
YARDSTICK := build/yardstick

yardstick:
	rm -rf $(YARDSTICK)
	git clone -q . $(YARDSTICK)/tree
	cd $(YARDSTICK)/tree && git checkout -q $(YARDSTICK_COMMIT) && $(MAKE) --no-print-directory rtl layout > ../build.log 2>&1
	{ echo "cores $$(nproc)"; echo "load before $$(cut -d' ' -f1-3 /proc/loadavg)"; } > $(YARDSTICK)/yardstick.txt
	cd $(YARDSTICK)/tree && TIMEFORMAT="wall %R s, user %U s, system %S s" && \
	    { time signoff sim signoff/makotherm.toml conv_fast --corner tt > ../conv_fast.log 2>&1 ; } 2>> ../yardstick.txt
	echo "load after $$(cut -d' ' -f1-3 /proc/loadavg)" >> $(YARDSTICK)/yardstick.txt
	@cat $(YARDSTICK)/yardstick.txt
	@grep -q "err_hot_c" $(YARDSTICK)/conv_fast.log || { echo "make yardstick: conv_fast printed no figures"; exit 1; }

# PRECISE-MODE ERROR BY SOURCE
# model_precise at tt with mismatch in one group of devices at a time. BUDGET_CORES caps the
# samples that run side by side (one ngspice each), to leave the other cores free.
BUDGET_GROUPS := junctions resistors copies otas core comparator rest
BUDGET_SAMPLES ?= 10
BUDGET_CORES ?= 3

budget: build
	@status=0; for group in $(BUDGET_GROUPS); do \
	    echo "== signoff sim budget/makotherm_budget.toml model_budget_$$group"; \
	    signoff sim budget/makotherm_budget.toml model_budget_$$group --corner tt \
	        --samples $(BUDGET_SAMPLES) -j $(BUDGET_CORES) || status=1; \
	done; [ $$status = 0 ] || exit 1
	tclsh scripts/budget.tcl build/signoff $(BUDGET_SAMPLES) build/budget/budget.md

# LOGIC BENCH AROUND THE MODEL
logic-tb:
	tclsh benches/logic_tb/logic_tb.tcl

# DATASHEET
# Device area of the blocks outside the drawn core, and the plots from one signoff run's logs.
# matplotlib goes into a virtual environment under build/, since no image of this machine has it.
SPEC ?= build/signoff/makotherm/spec
PLOT_ENV := build/plotenv

area:
	tclsh scripts/area_estimate.tcl cells/mt_afe.spice $(filter-out cells/mt_afe.spice,$(wildcard cells/*.spice))

$(PLOT_ENV)/bin/python:
	python3 -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/pip install --quiet matplotlib

datasheet-plots: $(PLOT_ENV)/bin/python layout-png
	$(PLOT_ENV)/bin/python scripts/datasheet_plots.py $(SPEC) doc

# CHECKS
signoff: build
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

unit: rtl
	tclsh tests/run.tcl

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: build
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory unit || status=1; \
	exit $$status

clean:
	rm -rf build
