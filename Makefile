# assaysense read column build

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

CELLS := bitcell precharge write_driver sense_core sense_amp sr_latch
SCHEMATICS := $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)
SIM_NETLISTS := $(CELLS:%=build/xschem/%.spice)
LVS_NETLISTS := $(CELLS:%=build/xschem/lvs/%.spice)
DECKS := benches/access.sp benches/energy.sp benches/checkerboard.sp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COLUMN_BENCHES := sense access energy checkerboard

.PHONY: all deps build netlist column decks results test pytest signoff pending crossings clean

all: deps build results

# Install Python packages
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

build: netlist column decks layout

# Netlist leaf cells
netlist: $(SIM_NETLISTS) $(LVS_NETLISTS)

build/xschem/%.spice: xschem/%.sch $(SCHEMATICS)
	scripts/xschem_netlist.sh $< $@

build/xschem/lvs/%.spice: xschem/%.sch $(SCHEMATICS)
	scripts/xschem_netlist.sh $< $@ lvs

# Type out the column and its decks
column: netlist/column.spice

netlist/column.spice: scripts/gen_column.py
	$(PYTHON) scripts/gen_column.py > $@.tmp && mv $@.tmp $@

decks: $(DECKS)

$(DECKS) &: scripts/gen_benches.py assaysense/stimulus.py
	$(PYTHON) scripts/gen_benches.py

# Draw the sense core and plot it
.PHONY: layout layout-png

layout: build/layout/sense_core.gds

build/layout/sense_core.gds: layout/sense_core.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null || { rm -f $@; exit 1; }
	test -f $@

layout-png: doc/sense_core_layout.png

doc/sense_core_layout.png: build/layout/sense_core.gds scripts/plot_layout.py
	$${PYTHON_EXE:-/opt/eda/bin/python} scripts/plot_layout.py --gds $< --png $@

# Run the column at tt
results: build
	@for bench in $(COLUMN_BENCHES); do \
	    signoff sim signoff/assaysense.toml $$bench --corner tt || exit 1; \
	done
	@for bench in $(COLUMN_BENCHES); do \
	    tail -n +3 build/signoff/assaysense.sim.$$bench/spec/table.md; \
	done | sed '1i | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|'

# Run each block's shortest bench at the crossings of the specification's
# ranges, outside CI
crossings: build
	signoff sim crossings/crossings.toml bitcell offset sense capture access checkerboard --out build/crossings
	@cat build/crossings/spec/table.md

test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
