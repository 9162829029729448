# Runs each deck in its own folder under build/review/, beside a copy of the
# kit's .spiceinit, so that no .spiceinit is committed.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
RUN := ../../build/review
DECKS := $(basename $(wildcard case*.sp))

.PHONY: all clean
all: $(DECKS:%=$(RUN)/%/ngspice.log)

$(RUN)/%/ngspice.log: %.sp csa_sum.inc $(wildcard case*.inc)
	@mkdir -p $(@D)
	cp $(SPICEINIT) $(@D)/.spiceinit
	cd $(@D) && ngspice -b $(CURDIR)/$< > ngspice.log 2>&1 || (tail -20 ngspice.log; false)
	@! grep -E "failed!|Error" $@ || echo "$<: a measurement failed"

clean:
	rm -rf $(RUN)
