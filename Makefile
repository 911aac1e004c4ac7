# ----------------------------------------------------------------------
# Makefile  Build, test and sign-off of the eisdrive blocks
# ----------------------------------------------------------------------

SHELL    := /bin/bash
PYTHON   ?= python3
JOBS     ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := stepsine_unit stepsine_switch stepsine_tile
VIEWS    := $(foreach cell,$(CELLS),build/views/$(cell).sch build/views/$(cell).sym build/views/$(cell).tcl)
DRAWN    := stepsine_array stepsine_switches stepsine_drivers stepsine_driver stepsine_dff stepsine_correction \
            stepsine_decap stepsine_bias stepsine_sequencer
LAYOUTS  := $(foreach cell,$(DRAWN),build/views/$(cell).sch build/views/$(cell).sym build/views/$(cell).tcl) \
            build/views/stepsine_array.map
PARTS    := stepsine stepsine_core
SCHEMATICS := $(foreach cell,$(PARTS),build/views/$(cell).sch build/views/$(cell).sym)
SVGS     := $(foreach cell,$(PARTS) $(CELLS) $(DRAWN),build/svg/$(cell).svg)
FIGURES  := stepsine stepsine_core stepsine_dff
SOURCES  := $(wildcard eisdrive/*.py eisdrive/*/*.py eisdrive/templates/*.j2)
INSTALL  := build/install.stamp

.PHONY: all views gds spice extracted datasheet svg tables mismatch sizing period figures figures-schematic schematic-mc \
        sequencer-starts sequencer-clock clock-edges check-schematic-mc check-enclosure check-original source-nets check-source-nets \
        check-predictions test unit signoff pending commit-views lock clean
.DELETE_ON_ERROR:

all: gds spice svg tables mismatch sizing extracted datasheet

# ---------------------------------------------------------------- install

# The package and its test extra, again whenever pyproject.toml changes or
# $(PYTHON) imports eisdrive from another folder, such as a second clone.
# The import runs from / so that a package in the working folder cannot
# hide the installed one.
IMPORTED := $(shell cd / && $(PYTHON) -c \
                'import eisdrive, pathlib; print(pathlib.Path(eisdrive.__file__).resolve().parent)' 2>/dev/null)

ifneq ($(IMPORTED),$(realpath eisdrive))
$(INSTALL): FORCE
endif

$(INSTALL): pyproject.toml
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	mkdir -p build && touch $@

FORCE:

# ---------------------------------------------------------------- views

views: $(VIEWS) $(LAYOUTS) $(SCHEMATICS)

# The drawn cells take their sizes from the record that the sizing writes.
$(VIEWS) &: build/sizing/cells.toml $(SOURCES) | $(INSTALL)
	$(PYTHON) -m eisdrive cells build/sizing/cells.toml --out build/views

# The array, the switch and driver rows, the logic cells, the sequencer, the decoupling and the bias chain,
# drawn from the record.
$(LAYOUTS) &: build/sizing/stepsine.toml $(SOURCES) | $(INSTALL)
	$(PYTHON) -m eisdrive layout build/sizing/stepsine.toml --out build/views

$(SCHEMATICS) &: build/sizing/stepsine.toml designs/stepsine.toml $(SOURCES) | $(INSTALL)
	$(PYTHON) -m eisdrive schematic designs/stepsine.toml --record build/sizing/stepsine.toml --out build/views

commit-views: views sizing
	cp $(VIEWS) $(LAYOUTS) $(SCHEMATICS) views/
	mkdir -p views/sizing && cp build/sizing/stepsine.toml build/sizing/cells.toml views/sizing/
	$(PYTHON) -m eisdrive.datasheet --out doc/tables

# ---------------------------------------------------------------- layout

gds: $(foreach cell,$(CELLS) $(DRAWN),build/gds/$(cell).gds)

build/gds/%.gds: build/views/%.tcl
	mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../views/$*.tcl > $*.log 2>&1 \
	    || { tail -n 20 $*.log; echo "magic failed on $*, log in build/layout/$*.log"; exit 1; }
	mv build/layout/$*.gds $@

# ---------------------------------------------------------------- netlists

spice: $(foreach cell,$(CELLS) $(DRAWN) stepsine,build/spice/$(cell).spice)

build/spice/stepsine.spice: $(SCHEMATICS) $(VIEWS) $(LAYOUTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/spice/%.spice: build/views/%.sch
	mkdir -p build/spice "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(abspath build/views)' \
	    -o build/spice -N $*.spice $< > build/spice/$*.log 2>&1
	grep -q '^\.subckt $* ' $@ || { cat build/spice/$*.log; echo "no subcircuit $* in $@"; exit 1; }
	! grep -n 'IS MISSING' $@ || { echo "xschem found no symbol for the instances above in $@"; exit 1; }

# ---------------------------------------------------------------- datasheet tables

# The tables of doc/ that repeat a record; signoff's rebuilt check holds
# doc/tables/ to them.
datasheet: build/doc/tables/sizing_predictions.rst

build/doc/tables/sizing_predictions.rst: views/sizing/stepsine.toml records/schematic_mc.toml \
                                         records/source_nets.toml signoff/stepsine.limits.toml \
                                         eisdrive/datasheet.py | $(INSTALL)
	$(PYTHON) -m eisdrive.datasheet --out build/doc/tables

# ---------------------------------------------------------------- extraction

# The extracted flip-flop and sequencer, which the sequencer tests run in
# place of their schematics, and the driver row, which make clock-edges
# runs as their load.
extracted: build/extracted/stepsine_dff.spice build/extracted/stepsine_sequencer.spice \
           build/extracted/stepsine_drivers.spice

build/extracted/stepsine_dff.spice: build/gds/stepsine_dff.gds build/spice/stepsine_dff.spice
	signoff extract signoff/stepsine.toml stepsine_dff

build/extracted/stepsine_sequencer.spice: build/gds/stepsine_sequencer.gds build/spice/stepsine_sequencer.spice
	signoff extract signoff/stepsine.toml stepsine_sequencer

build/extracted/stepsine_drivers.spice: build/gds/stepsine_drivers.gds build/spice/stepsine_drivers.spice
	signoff extract signoff/stepsine.toml stepsine_drivers

# Not part of CI: the sequencer extracted with wire resistance, for its
# clock skew only. Its supply nets come out as a mesh of 0.01 Ohm to 1e14
# Ohm resistors on which the transient crawls, so the signed-off extraction
# keeps to capacitance and the skew run shorts every net but CK and CKN.
# The configuration is written here, since signoff sets parasitics per cell.
build/extracted/rc/stepsine_sequencer.spice: build/gds/stepsine_sequencer.gds build/spice/stepsine_sequencer.spice
	mkdir -p build/extracted/rc
	{ echo 'include = "signoff/stepsine.limits.toml"'; echo '[[cell]]'; \
	  echo 'name = "stepsine_sequencer"'; echo 'layout = "build/gds/stepsine_sequencer.gds"'; \
	  echo 'schematic = "build/spice/stepsine_sequencer.spice"'; \
	  echo 'ports = "CLK RST_N Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 VDDD VSS"'; \
	  echo 'parasitics = "rc"'; } > build/extracted/rc/sequencer.toml
	signoff extract build/extracted/rc/sequencer.toml stepsine_sequencer --to build/extracted/rc --out build/signoff/rc

# ---------------------------------------------------------------- sequencer runs

# Not part of CI, one line per run: the long starts of the extracted
# sequencer at tt, ss and ff (up to 150 s each, 3 min in all on 3 cores),
# and its clock skew and clock-to-output delay at ss against the schematic.
sequencer-starts: build/extracted/stepsine_sequencer.spice build/spice/stepsine.spice | $(INSTALL)
	time $(PYTHON) -m eisdrive.schematic.counter --jobs 3 starts

# Not part of CI: the extracted sequencer with its driver row counting under
# slow CLK edges at every point of the operating range, written to
# records/clock_edges.toml (about an hour on 7 cores).
clock-edges: build/extracted/stepsine_sequencer.spice build/extracted/stepsine_drivers.spice | $(INSTALL)
	time $(PYTHON) -m eisdrive.schematic.edges --jobs $(JOBS)

sequencer-clock: build/extracted/stepsine_sequencer.spice build/extracted/rc/stepsine_sequencer.spice \
                 build/spice/stepsine.spice | $(INSTALL)
	time $(PYTHON) -m eisdrive.schematic.counter --jobs 3 clock --corner ss

# ---------------------------------------------------------------- sheet drawings

svg: $(SVGS)

# xschem prints the framed area of each sheet, half a pixel per sheet unit,
# with the light colour scheme.
build/svg/%.svg: build/views/%.sch $(SCHEMATICS) $(VIEWS) $(LAYOUTS) | $(INSTALL)
	mkdir -p build/svg "$(HOME)/.xschem"
	rm -f $@ $@.xschem
	area=$$($(PYTHON) -m eisdrive.schematic.drawing frame $<) && \
	xschem -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set dark_colorscheme 0; append XSCHEM_LIBRARY_PATH :$(abspath build/views)' \
	    --command "xschem print svg $(abspath $@.xschem) $$area" $< > build/svg/$*.log 2>&1
	grep -q '</svg>' $@.xschem || { cat build/svg/$*.log; echo "xschem wrote no drawing for $@"; exit 1; }
	{ echo "<!-- Generated by make svg (xschem) from $< -->"; grep -v '^<?xml' $@.xschem; } > $@
	rm $@.xschem

# Not part of CI: copies of three sheets for doc/schematic.rst.
figures-schematic: $(foreach cell,$(FIGURES),build/svg/$(cell).svg)
	for cell in $(FIGURES); do \
	    { echo "<!-- Generated by make svg (xschem) from views/$$cell.sch -->"; \
	      tail -n +2 build/svg/$$cell.svg; } > doc/figures/$$cell.svg; \
	done

# ---------------------------------------------------------------- characterisation

# Both stages reuse what build/tables already holds for this kit and plan.
tables: | $(INSTALL)
	$(PYTHON) -m eisdrive tables designs/characterisation.toml --out build/tables --jobs $(JOBS)

mismatch: | $(INSTALL)
	$(PYTHON) -m eisdrive mismatch designs/characterisation.toml --out build/tables --jobs $(JOBS)

# ---------------------------------------------------------------- sizing

SIZING_INPUTS := designs/stepsine.toml designs/characterisation.toml signoff/stepsine.limits.toml \
                 records/source_nets.toml $(SOURCES)

sizing: build/sizing/stepsine.toml

build/sizing/stepsine.toml build/sizing/cells.toml &: $(SIZING_INPUTS) | $(INSTALL)
	$(PYTHON) -m eisdrive size designs/stepsine.toml --out build/sizing --jobs $(JOBS) \
	    --source-nets records/source_nets.toml

# ---------------------------------------------------------------- one period

# Not part of CI: one period of the top schematic at tt, its load current
# drawn to build/period/load.svg.
period: build/spice/stepsine.spice
	mkdir -p build/period
	time signoff sim signoff/stepsine.toml period --corner tt --schematic

# Not part of CI: the load current and spectrum of the tt run of the last
# signoff run, drawn for doc/benches.rst.
figures:
	$(PYTHON) -m eisdrive.measurement.plot build/signoff/stepsine/spec/tran/tt --out doc/figures

# ---------------------------------------------------------------- schematic samples

# Not part of CI: the 30 samples at tt on the schematic, recorded with the
# hashes of the netlist, decks, options and models they ran on. The record
# is committed; check-schematic-mc fails until it matches the build.
schematic-mc: build/spice/stepsine.spice | $(INSTALL)
	time signoff sim signoff/stepsine.toml tran psrr --schematic --corner tt --samples 30 -j $(JOBS) \
	    --out build/schematic-mc
	$(PYTHON) -m eisdrive.measurement.schematic_mc record build/schematic-mc --out records/schematic_mc.toml

check-schematic-mc: | $(INSTALL)
	$(PYTHON) -m eisdrive.measurement.schematic_mc check records/schematic_mc.toml

# ---------------------------------------------------------------- source nets

# Not part of CI: the extracted capacitance of each branch source net,
# committed for the glitch prediction. check-source-nets fails until the
# record matches the layout.
source-nets: build/gds/stepsine_array.gds build/spice/stepsine_array.spice | $(INSTALL)
	signoff extract signoff/stepsine.toml stepsine_array
	$(PYTHON) -m eisdrive.layout.source_nets record build/extracted/stepsine_array.spice --record records/source_nets.toml

check-source-nets: build/gds/stepsine_array.gds build/spice/stepsine_array.spice | $(INSTALL)
	signoff extract signoff/stepsine.toml stepsine_array
	$(PYTHON) -m eisdrive.layout.source_nets check build/extracted/stepsine_array.spice --record records/source_nets.toml

# ---------------------------------------------------------------- checks

# The project's own check that closed tap rings enclose the array; the
# no_guard_ring fault must fail it.
check-enclosure: build/gds/stepsine_array.gds | $(INSTALL)
	$(PYTHON) -m eisdrive.layout.enclosure build/gds/stepsine_array.gds --cell stepsine_array

# The project's own stand-in for signoff's original check, which the analog
# kind does not run: no drawn cell equals a kit cell.
check-original: gds | $(INSTALL)
	$(PYTHON) -m eisdrive.layout.original $(foreach cell,$(CELLS) $(DRAWN),build/gds/$(cell).gds)

# The project's own check of the sizing record against the row benches'
# figures of the last signoff run; it reads REPORT and simulates nothing.
REPORT ?= build/signoff/stepsine
check-predictions: | $(INSTALL)
	$(PYTHON) -m eisdrive.sizing.bench_predictions --record build/sizing/stepsine.toml --report $(REPORT)

# The prediction tests read the record that the build writes, and
# check-predictions the report of the signoff run before it. The unit tests
# run on one core beside signoff run, which shares the machine's cores among
# its simulations, so that no core stands idle on a 2-core machine. Their
# output follows signoff's, and either failing fails.
test: $(INSTALL)
	time $(MAKE) --no-print-directory all
	time $(MAKE) --no-print-directory check-schematic-mc
	time $(MAKE) --no-print-directory check-enclosure
	time $(MAKE) --no-print-directory check-original
	time $(MAKE) --no-print-directory check-source-nets
	{ time $(MAKE) --no-print-directory unit; } > build/unit.log 2>&1 & unit=$$!; \
	time $(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$unit; unit_status=$$?; \
	echo; echo "unit tests (run beside signoff run):"; cat build/unit.log; \
	if [ $$unit_status -ne 0 ]; then echo "unit tests failed"; exit $$unit_status; fi; \
	if [ $$status -ne 0 ]; then exit $$status; fi
	time $(MAKE) --no-print-directory check-predictions

unit: $(INSTALL)
	time $(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/stepsine.toml; status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# ---------------------------------------------------------------- lock

# Not part of CI: signoff run compares the copies with the lock itself.
# LOCK is the folder of the shared lock, given on the command line.
lock:
	test -n "$(LOCK)" || { echo "give the folder of the shared lock: make lock LOCK=..."; exit 2; }
	rsync -rl --exclude pending "$(LOCK)"/ .

clean:
	rm -rf build
