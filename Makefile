PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG  := signoff/stageslice.toml

CELLS := INV_X1 BUF_X2 TIEHI TIELO TAP FILL1 FILL2 FILL4

.PHONY: all layout extract views check test signoff clean
.DELETE_ON_ERROR:

all: layout extract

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

# COMMITTED VIEWS
# Refreshes the committed copies from build/. CI never runs this, so that
# signoff can compare what was committed with what was just rebuilt.
views: all
	cp $(CELLS:%=build/lef/%.lef) lef/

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
