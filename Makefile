# Icor cell library
SHELL := /bin/bash
.DELETE_ON_ERROR:
.SECONDARY:

# lclayout orders its rows through sets of net names, so string hashing is fixed
export PYTHONHASHSEED := 0

HOST_PYTHON ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/.installed

# libraries and templates
HD := build/icor_hd
HS := build/icor_hs
HD_TEMPLATE := templates/hd272.py
HS_TEMPLATE := templates/hs333.py

# transistor cells, longest target routes first, so that make -j keeps every core busy
ROUTED := dvxor2_2 dvmaj3_2 dvmaj3_1 dvxor2_1 dvnand2_2 d2s_2 s2d_1 dvnand2_1 buf_2 inv_4 inv_1 conb_1
NO_TRANSISTORS := tap_1

# Source cells that make does not draw (README, Source library): dvmaj3_1
# routes on the source template only with one device per diffusion, and
# dvmaj3_2 only after candidates that take tens of minutes. Their target cells
# are placed from the schematic, and the retarget count takes each as a miss.
HD_MISSING := dvmaj3_2 dvmaj3_1
HD_ROUTED := $(filter-out $(HD_MISSING),$(ROUTED))
HD_CELLS := $(HD_ROUTED) $(NO_TRANSISTORS)
HD_GDS := $(HD_CELLS:%=$(HD)/gds/icor_hd__%.gds)
HD_LEF := $(HD_CELLS:%=$(HD)/lef/icor_hd__%.lef)
HD_PATHS := $(HD_ROUTED:%=$(HD)/%/paths.json)

HS_CELLS := $(ROUTED) $(NO_TRANSISTORS)
HS_GDS := $(HS_CELLS:%=$(HS)/gds/icor_hs__%.gds)
HS_LEF := $(HS_CELLS:%=$(HS)/lef/icor_hs__%.lef) $(HS)/lef/icor_hs_site.lef
RETARGET := build/reports/retarget.csv

PLACE_SOURCES := icor/place.py icor/draw.py icor/netlist.py icor/template.py icor/sky130.py
FINISH_SOURCES := icor/finish.py icor/template.py icor/sky130.py
ABSTRACT_SOURCES := icor/abstract.py icor/magic/abstract.tcl
RECOVER_SOURCES := icor/euler.py icor/netlist.py icor/magic/extract.tcl

# finish and abstract of CELL in library LIBRARY on TEMPLATE, from the schematic SPICE
FINISH = $(PYTHON) -m icor.finish --template $(TEMPLATE) --cell $(LIBRARY)__$* --schematic $(SPICE) $< $@
ABSTRACT = $(PYTHON) -m icor.abstract --template $(TEMPLATE) --cell $(LIBRARY)__$* --schematic $(SPICE) $< $@

# the DCVSL cells as the fallback writer draws them, from the placements of the routed cells
DRAWN := build/icor_hs_drawn
# The writer finds no track assignment for dvmaj3_2 (README, Fallback writer).
DRAWN_CELLS := dvnand2_1 dvxor2_1 dvmaj3_1 dvnand2_2 dvxor2_2

.PHONY: all library drawn venv views refinish check-paths channel candidates source-probe test clean

all: library

library: $(HS_GDS) $(HS_LEF) $(HD_GDS) $(HD_LEF) $(RETARGET)

venv: $(STAMP)

$(STAMP): pyproject.toml constraints.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -c constraints.txt -e '.[test]'
	touch $@

# schematics and lclayout views of both libraries
define NETLISTS
build/$(1)/spice/$(1)__%.spice: cells/%.sch $(2) icor/netlist.py | $$(STAMP)
	@mkdir -p $$(@D) build/$(1)/$$*
	$$(PYTHON) -m icor.netlist schematic --template $(2) --cell $$* $$< $$@

build/$(1)/%/lclayout.sp: build/$(1)/spice/$(1)__%.spice icor/netlist.py
	@mkdir -p $$(@D)
	$$(PYTHON) -m icor.netlist view $$< $$@
endef
$(eval $(call NETLISTS,icor_hd,$(HD_TEMPLATE)))
$(eval $(call NETLISTS,icor_hs,$(HS_TEMPLATE)))

# source drawings, then the rows read back from each
# Every source cell that routes does so on lclayout's first placement or on its
# split forms, so the others are not tried.
$(HD_ROUTED:%=$(HD)/%/raw.gds): $(HD)/%/raw.gds: $(HD)/%/lclayout.sp $(HD_TEMPLATE) $(PLACE_SOURCES)
	$(PYTHON) -m icor.place --template $(HD_TEMPLATE) --cell $* --candidates 1 $< $(@D)

$(HD)/%/paths.json: $(HD)/gds/icor_hd__%.gds $(HD)/spice/icor_hd__%.spice $(HD_TEMPLATE) $(RECOVER_SOURCES)
	$(PYTHON) -m icor.euler recover --template $(HD_TEMPLATE) --cell icor_hd__$* \
	  --netlist $(HD)/spice/icor_hd__$*.spice --gds $< $@

# target drawings from the recovered rows, or from the schematic where no source exists
$(HD_ROUTED:%=$(HS)/%/raw.gds): $(HS)/%/raw.gds: $(HS)/%/lclayout.sp $(HD)/%/paths.json $(HS_TEMPLATE) $(PLACE_SOURCES) icor/euler.py
	$(PYTHON) -m icor.place --template $(HS_TEMPLATE) --cell $* \
	  --paths $(HD)/$*/paths.json --source $(HD)/spice/icor_hd__$*.spice $< $(@D)

$(HD_MISSING:%=$(HS)/%/raw.gds): $(HS)/%/raw.gds: $(HS)/%/lclayout.sp $(HS_TEMPLATE) $(PLACE_SOURCES)
	$(PYTHON) -m icor.place --template $(HS_TEMPLATE) --cell $* $< $(@D)

# cells without transistors
DRAW = $(PYTHON) -m icor.draw --template $< --cell $(notdir $(@D)) $@
$(NO_TRANSISTORS:%=$(HD)/%/raw.gds): $(HD_TEMPLATE) icor/draw.py | $(STAMP)
	@mkdir -p $(@D)
	$(DRAW)

$(NO_TRANSISTORS:%=$(HS)/%/raw.gds): $(HS_TEMPLATE) icor/draw.py | $(STAMP)
	@mkdir -p $(@D)
	$(DRAW)

# finished cells and abstracts: folder, library, template, folder of the schematics
define VIEWS
$(1)/gds/$(2)__%.gds: LIBRARY := $(2)
$(1)/gds/$(2)__%.gds: TEMPLATE := $(3)
$(1)/gds/$(2)__%.gds: SPICE = $(4)/spice/$(2)__$$*.spice
$(1)/gds/$(2)__%.gds: $(1)/%/raw.gds $(4)/spice/$(2)__%.spice $(3) $$(FINISH_SOURCES)
	@mkdir -p $$(@D)
	$$(FINISH)

$(1)/lef/$(2)__%.lef: LIBRARY := $(2)
$(1)/lef/$(2)__%.lef: TEMPLATE := $(3)
$(1)/lef/$(2)__%.lef: SPICE = $(4)/spice/$(2)__$$*.spice
$(1)/lef/$(2)__%.lef: $(1)/gds/$(2)__%.gds $(4)/spice/$(2)__%.spice $$(ABSTRACT_SOURCES)
	@mkdir -p $$(@D)
	$$(ABSTRACT)
endef
$(eval $(call VIEWS,$(HD),icor_hd,$(HD_TEMPLATE),$(HD)))
$(eval $(call VIEWS,$(HS),icor_hs,$(HS_TEMPLATE),$(HS)))
$(eval $(call VIEWS,$(DRAWN),icor_hs,$(HS_TEMPLATE),$(HS)))

$(HS)/lef/icor_hs_site.lef: $(HS_TEMPLATE) icor/template.py | $(STAMP)
	@mkdir -p $(@D)
	$(PYTHON) -m icor.template site-lef $(HS_TEMPLATE) -o $@

# outcome of every target cell
$(RETARGET): $(HS_LEF) $(HD_PATHS) icor/retarget.py
	@mkdir -p $(@D)
	$(PYTHON) -m icor.retarget report --source $(HD) --target $(HS) $@ $(ROUTED) $(NO_TRANSISTORS)

# Check every recovered path against its source netlist (the dropped_break fault runs it).
check-paths: $(HD_PATHS)
	for cell in $(HD_ROUTED); do \
	  $(PYTHON) -m icor.euler check --netlist $(HD)/spice/icor_hd__$$cell.spice $(HD)/$$cell/paths.json || exit 1; \
	done

# the writer's drawings
$(DRAWN)/%/raw.gds: $(HS)/%/raw.gds $(HS_TEMPLATE) $(PLACE_SOURCES)
	$(PYTHON) -m icor.draw --template $(HS_TEMPLATE) --cell $* --placement $(HS)/$*/placement.json \
	  --netlist $(HS)/$*/lclayout.sp $(@D)

drawn: $(DRAWN_CELLS:%=$(DRAWN)/gds/icor_hs__%.gds) $(DRAWN_CELLS:%=$(DRAWN)/lef/icor_hs__%.lef)

# Finish and abstract again from the raw drawings already built, whatever their age.
refinish: | $(STAMP)
	for cell in $(HS_CELLS); do \
	  $(PYTHON) -m icor.finish --template $(HS_TEMPLATE) --cell icor_hs__$$cell \
	    --schematic $(HS)/spice/icor_hs__$$cell.spice $(HS)/$$cell/raw.gds $(HS)/gds/icor_hs__$$cell.gds && \
	  $(PYTHON) -m icor.abstract --template $(HS_TEMPLATE) --cell icor_hs__$$cell \
	    --schematic $(HS)/spice/icor_hs__$$cell.spice $(HS)/gds/icor_hs__$$cell.gds $(HS)/lef/icor_hs__$$cell.lef \
	  || exit 1; \
	done
	$(PYTHON) -m icor.template site-lef $(HS_TEMPLATE) -o $(HS)/lef/icor_hs_site.lef

# Route dvnand2_1 at every point of the width grid to measure the channel the
# router needs. It takes minutes, so CI never runs it; run it after a change
# to the router or the template.
JOBS ?= 2
channel: $(HS)/dvnand2_1/lclayout.sp | $(STAMP)
	@mkdir -p build/reports
	$(PYTHON) -m icor.channel --template $(HS_TEMPLATE) --cell dvnand2_1 --jobs $(JOBS) $< build/channel build/reports/channel.csv

# Route every placement candidate of the DCVSL cells and record each. It took
# 21 minutes on six cores at d1bd570, so CI never runs it. Run it after a
# change to the placer or the router.
DCVSL := dvxor2_2 dvmaj3_2 dvmaj3_1 dvxor2_1 dvnand2_2 dvnand2_1
build/candidates/%/place.json: $(HS)/%/lclayout.sp $(HS_TEMPLATE) $(PLACE_SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m icor.place --template $(HS_TEMPLATE) --cell $* --every $< $(@D) > $(@D).out

candidates: $(DCVSL:%=build/candidates/%/place.json) icor/record.py
	@mkdir -p build/reports
	$(PYTHON) -m icor.record build/candidates build/reports/candidates.csv $(DCVSL)

# Try the source cells that are listed as not drawable on the source template
# again, every candidate of each, with the writer after. It took minutes a
# cell at the commit that listed them, so CI never runs it. A cell that now
# draws should leave HD_MISSING.
build/source-probe/%/place.json: $(HD)/%/lclayout.sp $(HD_TEMPLATE) $(PLACE_SOURCES)
	@mkdir -p $(@D)
	-$(PYTHON) -m icor.place --template $(HD_TEMPLATE) --cell $* --every $< $(@D) > $(@D).out 2>&1
	@test -f $@

source-probe: $(HD_MISSING:%=build/source-probe/%/place.json) icor/record.py
	@mkdir -p build/reports
	$(PYTHON) -m icor.record build/source-probe build/reports/source_probe.csv $(HD_MISSING)

# committed views
views: library
	cp $(HS_LEF) $(HD_LEF) lef/
	mkdir -p reports
	cp $(RETARGET) reports/
	for report in channel candidates source_probe; do \
	  if [ -f build/reports/$$report.csv ]; then cp build/reports/$$report.csv reports/; fi; \
	done

# The source library is signed off on its layouts until it has Liberty.
test: library drawn
	$(PYTHON) -m pytest -v -s tests
	signoff run signoff/icor_hd.toml --only drawn
	signoff run signoff/icor_hs_drawn.toml
	signoff run signoff/icor_hs.toml
	$(PYTHON) -m icor.retarget count $(RETARGET) build/signoff/icor_hs/report.json

clean:
	rm -rf build
