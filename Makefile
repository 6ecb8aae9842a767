SHELL := /bin/bash
XSCHEM := xschem --rcfile xschemrc -n -s -q -x
NETLIST := build/netlist
LEAVES := lp_rectifier hp_rectifier detector comparator driver path_switch
CELLS := lp_rectifier hp_rectifier detector path_core
CONFIG := signoff/aldharvest.toml

.PHONY: all netlists layout picture test unit signoff sweep bench clean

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

# LAYOUT
# Magic exits 0 even when the script stops on an error, so the GDS is the proof; the
# script empties build/layout before it draws.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS := build/layout/path_core.gds

layout: $(GDS)

$(GDS): layout/path_core.tcl
	@mkdir -p build
	$(MAGIC) layout/path_core.tcl < /dev/null > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -s $@ || { tail -20 build/layout.log; echo "Magic wrote no $@"; exit 1; }

# The picture in doc/ is generated here and committed
PYTHON_EXE ?= python3
picture: $(GDS)
	$(PYTHON_EXE) layout/picture.py

# TESTS
unit:
	tclsh tests/all.tcl

# Both configurations run even when the first fails
signoff: netlists layout
	@status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/path_core.toml || status=1; \
	exit $$status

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
