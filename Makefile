PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG  := signoff/stageslice.toml

CELLS   := INV_X1 BUF_X2 TIEHI TIELO TAP FILL1 FILL2 FILL4 \
           AOI21_X1 OAI21_X1 AOI22_X1 NAND4_X1 NOR4_X1 C2_X1
CORNERS := typ_1p20V_25C slow_1p08V_125C
TYPICAL := typ_1p20V_25C

.PHONY: all layout extract char lib verilog views check test signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: layout extract lib verilog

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
CHAR_SOURCES := char/library.tcl char/cells.tcl char/char.tcl
CHAR_JOBS := $(shell tclsh char/jobs.tcl $(CELLS) 2>&1 || echo FAILED)
ifneq ($(filter FAILED,$(CHAR_JOBS)),)
$(error char/jobs.tcl: $(CHAR_JOBS))
endif
RESULTS := $(foreach corner,$(CORNERS),$(CHAR_JOBS:%=build/char/$(corner)/%/result.tcl))
results_at = $(filter build/char/$(1)/%,$(RESULTS))

char: $(RESULTS)

build/char/%/result.tcl: $(CHAR_SOURCES) build/extracted/.done
	set -- $(subst /, ,$*); tclsh char/char.tcl -corner $$1 -cell $$2 -arc $$3

# LIBERTY AND VERILOG
LIBS := $(CORNERS:%=build/lib/stageslice_%.lib)
MODELS := $(CELLS:%=build/verilog/%.v)

lib: $(LIBS)

build/lib/stageslice_%.lib: char/merge.tcl $(CHAR_SOURCES) $$(call results_at,$$*) $(CELLS:%=build/lef/%.lef)
	tclsh char/merge.tcl -corner $* $(CELLS)

verilog: $(MODELS)

build/verilog/%.v: build/lib/stageslice_$(TYPICAL).lib char/verilog.tcl char/liberty.tcl char/cells.tcl
	tclsh char/verilog.tcl -lib $< -out build/verilog $*

# COMMITTED VIEWS
# Refreshes the committed copies from build/. CI never runs this, so that
# signoff can compare what was committed with what was just rebuilt.
views: all
	cp $(CELLS:%=build/lef/%.lef) lef/
	mkdir -p lib verilog
	cp $(LIBS) lib/
	cp $(MODELS) verilog/

# CHECKS
test:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)

JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)

check:
	$(MAKE) -j$(JOBS) all
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	signoff run $(CONFIG) || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
