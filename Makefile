# densetap-sizer build

VENV = build/venv
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
XSCHEM ?= xschem
export PDK_ROOT
export PDK = ihp-sg13g2
export KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BUILD = build
DESIGN = design/tap.yaml

.PHONY: all venv tables schematic netlist gds corners klvs latchup signoff schematic-delay symmetry gain gain-tt plot figures study test check clean

all: netlist gds

# python environment of the project
venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

# gm/ID and mismatch tables, swept again only when the kit's model files change
TABLE_JOBS ?= $(shell nproc)
tables: venv
	$(VENV)/bin/python -m densetap.tables build --out $(BUILD)/tables --jobs $(TABLE_JOBS)
	$(VENV)/bin/python -m densetap.mismatch build --jobs $(TABLE_JOBS)
	$(VENV)/bin/python -m densetap.passive build --jobs $(TABLE_JOBS)

# schematics from the design point
schematic: xschem/tap.sch xschem/whole/tap.sch

xschem/tap.sch xschem/tap.sym xschem/whole/tap.sch xschem/whole/tap.sym: $(DESIGN) densetap/design.py densetap/schematic.py
	$(PYTHON) -m densetap.schematic --out xschem

# netlists from the schematic, for simulation and for the kit's LVS deck
netlist: $(BUILD)/netlist/tap.spice $(BUILD)/netlist/tap.cdl $(BUILD)/netlist/whole/tap.spice $(BUILD)/netlist/whole/tap.nodeset \
  $(BUILD)/netlist/tap_gain.spice $(BUILD)/netlist/delay.nodeset $(BUILD)/netlist/supply.nodeset

$(BUILD)/netlist/tap.spice: LVS_NETLIST = 0
$(BUILD)/netlist/tap.cdl: LVS_NETLIST = 1
$(BUILD)/netlist/tap.spice $(BUILD)/netlist/tap.cdl: xschem/tap.sch xschem/tap.sym
	mkdir -p $(BUILD)/netlist $(BUILD)/xschem-home/.xschem
	cd xschem && HOME=$(abspath $(BUILD)/xschem-home) $(XSCHEM) -n -s -q -x \
	  --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set lvs_netlist $(LVS_NETLIST); set undo_type memory' \
	  -o $(abspath $(BUILD)/netlist) -N $(notdir $@) tap.sch
	grep -q '^\.subckt tap ' $@

# the whole tap, gain stage included, simulated from its schematic until its layout is drawn
$(BUILD)/netlist/whole/tap.spice: xschem/whole/tap.sch xschem/whole/tap.sym
	mkdir -p $(BUILD)/netlist/whole $(BUILD)/xschem-home/.xschem
	cd xschem/whole && HOME=$(abspath $(BUILD)/xschem-home) $(XSCHEM) -n -s -q -x \
	  --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set lvs_netlist 0; set undo_type memory' \
	  -o $(abspath $(BUILD)/netlist/whole) -N tap.spice tap.sch
	grep -q '^\.subckt tap in_p in_n nx_p nx_n out_p out_n ' $@

# The whole tap's operating point at tt as the first guess of its benches, which solve one operating point per
# code and take several times longer from scratch.
$(BUILD)/netlist/whole/tap.nodeset: $(BUILD)/netlist/whole/tap.spice | venv
	PATH=$(abspath $(VENV))/bin:$$PATH python3 -m densetap.nodeset $< $@

# The gain stage alone, which the delay and supply benches put on every follower output of the delay cell. The
# whole tap's operating point is the first guess of both parts in those benches, because from scratch each of
# their operating points falls back on gmin stepping and takes ten times longer.
$(BUILD)/netlist/tap_gain.spice: $(DESIGN) densetap/design.py densetap/gain_netlist.py $(BUILD)/netlist/whole/tap.nodeset
	$(PYTHON) -m densetap.gain_netlist netlist --design $(DESIGN) --nodeset $(BUILD)/netlist/whole/tap.nodeset --out $@

$(BUILD)/netlist/delay.nodeset $(BUILD)/netlist/supply.nodeset: $(BUILD)/netlist/%.nodeset: benches/%.sp $(DESIGN) densetap/design.py densetap/gain_netlist.py $(BUILD)/netlist/whole/tap.nodeset
	$(PYTHON) -m densetap.gain_netlist nodesets --design $(DESIGN) --nodeset $(BUILD)/netlist/whole/tap.nodeset --bench $< --out $@

# layout from the design point
gds: $(BUILD)/gds/tap.gds

$(BUILD)/gds/tap.gds: $(DESIGN) densetap/design.py $(wildcard layout/*.py)
	mkdir -p $(BUILD)/gds
	$(KLAYOUT) -zz -rd out=$(abspath $@) -r layout/tap_layout.py
	test -s $@

# the main job: build everything and sign it off
signoff: venv netlist gds
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/tap.toml

# The delay bench on the schematic netlist, for the study. It misses group_delay_min at the fast
# corners because the schematic holds no wiring, so only a missing values table fails here.
schematic-delay: venv netlist gds
	-PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/tap.toml delay --schematic
	test -s $(BUILD)/signoff/tap.sim.delay/spec/values.csv

# operating point and follower headroom at every corner
corners:
	$(PYTHON) -m densetap.corners

# the kit's KLayout LVS deck, beside signoff's own LVS
klvs: netlist gds
	$(PYTHON) -m densetap.klvs --netlist $(BUILD)/netlist/tap.cdl

# distance of each part of N+ Activ outside NWell to a substrate tie, against the kit's LU.b
latchup: venv gds
	$(VENV)/bin/python -m densetap.latchup $(BUILD)/gds/tap.gds

# capacitive symmetry of the extracted netlist of the last sign-off
symmetry:
	$(PYTHON) -m densetap.symmetry $(BUILD)/signoff/tap/netlists/tap.spice

# The whole tap's benches on its schematic, until the gain stage's layout is drawn. The codes bench
# runs at tt only and the ripple bench without its samples, because each code needs a fresh operating
# point and one codes run takes two to three minutes; GAIN_CORNERS=all and GAIN_SAMPLES widen them.
# Each step fails while one of its rows is missed on the schematic.
GAIN_CORNERS ?= tt
GAIN_SAMPLES ?= 0
gain: venv netlist gds
	export PATH=$(abspath $(VENV))/bin:$$PATH; status=0; \
	signoff sim signoff/tap_whole.toml delay power bias --schematic --samples 0 --out $(BUILD)/signoff/whole.delay || status=1; \
	signoff sim signoff/tap_whole.toml codes --schematic --samples 0 $(if $(filter all,$(GAIN_CORNERS)),,--corner $(GAIN_CORNERS)) --out $(BUILD)/signoff/whole.codes || status=1; \
	signoff sim signoff/tap_whole.toml ripple --schematic --samples $(GAIN_SAMPLES) --out $(BUILD)/signoff/whole.ripple || status=1; \
	exit $$status

# The gain stage's rows at tt, which CI runs: codes, ripple and bias on the whole tap's schematic, with the
# rows' own Monte Carlo samples, because signoff sim judges a sampled row only then. signoff sim exits 1 on
# any missed row, so its own verdicts are read instead: a row it missed fails here unless signoff/pending
# holds it open, it is a stretch row without a goal or it lies outside its own corners, and a row it could not
# measure or a failed ngspice run always fails.
gain-tt: venv netlist gds
	mkdir -p $(BUILD)/signoff
	-PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/tap_whole.toml codes ripple bias --schematic --corner tt \
	  --out $(BUILD)/signoff/whole.tt > $(BUILD)/signoff/whole.tt.txt 2>&1
	cat $(BUILD)/signoff/whole.tt.txt
	$(VENV)/bin/python -m densetap.open_rows $(BUILD)/signoff/whole.tt.txt signoff/pending --config signoff/tap_whole.toml

# group delay of the last sign-off at every corner, for the documents
plot: venv
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) -m densetap.plot --run $(BUILD)/signoff/tap --out doc/group_delay.png

# the delay model beside the schematic and extracted benches of the last runs
study: venv tables gds
	$(VENV)/bin/python -m densetap.cli study --require

# device, mismatch and model pictures of doc/
FIGURES_OUT ?= doc
figures: venv tables gds
	$(VENV)/bin/python -m densetap.figures --out $(FIGURES_OUT)

# the tests
check: venv tables gds
	PATH=$(abspath $(VENV))/bin:$$PATH $(VENV)/bin/python -m pytest -v

test: check

clean:
	rm -rf $(BUILD)
