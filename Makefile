# vista-strobe build
CELLS := bias dtc pfd cp lf vco div23 obuf
NETLIST_DIR := build/netlist
XSCHEM_HOME := build/xschem-home

.PHONY: all deps netlists rtl flow test loop wireload crossings budget hold-check kvco-count clean
all: netlists rtl

# Packages the build and benches use
deps:
	bash tools/setup.sh

# The main job: the closed loop at the typical corner
loop: deps all
	signoff sim signoff/vista_strobe.toml loop --corner tt

test: deps all
	python3 -m pytest -q tests

netlists: $(CELLS:%=$(NETLIST_DIR)/%.spice)

# xschem wants a writable home folder with .xschem in it
$(NETLIST_DIR)/%.spice: cells/%.sch cells/xschemrc tools/wire_load.py $(wildcard cells/sym/*.sym)
	@mkdir -p $(NETLIST_DIR)/raw $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile cells/xschemrc \
	    -o $(NETLIST_DIR)/raw $< > $(NETLIST_DIR)/raw/$*.xschem.log 2>&1
	python3 tools/wire_load.py $(NETLIST_DIR)/raw/$*.spice $< $@

# Logic: Verilator lint of every module, then Yosys synthesis that fails on any latch.
# loop_logic keeps its own build because the loop bench uses it alone.
LOOP_RTL := rtl/mash11.sv rtl/dtc_lms.sv rtl/pump_trim.sv rtl/loop_logic.sv
CONTROL_RTL := rtl/reset_sync.sv rtl/synchroniser.sv rtl/bus_sync.sv rtl/div_counter.sv \
	rtl/divider.sv rtl/count_window.sv rtl/band_search.sv rtl/kvco_cal.sv rtl/lock_detect.sv \
	rtl/lock_monitor.sv rtl/k_estimate.sv rtl/sequencer.sv rtl/regs.sv
RTL := $(LOOP_RTL) $(CONTROL_RTL) rtl/vista_logic.sv
MODULES := $(basename $(notdir $(RTL)))
RTL_DIR := build/rtl

rtl: $(RTL_DIR)/loop_logic.json $(RTL_DIR)/vista_logic.json

$(RTL_DIR)/lint.ok: $(RTL)
	@mkdir -p $(RTL_DIR)
	for module in $(MODULES); do \
	    verilator --lint-only -Wall --top-module $$module $(RTL) || exit 1; \
	done
	touch $@

$(RTL_DIR)/loop_logic.json: SOURCES := $(LOOP_RTL)
$(RTL_DIR)/vista_logic.json: SOURCES := $(RTL)

$(RTL_DIR)/%.json: $(RTL_DIR)/lint.ok
	yosys -q -l $(RTL_DIR)/$*.yosys.log -p "read_slang --top $* $(SOURCES); synth -top $*; \
	    select -assert-none t:*latch* t:*LATCH*; stat; write_json $@"

# The logic through the kit's stock OpenROAD flow, with sign-off timing at slow and fast
flow: rtl
	bash flow/flow.sh build/flow

# The logic bench on a copy whose loss-of-lock monitor never holds trim and LMS: the bench must
# fail, and the checks that failed are listed. The copy takes the tracked files as they stand.
HOLD_CHECK_DIR := $(abspath build/hold-check)
hold-check:
	rm -rf $(HOLD_CHECK_DIR)
	mkdir -p $(HOLD_CHECK_DIR)/tree
	git ls-files -z | xargs -0 cp --parents -t $(HOLD_CHECK_DIR)/tree
	cd $(HOLD_CHECK_DIR)/tree && patch -p1 < tests/cases/hold_tied_low.patch
	cd $(HOLD_CHECK_DIR)/tree && SIGNOFF_DIR=$(HOLD_CHECK_DIR)/run python3 -m benches.logic \
	    > $(HOLD_CHECK_DIR)/result.txt 2> $(HOLD_CHECK_DIR)/checks.log
	grep FAIL $(HOLD_CHECK_DIR)/checks.log
	! grep -qx "failures = 0" $(HOLD_CHECK_DIR)/result.txt

# The CI budget table from the accounting lines of the last .ci/run (doc/datasheet.rst)
RUN_NAME ?= the clean-clone run of .ci/run named in doc/datasheet.rst
budget:
	python3 -m tools.budget build/signoff/vista_strobe --times build/ci_times.txt \
	    --wall "$$(cat build/ci_wall.txt)" --run-name "$(RUN_NAME)" > doc/tables/budget.rst.new
	mv doc/tables/budget.rst.new doc/tables/budget.rst

# The Kvco count's two windows on transistors for N = 19.2, at icp 8 and at the icp that the
# 3.2 GHz calibration leaves, outside CI (doc/loop_logic.rst)
KVCO_CORNERS ?= ss
kvco-count: deps all
	signoff sim signoff/vista_strobe.toml kvco --corner $(KVCO_CORNERS) --out build/signoff/kvco

# Every bench that carries a row, at 0.15 fF and at 0.3 fF of wire load a local net.
# A bench that fails leaves its figures out of the table, which shows them as missing.
LOAD_BENCHES := vco dtc div pump model lms
wireload: deps all
	-signoff sim signoff/vista_strobe.toml $(LOAD_BENCHES) --corner tt,ss,ff --out build/signoff/wireload-base
	-signoff sim signoff/vista_strobe.toml $(LOAD_BENCHES) --corner tt,ss,ff --at cwire=0.3e-15 \
	    --out build/signoff/wireload-double
	python3 -m tools.margins load build/signoff/wireload-base build/signoff/wireload-double \
	    > doc/tables/wireload.rst

# Each block's shortest bench at the crossings of the ranges, outside CI
CROSSING_BENCHES := vco dtc div pfd cp
crossings: deps all
	-signoff sim signoff/vista_strobe.toml $(CROSSING_BENCHES) --corner ss --at temp=-40 \
	    --out build/signoff/crossing-slow-cold
	-signoff sim signoff/vista_strobe.toml $(CROSSING_BENCHES) --corner ff --at vdd=0.665 --at temp=125 \
	    --out build/signoff/crossing-fast-hot
	-signoff sim signoff/vista_strobe.toml $(CROSSING_BENCHES) --corner ff --at rscale=1.2 --at cscale=1.2 \
	    --out build/signoff/crossing-fast-passives-high
	-signoff sim signoff/vista_strobe.toml $(CROSSING_BENCHES) --corner ss --at rscale=0.8 --at cscale=0.8 \
	    --out build/signoff/crossing-slow-passives-low
	python3 -m tools.margins crossings build/signoff/crossing-slow-cold build/signoff/crossing-fast-hot \
	    build/signoff/crossing-fast-passives-high build/signoff/crossing-slow-passives-low \
	    > doc/tables/crossings.rst

clean:
	rm -rf build
