# assaysense read column build

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

CELLS := bitcell precharge write_driver sense_amp sr_latch
SCHEMATICS := $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)
SIM_NETLISTS := $(CELLS:%=build/xschem/%.spice)
LVS_NETLISTS := $(CELLS:%=build/xschem/lvs/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist column test pytest signoff pending clean

all: netlist column

# Netlist leaf cells
netlist: $(SIM_NETLISTS) $(LVS_NETLISTS)

build/xschem/%.spice: xschem/%.sch $(SCHEMATICS)
	scripts/xschem_netlist.sh $< $@

build/xschem/lvs/%.spice: xschem/%.sch $(SCHEMATICS)
	scripts/xschem_netlist.sh $< $@ lvs

# Type out the column
column: netlist/column.spice

netlist/column.spice: scripts/gen_column.py
	$(PYTHON) scripts/gen_column.py > $@.tmp && mv $@.tmp $@

test: all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
