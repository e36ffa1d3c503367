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

clean:
	rm -rf build
