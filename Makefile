PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG  := signoff/stageslice.toml
MODELS_CONFIG := signoff/models.toml

CELLS   := INV_X1 BUF_X2 TIEHI TIELO TAP FILL1 FILL2 FILL4 \
           AOI21_X1 OAI21_X1 AOI22_X1 NAND4_X1 NOR4_X1 C2_X1 CSA_CARRY_X1
CORNERS := typ_1p20V_25C slow_1p08V_125C
TYPICAL := typ_1p20V_25C
SLOW    := slow_1p08V_125C
# Cells with a datasheet: every cell with logic
SHEET_CELLS := INV_X1 BUF_X2 TIEHI TIELO AOI21_X1 OAI21_X1 AOI22_X1 NAND4_X1 NOR4_X1 C2_X1 CSA_CARRY_X1

.PHONY: all layout extract char kitref between lib verilog datasheets block restream views check test signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: layout extract lib verilog kitref datasheets block

# LAYOUT
layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds build/lef/%.lef: cells/%.tcl tech/template.tcl tech/draw.tcl
	@mkdir -p build/log
	$(MAGIC) $< > build/log/$*.magic.log 2>&1 || (tail -20 build/log/$*.magic.log; false)
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef

# EXTRACTION
# signoff extract writes the netlist that the characteriser must use.
extract: build/extracted/.done

build/extracted/.done: $(CELLS:%=build/gds/%.gds) $(CELLS:%=cells/%.cdl) $(CONFIG)
	signoff extract $(CONFIG) $(CELLS)
	@touch $@

$(CELLS:%=build/extracted/%.spice): build/extracted/.done

# CHARACTERISATION
# One ngspice run for each arc and one for leakage, at every corner, so that
# make shares the cores among them.
CHAR_SOURCES := char/library.tcl char/cells.tcl char/kitcells.tcl char/char.tcl char/dynamic.tcl
CHAR_JOBS := $(shell tclsh char/jobs.tcl $(CELLS) 2>&1 || echo FAILED)
ifneq ($(filter FAILED,$(CHAR_JOBS)),)
$(error char/jobs.tcl: $(CHAR_JOBS))
endif
RESULTS := $(foreach corner,$(CORNERS),$(CHAR_JOBS:%=build/char/$(corner)/%/result.tcl))
results_at = $(filter build/char/$(1)/%,$(RESULTS))

char: $(RESULTS)

build/char/%/result.tcl: $(CHAR_SOURCES) build/extracted/.done
	set -- $(subst /, ,$*); tclsh char/char.tcl -corner $$1 -cell $$2 -arc $$3

# KIT CELLS
# Seven kit cells, extracted from the kit's layout and characterised as ours
# are, at the typical corner only, into a library of their own for the
# datasheets and signoff/kitref.toml.
KIT_CELLS := sg13g2_inv_1 sg13g2_buf_2 sg13g2_a21oi_1 sg13g2_o21ai_1 \
             sg13g2_a22oi_1 sg13g2_nand4_1 sg13g2_nor4_1
KIT_CONFIG := signoff/kitref.toml
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
KIT_LIB := build/kitref/stageslice_kitref_$(TYPICAL).lib
KIT_JOBS := $(shell tclsh char/jobs.tcl $(KIT_CELLS) 2>&1 || echo FAILED)
ifneq ($(filter FAILED,$(KIT_JOBS)),)
$(error char/jobs.tcl: $(KIT_JOBS))
endif
KIT_RESULTS := $(KIT_JOBS:%=build/kitref/char/$(TYPICAL)/%/result.tcl)

kitref: $(KIT_LIB)

build/kitref/extracted/.done: $(KIT_CONFIG)
	signoff extract $(KIT_CONFIG) $(KIT_CELLS) --to build/kitref/extracted --out build/kitref/extract
	@touch $@

build/kitref/char/%/result.tcl: $(CHAR_SOURCES) build/kitref/extracted/.done
	set -- $(subst /, ,$*); tclsh char/char.tcl -corner $$1 -cell $$2 -arc $$3 \
	    -netlist build/kitref/extracted/$$2.spice -folder build/kitref/char/$*

$(KIT_LIB): char/merge.tcl $(CHAR_SOURCES) $(KIT_RESULTS)
	tclsh char/merge.tcl -corner $(TYPICAL) -lef $(KIT_LEF) -char build/kitref/char \
	    -out $@ -name stageslice_kitref_$(TYPICAL) $(KIT_CELLS)

# BETWEEN GRID POINTS
# Every delay and slew table read at the middle of each grid interval and
# compared with ngspice there, to place the grid's points; not part of all.
CHAR_ARCS := $(filter-out %/leakage %/hold,$(CHAR_JOBS))
KIT_ARCS := $(filter-out %/leakage %/hold,$(KIT_JOBS))
BETWEEN := $(foreach corner,$(CORNERS),$(CHAR_ARCS:%=build/between/$(corner)/%/between.tcl)) \
           $(KIT_ARCS:%=build/kitref/between/$(TYPICAL)/%/between.tcl)

between: build/between/report.txt

build/between/report.txt: char/between.tcl $(BETWEEN)
	tclsh char/between.tcl -report $@ $(dir $(BETWEEN))

build/between/%/between.tcl: char/between.tcl $(CHAR_SOURCES) build/char/%/result.tcl
	set -- $(subst /, ,$*); tclsh char/between.tcl -corner $$1 -cell $$2 -arc $$3 -grid build/char/$*/result.tcl

build/kitref/between/%/between.tcl: char/between.tcl $(CHAR_SOURCES) build/kitref/char/%/result.tcl
	set -- $(subst /, ,$*); tclsh char/between.tcl -corner $$1 -cell $$2 -arc $$3 -grid build/kitref/char/$*/result.tcl \
	    -netlist build/kitref/extracted/$$2.spice -folder build/kitref/between/$*

# LIBERTY AND VERILOG
LIBS := $(CORNERS:%=build/lib/stageslice_%.lib)
MODELS := $(CELLS:%=build/verilog/%.v)

lib: $(LIBS)

build/lib/stageslice_%.lib: char/merge.tcl $(CHAR_SOURCES) $$(call results_at,$$*) $(CELLS:%=build/lef/%.lef)
	tclsh char/merge.tcl -corner $* $(CELLS)

verilog: $(MODELS)

build/verilog/%.v: build/lib/stageslice_$(TYPICAL).lib char/verilog.tcl char/liberty.tcl char/cells.tcl
	tclsh char/verilog.tcl -lib $< -out build/verilog $*

# DATASHEETS
# From the committed Liberty files, so that they can be compared with the
# committed datasheets before signoff runs, and the kit-cell library.
datasheets: build/doc/library.rst

build/doc/library.rst: char/datasheet.tcl char/library.tcl char/liberty.tcl \
        lib/stageslice_$(TYPICAL).lib lib/stageslice_$(SLOW).lib $(KIT_LIB) benches/leaf_figures.txt
	rm -rf build/doc
	tclsh char/datasheet.tcl -typical lib/stageslice_$(TYPICAL).lib -slow lib/stageslice_$(SLOW).lib \
	    -kit $(KIT_LIB) -bench benches/leaf_figures.txt -out build/doc $(SHEET_CELLS)

# ROUTED BLOCK
# OpenROAD places and routes the block on the cells' LEF, KLayout merges
# its DEF with the cells' GDS, and OpenSTA and ngspice time its worst path
# at both corners.
BLOCK := build/block
BLOCK_FLOW := $(BLOCK)/6_final.odb $(BLOCK)/6_final.def $(BLOCK)/6_final.v $(BLOCK)/6_final.spef
PYTHON := $(or $(PYTHON_EXE),python3)

block: $(BLOCK)/6_final.gds $(BLOCK)/figures.txt $(CORNERS:%=$(BLOCK)/timing_%.rpt) \
        $(CORNERS:%=$(BLOCK)/path_%.txt)

$(BLOCK_FLOW) &: block/flow.tcl block/divisor_select16.v tech/template.tcl lef/stageslice_site.lef \
        $(CELLS:%=build/lef/%.lef)
	@mkdir -p $(BLOCK)
	openroad -exit -no_init -threads 1 -log $(BLOCK)/flow.log block/flow.tcl > /dev/null \
	    || (tail -20 $(BLOCK)/flow.log; false)

$(BLOCK)/6_final.gds: $(BLOCK)/6_final.def block/stream.py $(CELLS:%=build/gds/%.gds)
	$(PYTHON) block/stream.py $(BLOCK)/6_final.def $@

# The routed DEF merged again with the cells as now drawn, without routing
# again; the TAP fault's build
restream: $(CELLS:%=build/gds/%.gds)
	$(PYTHON) block/stream.py $(BLOCK)/6_final.def $(BLOCK)/6_final.gds

$(BLOCK)/figures.txt: block/figures.tcl $(BLOCK)/6_final.odb
	openroad -exit -no_init -threads 1 -log $(BLOCK)/figures.log block/figures.tcl > /dev/null \
	    || (tail -20 $(BLOCK)/figures.log; false)

# OpenSTA exits 0 after a warning, and a net of the SPEF that it cannot
# place is only a warning
$(BLOCK)/timing_%.rpt: block/timing.tcl block/divisor_select16.sdc build/lib/stageslice_%.lib \
        $(BLOCK)/6_final.v $(BLOCK)/6_final.spef
	CORNER=$* sta -exit -no_init block/timing.tcl > $@.part 2>&1 || (cat $@.part; false)
	@if grep -q '^Warning' $@.part; then grep '^Warning' $@.part; false; fi
	@mv $@.part $@

$(BLOCK)/path_%.txt: block/path.tcl block/netlist.tcl char/char.tcl char/library.tcl char/liberty.tcl \
        lib/stageslice_$(TYPICAL).lib $(BLOCK)/timing_%.rpt $(BLOCK)/6_final.spef \
        block/divisor_select16.sdc build/extracted/.done
	tclsh block/path.tcl -corner $* > /dev/null

# COMMITTED VIEWS
# Refreshes the committed copies from build/. CI never runs this, so that
# signoff can compare what was committed with what was just rebuilt.
views: all
	cp $(CELLS:%=build/lef/%.lef) lef/
	mkdir -p lib verilog
	cp $(LIBS) lib/
	cp $(MODELS) verilog/
	$(MAKE) datasheets
	mkdir -p doc/datasheets
	cp build/doc/datasheets/* doc/datasheets/
	cp build/doc/library.rst doc/

# CHECKS
test:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)
	signoff run $(KIT_CONFIG)
	signoff run $(MODELS_CONFIG)

JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)

check:
	$(MAKE) -j$(JOBS) all
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	signoff run $(CONFIG) || status=1; \
	signoff run $(KIT_CONFIG) || status=1; \
	signoff run $(MODELS_CONFIG) || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
