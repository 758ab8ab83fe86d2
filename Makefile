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

# target library
HS := build/icor_hs
HS_TEMPLATE := templates/hs333.py
# longest routes first, so that make -j keeps every core busy
HS_ROUTED := dvxor2_2 dvmaj3_2 dvmaj3_1 dvxor2_1 dvnand2_2 d2s_2 s2d_1 dvnand2_1 buf_2 inv_4 inv_1 conb_1
HS_DRAWN := tap_1
HS_CELLS := $(HS_ROUTED) $(HS_DRAWN)
HS_GDS := $(HS_CELLS:%=$(HS)/gds/icor_hs__%.gds)
HS_LEF := $(HS_CELLS:%=$(HS)/lef/icor_hs__%.lef) $(HS)/lef/icor_hs_site.lef

PLACE_SOURCES := icor/place.py icor/draw.py icor/netlist.py icor/template.py icor/sky130.py
FINISH_SOURCES := icor/finish.py icor/template.py icor/sky130.py

# finish and abstract of CELL, for the library and for the writer's cells
FINISH = $(PYTHON) -m icor.finish --template $(HS_TEMPLATE) --cell icor_hs__$* --schematic $(HS)/spice/icor_hs__$*.spice $< $@
ABSTRACT = $(PYTHON) -m icor.abstract --template $(HS_TEMPLATE) --cell icor_hs__$* --schematic $(HS)/spice/icor_hs__$*.spice $< $@

# the DCVSL cells as the fallback writer draws them, from the placements of the routed cells
DRAWN := build/icor_hs_drawn
# The writer finds no track assignment for dvmaj3_2 (README, Fallback writer).
DRAWN_CELLS := dvnand2_1 dvxor2_1 dvmaj3_1 dvnand2_2 dvxor2_2

.PHONY: all library drawn venv views refinish channel candidates test clean

all: library

library: $(HS_GDS) $(HS_LEF)

venv: $(STAMP)

$(STAMP): pyproject.toml constraints.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -c constraints.txt -e '.[test]'
	touch $@

# schematics
$(HS)/spice/icor_hs__%.spice: cells/%.sch $(HS_TEMPLATE) icor/netlist.py | $(STAMP)
	@mkdir -p $(@D) $(HS)/$*
	$(PYTHON) -m icor.netlist schematic --template $(HS_TEMPLATE) --cell $* $< $@

$(HS)/%/lclayout.sp: $(HS)/spice/icor_hs__%.spice icor/netlist.py
	@mkdir -p $(@D)
	$(PYTHON) -m icor.netlist view $< $@

# drawings
$(HS_ROUTED:%=$(HS)/%/raw.gds): $(HS)/%/raw.gds: $(HS)/%/lclayout.sp $(HS_TEMPLATE) $(PLACE_SOURCES)
	$(PYTHON) -m icor.place --template $(HS_TEMPLATE) --cell $* $< $(@D)

$(HS_DRAWN:%=$(HS)/%/raw.gds): $(HS)/%/raw.gds: $(HS_TEMPLATE) icor/draw.py | $(STAMP)
	@mkdir -p $(@D)
	$(PYTHON) -m icor.draw --template $(HS_TEMPLATE) --cell $* $@

$(HS)/gds/icor_hs__%.gds: $(HS)/%/raw.gds $(HS)/spice/icor_hs__%.spice $(HS_TEMPLATE) $(FINISH_SOURCES)
	@mkdir -p $(@D)
	$(FINISH)

$(DRAWN)/%/raw.gds: $(HS)/%/raw.gds $(HS_TEMPLATE) $(PLACE_SOURCES)
	$(PYTHON) -m icor.draw --template $(HS_TEMPLATE) --cell $* --placement $(HS)/$*/placement.json \
	  --netlist $(HS)/$*/lclayout.sp $(@D)

$(DRAWN)/gds/icor_hs__%.gds: $(DRAWN)/%/raw.gds $(HS)/spice/icor_hs__%.spice $(HS_TEMPLATE) $(FINISH_SOURCES)
	@mkdir -p $(@D)
	$(FINISH)

$(DRAWN)/lef/icor_hs__%.lef: $(DRAWN)/gds/icor_hs__%.gds $(HS)/spice/icor_hs__%.spice icor/abstract.py icor/magic/abstract.tcl
	@mkdir -p $(@D)
	$(ABSTRACT)

drawn: $(DRAWN_CELLS:%=$(DRAWN)/gds/icor_hs__%.gds) $(DRAWN_CELLS:%=$(DRAWN)/lef/icor_hs__%.lef)

# abstracts
$(HS)/lef/icor_hs__%.lef: $(HS)/gds/icor_hs__%.gds $(HS)/spice/icor_hs__%.spice icor/abstract.py icor/magic/abstract.tcl
	@mkdir -p $(@D)
	$(ABSTRACT)

$(HS)/lef/icor_hs_site.lef: $(HS_TEMPLATE) icor/template.py | $(STAMP)
	@mkdir -p $(@D)
	$(PYTHON) -m icor.template site-lef $(HS_TEMPLATE) -o $@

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

# committed views
views: library
	cp $(HS_LEF) lef/
	mkdir -p reports
	for report in channel candidates; do \
	  if [ -f build/reports/$$report.csv ]; then cp build/reports/$$report.csv reports/; fi; \
	done

test: library drawn
	$(PYTHON) -m pytest -v -s tests
	signoff run signoff/icor_hs_drawn.toml
	signoff run signoff/icor_hs.toml

clean:
	rm -rf build
