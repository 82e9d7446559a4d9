# iccarry build

SLICES := icc_fa_mirror icc_add8_mirror icc_fa_dmla icc_add8_dmla icc_fa_dmlb icc_add8_dmlb
PAIRS := icc_flip2_mirror
CELLS := $(SLICES) $(PAIRS)
# Read the kit from /opt/pdk unless PDK_ROOT names another place
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD := build

# Stop early on a missing source
$(foreach cell,$(CELLS),$(if $(wildcard cells/$(cell)/$(cell).tcl),,$(error missing layout source cells/$(cell)/$(cell).tcl)))
$(foreach cell,$(CELLS),$(if $(wildcard cells/$(cell)/$(cell).cdl),,$(error missing schematic cells/$(cell)/$(cell).cdl)))

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef)

# Characterised cells and corners
CHAR_CELLS := icc_fa_mirror icc_fa_dmla icc_fa_dmlb
CORNERS := tt ss
# Run as many ngspice processes at once as the machine has cores
WORKERS ?= $(shell nproc 2>/dev/null || echo 2)
EXTRACTED := $(CHAR_CELLS:%=$(BUILD)/extracted/%.spice)
LIBERTY := $(CORNERS:%=$(BUILD)/liberty/iccarry_%.lib)

# Cells characterised again in the dynamic condition set
DYNAMIC_CELLS := icc_fa_dmla icc_fa_dmlb
DYNAMIC_LIBERTY := $(CORNERS:%=$(BUILD)/liberty/iccarry_dynamic_%.lib)
VERILOG := $(CHAR_CELLS:%=$(BUILD)/verilog/%.v)
CHAR_SOURCES := char/char.tcl char/settings.tcl char/functions.tcl char/corners.tcl char/deck.tcl \
    char/pool.tcl char/results.tcl char/measure.tcl char/liberty.tcl
VERILOG_SOURCES := char/verilog.tcl char/settings.tcl char/functions.tcl char/liberty_read.tcl
LAYOUT_SOURCES := layout/template.tcl layout/template_read.tcl layout/slice.tcl layout/array.tcl layout/build.tcl
LEF_SOURCES := layout/template.tcl layout/template_read.tcl layout/lef.tcl layout/lef_magic.tcl

# Kit cells characterised by the same method, to hold it against the kit's tables
#
# Kind models also compares each table between index points, where the
# kit's own grid is too coarse for 5%, so these libraries take the midpoints
# of the slew index and two rounds of midpoints of the load index.
KIT_CELLS := sg13g2_inv_1 sg13g2_nand3_1 sg13g2_a21oi_1 sg13g2_o21ai_1 sg13g2_xor2_1
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
KIT_EXTRACTED := $(KIT_CELLS:%=$(BUILD)/kit/extracted/%.spice)
KIT_LIBERTY := $(CORNERS:%=$(BUILD)/kit/iccarry_kit_%.lib)

# Ripple bench decks, vectors and expected outputs
BENCH_OUT := $(BUILD)/benches
ARRAY_MODELS := verilog/icc_add8_mirror.v verilog/icc_add8_dmla.v verilog/icc_add8_dmlb.v \
    verilog/icc_fa_mirror.v verilog/icc_fa_dmla.v verilog/icc_fa_dmlb.v

# Quiescent current decks and vectors
IDDQ_OUT := $(BUILD)/iddq

# Build everything by default; the sizing rules below would otherwise come first
all: views liberty verilog kit-liberty benches sizing

include sizing/Makefile.inc

.SECONDEXPANSION:

.PHONY: all views extract liberty verilog kit-extract kit-liberty kit-signoff dynamic-signoff benches update-views update-benches unit template-check drive-check signoff bench-check test clean check-pdk print-cells

views: $(GDS) $(LEF)

extract: $(EXTRACTED)

liberty: $(LIBERTY) $(DYNAMIC_LIBERTY)

verilog: $(VERILOG)

check-pdk:
	@test -f "$(MAGICRC)" || { echo "make: no ihp-sg13g2 kit under $(PDK_ROOT) (no $(MAGICRC)); set PDK_ROOT"; exit 1; }

# Rebuild each array when its slice changes
$(BUILD)/gds/icc_add8_mirror.gds $(BUILD)/gds/icc_flip2_mirror.gds: cells/icc_fa_mirror/icc_fa_mirror.tcl
$(BUILD)/gds/icc_add8_dmla.gds: cells/icc_fa_dmla/icc_fa_dmla.tcl
$(BUILD)/gds/icc_add8_dmlb.gds: cells/icc_fa_dmlb/icc_fa_dmlb.tcl

# Draw each cell
$(BUILD)/gds/%.gds: cells/$$*/$$*.tcl $(LAYOUT_SOURCES) | check-pdk
	@mkdir -p $(@D) $(BUILD)/magic
	@echo "layout: $*"
	@cd $(BUILD)/magic && ICC_CELL=$* ICC_OUT=$(abspath $@) $(MAGIC) $(abspath layout/build.tcl) > $*.build.log 2>&1 \
	    || { tail -n 20 $*.build.log; exit 1; }
	@grep -h "^build:" $(BUILD)/magic/$*.build.log
	@test -s $@ || { echo "layout: $* wrote no GDS"; exit 1; }

# Abstract each cell
$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cells/$$*/$$*.cdl $(LEF_SOURCES) | check-pdk
	@mkdir -p $(@D) $(BUILD)/magic
	@echo "lef: $*"
	@cd $(BUILD)/magic && ICC_CELL=$* ICC_GDS=$(abspath $<) ICC_LEF=$(abspath $@) $(MAGIC) $(abspath layout/lef_magic.tcl) > $*.lef.log 2>&1 \
	    || { tail -n 20 $*.lef.log; exit 1; }
	@grep -h "^lef:" $(BUILD)/magic/$*.lef.log
	@test -s $@ || { echo "lef: $* wrote no LEF"; exit 1; }

# Extract each characterised cell
$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds cells/$$*/$$*.cdl
	@echo "extract: $*"
	@signoff extract signoff/iccarry.toml $*

# Characterise every cell at one corner
$(LIBERTY): $(BUILD)/liberty/iccarry_%.lib: $(EXTRACTED) $(CHAR_CELLS:%=$(BUILD)/lef/%.lef) $(CHAR_SOURCES) signoff/iccarry.limits.toml
	@mkdir -p $(@D)
	tclsh char/char.tcl -corner $* -out $@ -work $(BUILD)/char -workers $(WORKERS) $(CHAR_CELLS)

# Characterise the DML cells in the dynamic set, in a work folder of its own
$(DYNAMIC_LIBERTY): $(BUILD)/liberty/iccarry_dynamic_%.lib: $(DYNAMIC_CELLS:%=$(BUILD)/extracted/%.spice) \
    $(DYNAMIC_CELLS:%=$(BUILD)/lef/%.lef) $(CHAR_SOURCES) signoff/iccarry.limits.toml
	@mkdir -p $(@D)
	tclsh char/char.tcl -corner $* -set dynamic -out $@ -work $(BUILD)/char/dynamic -workers $(WORKERS) $(DYNAMIC_CELLS)

# Extract and characterise the kit cells
kit-extract: $(KIT_EXTRACTED)

kit-liberty: $(KIT_LIBERTY)

$(BUILD)/kit/extracted/%.spice: signoff/iccarry_kit.toml | check-pdk
	@echo "extract: $*"
	@signoff extract signoff/iccarry_kit.toml $* --to $(BUILD)/kit/extracted

$(BUILD)/kit/iccarry_kit_%.lib: $(KIT_EXTRACTED) $(CHAR_SOURCES) signoff/iccarry_kit.toml
	@mkdir -p $(@D)
	tclsh char/char.tcl -corner $* -config signoff/iccarry_kit.toml -netlists $(BUILD)/kit/extracted \
	    -lef $(KIT_LEF) -name iccarry_kit_{corner} -refine-slews 1 -refine-loads 2 \
	    -out $@ -work $(BUILD)/kit/char -workers $(WORKERS) $(KIT_CELLS)

# Write each Verilog model from the committed typical Liberty
#
# The committed Liberty is the source, so that a rebuilt model equals the
# committed one whenever signoff finds the two Liberty files equal.
$(BUILD)/verilog/%.v: liberty/iccarry_tt.lib $(VERILOG_SOURCES)
	@mkdir -p $(@D)
	tclsh char/verilog.tcl $* liberty/iccarry_tt.lib $@

# Write the ripple and quiescent current benches from their seeds
benches: $(BENCH_OUT)/.done $(IDDQ_OUT)/.done

$(BENCH_OUT)/.done: benches/add8.tcl benches/add8_dynamic.tcl benches/add8_dynamic_second.tcl $(ARRAY_MODELS) cells/icc_add8_mirror/icc_add8_mirror.cdl cells/icc_add8_dmla/icc_add8_dmla.cdl cells/icc_add8_dmlb/icc_add8_dmlb.cdl
	rm -rf $(BENCH_OUT)
	tclsh benches/add8.tcl $(BENCH_OUT)
	tclsh benches/add8_dynamic.tcl $(BENCH_OUT)
	tclsh benches/add8_dynamic_second.tcl $(BENCH_OUT)
	@touch $@

$(IDDQ_OUT)/.done: benches/iddq.tcl benches/add8.tcl cells/icc_fa_dmla/icc_fa_dmla.cdl cells/icc_add8_dmla/icc_add8_dmla.cdl cells/icc_fa_dmlb/icc_fa_dmlb.cdl cells/icc_add8_dmlb/icc_add8_dmlb.cdl
	rm -rf $(IDDQ_OUT)
	tclsh benches/iddq.tcl $(IDDQ_OUT)
	@touch $@

# Copy rebuilt benches over the committed ones
update-benches: benches
	cp $(BENCH_OUT)/*.sp benches/
	cp $(BENCH_OUT)/*.txt tests/cases/
	cp $(BENCH_OUT)/iccarry.vectors.toml signoff/
	cp $(IDDQ_OUT)/*.sp benches/
	cp $(IDDQ_OUT)/iddq_vectors.txt tests/cases/

# Copy rebuilt views over the committed ones
#
# Magic's raw abstract of the mirror slice is the LEF writer's round-trip
# test case, so it is renewed with the view.
update-views: views liberty
	cp $(LEF) lef/
	cp $(BUILD)/magic/icc_fa_mirror.magic.lef tests/cases/
	cp $(LIBERTY) $(DYNAMIC_LIBERTY) liberty/
	$(MAKE) verilog
	cp $(VERILOG) verilog/

# Run the unit tests; some read the built mirror slice, its extraction and the kit inverter's
unit: views $(EXTRACTED) $(BUILD)/kit/extracted/sg13g2_inv_1.spice
	tclsh tests/run.tcl

# Check each slice's and array's side edges against the template
#
# The flipped pairs are left out, because their second bit is mirrored on
# purpose. The loop keeps going past a failure.
template-check: views
	@test -n "$(strip $(SLICES))" || { echo "template check: no slices listed"; exit 1; }
	@status=0; for cell in $(SLICES); do \
	    tclsh layout/template_check.tcl layout/template.tcl $$cell $(BUILD)/gds/$$cell.gds || status=1; \
	done; exit $$status

# Hold every device of each drawn slice to the drive of the kit's _1 cells
drive-check:
	tclsh layout/drive_check.tcl $(CHAR_CELLS)

signoff: views liberty verilog benches
	signoff run signoff/iccarry.toml

# Sign off the kit cells' libraries against the kit's own tables
kit-signoff: kit-liberty
	signoff run signoff/iccarry_kit.toml

# Sign off the committed dynamic set
dynamic-signoff: views
	signoff run signoff/iccarry_dynamic.toml

# Check the benches' second sources and the kit ripples' errors
bench-check: signoff
	tclsh benches/add8_check.tcl $(BUILD)/signoff/iccarry/spec
	tclsh benches/add8_dynamic_check.tcl $(BUILD)/signoff/iccarry/spec
	tclsh benches/iddq_check.tcl $(BUILD)/signoff/iccarry/spec

test: unit sizing-test template-check drive-check signoff kit-signoff dynamic-signoff bench-check

clean:
	rm -rf $(BUILD)

print-cells:
	@echo $(CELLS)
