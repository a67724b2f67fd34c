export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

UNIT_CELLS := $(foreach device,nfet pfet,$(foreach length,l0p5 l1p0 l2p0,unit_$(device)_$(length)))
SIZED_CELLS := res_unit res_trim_r2 res_trim_rref cap_unit cap_compensation cap_cn1
GUARD_CELLS := $(foreach kind,psub nwell,guard_$(kind) guard_$(kind)_corner guard_$(kind)_pair guard_$(kind)_ring)
TILED_CELLS := biquad_passives bias_reference
LAYOUTS := $(foreach cell,$(UNIT_CELLS) $(SIZED_CELLS) $(GUARD_CELLS) $(TILED_CELLS),build/layout/$(cell).gds)
PAINTER := layout/build_unit.tcl layout/paint_unit.tcl layout/unit_cells.tcl layout/magic_paint.tcl
PASSIVE_PAINTER := layout/build_passive.tcl layout/paint_unit.tcl layout/paint_passive.tcl layout/passive_cells.tcl layout/magic_paint.tcl
TILER := layout/build_tiled.tcl layout/tiler.tcl layout/placement.tcl layout/spice.tcl layout/paint_unit.tcl layout/paint_passive.tcl layout/passive_cells.tcl layout/magic_paint.tcl

SIZER := $(wildcard sizer/*.tcl) $(wildcard gmid/tables/*.csv) signoff/dvcc_biquad.limits.toml

.PHONY: all layout guard netlist signoff test sweep tables clean

all: signoff

layout: $(LAYOUTS)

netlist: build/product/design.tcl

# The product point. Exit status 2 names unmet rows, which stay on the
# pending list, so only a refusal or a crash stops the build.
build/product/design.tcl: $(SIZER)
	tclsh sizer/size.tcl -fo 318.3e3 -q 1 -type e -out build/product; status=$$?; [ $$status -eq 0 ] || [ $$status -eq 2 ]

# unit_nfet_l0p5 is built as nfet at 0.5 um
build/layout/unit_%.gds: $(PAINTER)
	tclsh layout/build_unit.tcl $(word 1,$(subst _l, ,$*)) $(subst p,.,$(word 2,$(subst _l, ,$*))) build/layout

# The resistors and capacitors take their sizes from the tile counts, and
# each writes its schematic beside its GDS.
$(SIZED_CELLS:%=build/layout/%.gds): build/layout/%.gds: $(PASSIVE_PAINTER) build/product/tiles.tcl
	tclsh layout/build_passive.tcl $* build/layout build/product/tiles.tcl

build/product/tiles.tcl $(TILED_CELLS:%=build/product/%.spice): build/product/design.tcl

# The tiler lays a cell out from the tile counts and its subcircuit, so a
# change of either, or of the tiler, redraws it.
$(TILED_CELLS:%=build/layout/%.gds): build/layout/%.gds: $(TILER) build/product/tiles.tcl build/product/%.spice
	tclsh layout/build_tiled.tcl $* build/layout build/product/tiles.tcl build/product/$*.spice

$(GUARD_CELLS:%=build/layout/%.gds): build/layout/%.gds: $(PASSIVE_PAINTER)
	tclsh layout/build_passive.tcl $* build/layout

# Every tiled cell must hold each of its arrays inside a closed guard ring.
guard: $(TILED_CELLS:%=build/layout/%.gds)
	for cell in $(TILED_CELLS); do tclsh layout/guard_check.tcl build/layout/$$cell.gds $$cell || exit 1; done

# The pending list goes first, so that the verdict stays the last line.
signoff: layout guard netlist
	@echo "Open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending; echo
	signoff run signoff/dvcc_biquad.toml

test:
	tclsh tests/all.tcl

# Every request of sizer/sweep.tcl, four at a time, into build/sweep. The
# report goes to doc/sweep.md only when no request failed.
sweep:
	tclsh sizer/sweep.tcl

# Regenerates the committed gm/ID tables under gmid/tables.
tables:
	$(MAKE) -C gmid tables

clean:
	rm -rf build
