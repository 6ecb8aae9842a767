SHELL := /bin/bash
XSCHEM := xschem --rcfile xschemrc -n -s -q -x
NETLIST := build/netlist
LEAVES := lp_rectifier hp_rectifier detector comparator driver path_switch trim_bias
CELLS := lp_rectifier hp_rectifier detector path_core trim_bias
CONFIG := signoff/aldharvest.toml

.PHONY: all netlists layout osdi picture test unit signoff sweep bench crossings power-ramp \
	model-sweep model-trim pce-table plots clean

all: netlists osdi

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

# VERILOG-A MODELS
osdi: $(patsubst model/%.va,build/osdi/%.osdi,$(wildcard model/*.va))

build/osdi/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# The picture in doc/ is generated here and committed
PYTHON_EXE ?= python3
picture: $(GDS)
	$(PYTHON_EXE) layout/picture.py

# TESTS
unit: osdi
	tclsh tests/all.tcl

# Both configurations run even when the first fails
signoff: netlists layout osdi
	@status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/path_core.toml || status=1; \
	exit $$status

test: unit signoff

# DESIGN RUNS
BENCH ?= pce_m8
CORNER ?= tt

sweep: netlists osdi
	signoff sim $(CONFIG) pce_sweep --corner tt

bench: netlists osdi
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# RECORDED RUNS
# Outside CI. Logs and tables stay under build/records, and every run goes to the end
# before a failure is reported.
RECORDS := build/records
CROSSINGS := records/crossings.toml
JOBS ?= 2
CROSSING_BENCHES := rect_fit hp_reverse detector_trip detector_fall path_core_delay core_levels comparator_supply trim_bias_start

# ff_hot_low runs a second time with VOUT held at the lower trip that detector_trip
# measured there at 1.0 V
crossings: netlists layout
	@rm -rf $(RECORDS)/crossings && mkdir -p $(RECORDS)/crossings
	@set -o pipefail; status=0; \
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) -j $(JOBS) --out $(RECORDS)/crossings/vdd_1v0 2>&1 \
	  | tee $(RECORDS)/crossings/vdd_1v0.log || status=1; \
	trip=$$(awk -F, '$$1 == "detector_trip_down" && $$2 == "ff_hot_low" {print $$3}' \
	  $(RECORDS)/crossings/vdd_1v0/spec/values.csv); \
	if [ -z "$$trip" ]; then echo "crossings: no lower trip at ff_hot_low"; exit 1; fi; \
	echo "crossings: ff_hot_low with VOUT at the lower trip, $$trip V"; \
	signoff sim $(CROSSINGS) path_core_delay --corner ff_hot_low --at vdd=$$trip -j $(JOBS) \
	  --out $(RECORDS)/crossings/vdd_trip 2>&1 | tee $(RECORDS)/crossings/vdd_trip.log || status=1; \
	git describe --always --dirty > $(RECORDS)/crossings/commit; \
	exit $$status

# The three corners run together, one core each
power-ramp: netlists layout
	@rm -rf $(RECORDS)/power_ramp && mkdir -p $(RECORDS)/power_ramp
	@set -o pipefail; \
	git describe --always --dirty > $(RECORDS)/power_ramp/commit; \
	signoff sim records/power_ramp.toml power_ramp -j 3 --out $(RECORDS)/power_ramp/run 2>&1 \
	  | tee $(RECORDS)/power_ramp/run.log

# MODEL RECORDS
# Each run writes its small table into doc/tables, which is committed with the
# commit id taken as the run starts in its header; the logs stay under build/records.
MODEL_RECORDS := records/model.toml
COMMIT = $(shell git describe --always --dirty)

# One recorded run of a bench of records/model.toml at every corner, and its table
define model_record
	@rm -rf $(RECORDS)/$(1) && mkdir -p $(RECORDS)/$(1) doc/tables
	@git describe --always --dirty > $(RECORDS)/$(1)/commit
	@set -o pipefail; status=0; \
	signoff sim $(MODEL_RECORDS) $(1) -j 3 --out $(RECORDS)/$(1)/run 2>&1 \
	  | tee $(RECORDS)/$(1)/run.log || status=1; \
	tclsh tcl/records.tcl $(2) $(RECORDS)/$(1)/run $$(cat $(RECORDS)/$(1)/commit) > $(RECORDS)/$(1)/table.csv \
	  && cp $(RECORDS)/$(1)/table.csv doc/tables/$(1).csv || status=1; \
	exit $$status
endef

model-sweep: netlists layout osdi
	$(call model_record,model_sweep,sweep)

model-trim: netlists layout osdi
	$(call model_record,model_trim,trim)

# Transistor PCE from a signoff run folder, by default the last make signoff
RUN ?= build/signoff/aldharvest
RUN_COMMIT ?= $(COMMIT)
pce-table:
	@mkdir -p doc/tables
	tclsh tcl/records.tcl pce $(RUN) $(RUN_COMMIT) > build/pce_transistor.csv
	cp build/pce_transistor.csv doc/tables/pce_transistor.csv

# PLOTS
# The datasheet's plots: the tables in doc/tables, and waveforms simulated here at tt.
# matplotlib comes from PyPI into a virtual environment under build.
PLOT_PYTHON := build/plotenv/bin/python
$(PLOT_PYTHON):
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install --quiet matplotlib==3.11.2

plots: netlists layout osdi $(PLOT_PYTHON)
	@rm -rf $(RECORDS)/plots && mkdir -p $(RECORDS)/plots
	signoff sim $(MODEL_RECORDS) cold_start_wave reverse_step --corner tt -j 2 \
	  --out $(RECORDS)/plots/run > $(RECORDS)/plots/run.log 2>&1 || { tail -20 $(RECORDS)/plots/run.log; exit 1; }
	$(PLOT_PYTHON) doc/plots.py $(RECORDS)/plots/run
	$(PYTHON_EXE) layout/picture.py

clean:
	rm -rf build

.SECONDARY:
