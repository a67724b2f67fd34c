export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

UNIT_CELLS := $(foreach device,nfet pfet,$(foreach length,l0p5 l1p0 l2p0,unit_$(device)_$(length)))
LAYOUTS := $(UNIT_CELLS:%=build/layout/%.gds)
PAINTER := layout/build_unit.tcl layout/paint_unit.tcl layout/unit_cells.tcl

.PHONY: all layout signoff test tables clean

all: signoff

layout: $(LAYOUTS)

# unit_nfet_l0p5 is built as nfet at 0.5 um
build/layout/unit_%.gds: $(PAINTER)
	tclsh layout/build_unit.tcl $(word 1,$(subst _l, ,$*)) $(subst p,.,$(word 2,$(subst _l, ,$*))) build/layout

# The pending list goes first, so that the verdict stays the last line.
signoff: layout
	@echo "Open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending; echo
	signoff run signoff/dvcc_biquad.toml

test:
	tclsh tests/all.tcl

# Regenerates the committed gm/ID tables under gmid/tables.
tables:
	$(MAKE) -C gmid tables

clean:
	rm -rf build
