# vista-strobe build
CELLS := bias dtc pfd cp lf vco div23 obuf
NETLIST_DIR := build/netlist
XSCHEM_HOME := build/xschem-home

.PHONY: all deps netlists rtl test loop clean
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

# Loop logic: Verilator lint, then Yosys synthesis that fails on any latch
RTL := rtl/mash11.sv rtl/dtc_lms.sv rtl/pump_trim.sv rtl/loop_logic.sv
RTL_DIR := build/rtl

rtl: $(RTL_DIR)/loop_logic.json

$(RTL_DIR)/loop_logic.json: $(RTL)
	@mkdir -p $(RTL_DIR)
	verilator --lint-only -Wall --top-module loop_logic $(RTL)
	yosys -q -l $(RTL_DIR)/yosys.log -p "read_slang $(RTL); synth -top loop_logic; \
	    select -assert-none t:*latch* t:*LATCH*; stat; write_json $@"

clean:
	rm -rf build
