# ============================================================================
# Makefile
# Reference switch study runs
# ============================================================================

STUDY      := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPOSITORY := $(abspath $(STUDY)/../..)
RUN        ?= $(REPOSITORY)/build/studies/ref_switch
CORNERS    := tt ss ff
PDK_ROOT   ?= /opt/pdk

# PDK is set here and not taken from the environment, because a login shell
# can still carry another kit's value and .spiceinit expands it.
PDK        := ihp-sg13g2

export PDK_ROOT PDK

# ----------------------------------------------------------------------------
# Figures of all corners
# ----------------------------------------------------------------------------
all: $(RUN)/figures.txt
	@cat $<

$(RUN)/figures.txt: $(foreach corner,$(CORNERS),$(RUN)/$(corner)/figures.txt)
	cat $^ > $@

# ----------------------------------------------------------------------------
# One ngspice run per corner
# ----------------------------------------------------------------------------
# ngspice 45 ends with status 0 after an undefined control variable, so the
# log is also searched for errors.
$(RUN)/%/figures.txt: $(STUDY)/psrr.sp $(STUDY)/generator.inc $(STUDY)/corner_%.inc
	mkdir -p $(@D)
	cp $(STUDY)/psrr.sp $(STUDY)/generator.inc $(@D)/
	cp $(STUDY)/corner_$*.inc $(@D)/corner.inc
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(@D)/
	cd $(@D) && OMP_NUM_THREADS=1 ngspice -b -D corner=$* psrr.sp > psrr.log 2>&1
	! grep -i error $(@D)/psrr.log
	grep '^$*\.' $(@D)/psrr.log > $@

clean:
	rm -rf $(RUN)

.PHONY: all clean
