SHELL := /bin/bash
XSCHEM := xschem --rcfile xschemrc -n -s -q -x
NETLIST := build/netlist
LEAVES := lp_rectifier hp_rectifier detector comparator driver path_switch
CELLS := lp_rectifier hp_rectifier detector path_core
CONFIG := signoff/aldharvest.toml

.PHONY: all netlists test unit signoff sweep bench clean

all: netlists

netlists: $(CELLS:%=$(NETLIST)/%.spice)

# LEAF NETLISTS
# xschem exits 1 with no netlist when HOME has no .xschem folder
$(NETLIST)/leaf/%.spice: xschem/%.sch xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

$(NETLIST)/%.spice: $(NETLIST)/leaf/%.spice
	cp $< $@

# path_core is hand-written SPICE over three leaves
$(NETLIST)/path_core.spice: $(NETLIST)/leaf/comparator.spice $(NETLIST)/leaf/driver.spice $(NETLIST)/leaf/path_switch.spice spice/path_core.spice
	cat $^ > $@

# TESTS
unit:
	tclsh tests/all.tcl

signoff: netlists
	signoff run $(CONFIG)

test: unit signoff

# DESIGN RUNS
BENCH ?= pce_m8
CORNER ?= tt

sweep: netlists
	signoff sim $(CONFIG) pce_sweep --corner tt

bench: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

.SECONDARY:
