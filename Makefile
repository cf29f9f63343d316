# densetap-sizer build

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
XSCHEM ?= xschem
export PDK_ROOT
export PDK = ihp-sg13g2
export KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BUILD = build
DESIGN = design/tap.yaml

.PHONY: all schematic netlist gds signoff study test clean

all: netlist gds

# schematics from the design point
schematic: xschem/tap.sch

xschem/tap.sch xschem/tap.sym: $(DESIGN) densetap/design.py densetap/schematic.py
	$(PYTHON) -m densetap.schematic --out xschem

# netlist from the schematic
netlist: $(BUILD)/netlist/tap.spice

$(BUILD)/netlist/tap.spice: xschem/tap.sch xschem/tap.sym
	mkdir -p $(BUILD)/netlist $(BUILD)/xschem-home/.xschem
	cd xschem && HOME=$(abspath $(BUILD)/xschem-home) $(XSCHEM) -n -s -q -x \
	  --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
	  --tcl 'set top_subckt 1; set undo_type memory' \
	  -o $(abspath $(BUILD)/netlist) -N tap.spice tap.sch
	test -s $@

# layout from the design point
gds: $(BUILD)/gds/tap.gds

$(BUILD)/gds/tap.gds: $(DESIGN) densetap/design.py $(wildcard layout/*.py)
	mkdir -p $(BUILD)/gds
	$(KLAYOUT) -zz -rd out=$(abspath $@) -r layout/tap_layout.py
	test -s $@

signoff: netlist gds
	signoff run signoff/tap.toml

study:
	$(PYTHON) -m densetap.cli study

test:
	$(PYTHON) -m pytest -v

clean:
	rm -rf $(BUILD)
