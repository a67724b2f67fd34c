# make -C gmid tables regenerates every committed table, one ngspice run per
# corner or mismatch seed, each in a run folder of its own, on all cores.
MAKEFLAGS += -j$(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

TABLES ?= tables
RUNS ?= ../build/gmid
CORNERS := $(shell tclsh build.tcl corners)
SEEDS := $(shell seq 1 40)
SOURCES := build.tcl ../sizer/gmid.tcl ../sizer/ngspice.tcl ../signoff/dvcc_biquad.limits.toml

.PHONY: tables
tables: $(CORNERS:%=$(RUNS)/%/done) $(TABLES)/mismatch.csv

$(RUNS)/%/done: sweep.sp $(SOURCES)
	tclsh build.tcl corner $* $(TABLES) $(RUNS)/$*
	touch $@

$(RUNS)/sample/%/done: mismatch.sp $(SOURCES)
	tclsh build.tcl sample $* $(RUNS)/sample/$*
	touch $@

# The mismatch levels are read from the tt tables.
$(TABLES)/mismatch.csv: $(SEEDS:%=$(RUNS)/sample/%/done) $(RUNS)/tt/done
	tclsh build.tcl mismatch $(RUNS)/sample $(TABLES)
