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

# Source cells that make does not draw (README, Source library). Their target
# cells are placed from the schematic, and the retarget count takes each as a
# miss. Every source cell routes at present.
HD_MISSING :=
HD_ROUTED := $(filter-out $(HD_MISSING),$(ROUTED))
HD_CELLS := $(HD_ROUTED) $(NO_TRANSISTORS)
HD_GDS := $(HD_CELLS:%=$(HD)/gds/icor_hd__%.gds)
HD_LEF := $(HD_CELLS:%=$(HD)/lef/icor_hd__%.lef)
HD_PATHS := $(HD_ROUTED:%=$(HD)/%/paths.json)

# Sized cells are given the recovered path of each drive of their topology,
# and icor.place takes the one drawn with the chosen fingers (README, Sizing).
# They route the candidate and frame that the sweep's chosen point routed in.
SIZED := dvnand2_1 dvnand2_2
DRIVES_dvnand2 := dvnand2_1 dvnand2_2
# --paths and --source of each cell in $(1), under folder $(2) where given
PATHS_OF = $(foreach cell,$(1),--paths $(2)$(HD)/$(cell)/paths.json --source $(2)$(HD)/spice/icor_hd__$(cell).spice)
PATH_FILES = $(foreach cell,$(1),$(HD)/$(cell)/paths.json $(HD)/spice/icor_hd__$(cell).spice)
KEPT := $(filter-out $(SIZED),$(HD_ROUTED))

HS_CELLS := $(ROUTED) $(NO_TRANSISTORS)
HS_GDS := $(HS_CELLS:%=$(HS)/gds/icor_hs__%.gds)
HS_LEF := $(HS_CELLS:%=$(HS)/lef/icor_hs__%.lef) $(HS)/lef/icor_hs_site.lef
RETARGET := build/reports/retarget.csv

# Each step's modules, as far as its imports reach (tests/test_makefile.py)
TEMPLATE_SOURCES := icor/template.py icor/sky130.py
NETLIST_SOURCES := icor/netlist.py $(TEMPLATE_SOURCES)
FINISH_SOURCES := icor/finish.py $(NETLIST_SOURCES)
DRAW_SOURCES := icor/draw.py $(FINISH_SOURCES)
ABSTRACT_SOURCES := icor/abstract.py icor/magic/abstract.tcl $(NETLIST_SOURCES)
EULER_SOURCES := icor/euler.py icor/magic/extract.tcl $(NETLIST_SOURCES)
RETARGET_SOURCES := icor/retarget.py $(EULER_SOURCES)
PLACE_SOURCES := icor/place.py icor/route.py $(EULER_SOURCES) $(DRAW_SOURCES) $(FINISH_SOURCES)

# finish and abstract of CELL in library LIBRARY on TEMPLATE, from the schematic SPICE
FINISH = $(PYTHON) -m icor.finish --template $(TEMPLATE) --cell $(LIBRARY)__$* --schematic $(SPICE) $< $@
ABSTRACT = $(PYTHON) -m icor.abstract --template $(TEMPLATE) --cell $(LIBRARY)__$* --schematic $(SPICE) $< $@

# the DCVSL cells as the fallback writer draws them, from the placements of the routed cells
DRAWN := build/icor_hs_drawn
# The writer finds no track assignment for dvmaj3_2 (README, Fallback writer).
DRAWN_CELLS := dvnand2_1 dvxor2_1 dvmaj3_1 dvnand2_2 dvxor2_2

# Sizing: each swept topology takes the schematic of its drive-1 cell and the
# recovered path of each drive, and every point of the width grid is laid out,
# finished and extracted once for both drives. The grid is the template's
# (icor.size bench fails on a point that has no record).
SWEEP := build/sizing
LIMITS := signoff/icor_hs.limits.toml
CORNERS := tt_025C_1v80 ss_100C_1v60
POINTS := $(foreach tree,042 057 072,$(foreach fingers,1 2,$(foreach load,042 057 072 087 102,t$(fingers)x$(tree)_l$(load))))
SIZE_SOURCES := icor/size.py icor/bench.py icor/cells.py icor/channel.py icor/record.py $(PLACE_SOURCES)
SIZING := $(SIZED:%=$(SWEEP)/%.json)

# cells with Liberty and Verilog
CHARACTERISED := dvnand2_1 dvnand2_2 tap_1
CHARACTERISE_SOURCES := icor/characterise.py icor/liberty.py icor/bench.py icor/cells.py $(TEMPLATE_SOURCES)
VERILOG_SOURCES := icor/verilog.py icor/cells.py
COMPARE_SOURCES := icor/compare.py $(CHARACTERISE_SOURCES) $(SIZE_SOURCES)
HS_LIB := $(CORNERS:%=$(HS)/lib/icor_hs__%.lib)
HS_VERILOG := $(CHARACTERISED:%=$(HS)/verilog/icor_hs__%.v)

.PHONY: all library drawn venv views refinish check-paths channel candidates source-probe place-times size size-probe mirror-probe compare test clean

all: library

library: $(HS_GDS) $(HS_LEF) $(HD_GDS) $(HD_LEF) $(RETARGET) $(HS_LIB) $(HS_VERILOG)

venv: $(STAMP)

$(STAMP): pyproject.toml constraints.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -c constraints.txt -e '.[test]'
	touch $@

# schematics and lclayout views of both libraries
define NETLISTS
build/$(1)/spice/$(1)__%.spice: cells/%.sch $(2) $$(NETLIST_SOURCES) | $$(STAMP)
	@mkdir -p $$(@D) build/$(1)/$$*
	$$(PYTHON) -m icor.netlist schematic --template $(2) --cell $$* $$< $$@

build/$(1)/%/lclayout.sp: build/$(1)/spice/$(1)__%.spice $$(NETLIST_SOURCES)
	@mkdir -p $$(@D)
	$$(PYTHON) -m icor.netlist view $$< $$@
endef
$(eval $(call NETLISTS,icor_hd,$(HD_TEMPLATE)))
$(eval $(call NETLISTS,icor_hs,$(HS_TEMPLATE)))

# source drawings, then the rows read back from each
# Only lclayout's first placement is tried, with its split, paired and
# side-by-side forms, because every source cell routes on one of them. The
# 1.14 um between the source rows needs more PathFinder iterations than the
# target's bound (210 in one round of d2s_2).
HD_ITERATIONS := 400
$(HD_ROUTED:%=$(HD)/%/raw.gds): $(HD)/%/raw.gds: $(HD)/%/lclayout.sp $(HD_TEMPLATE) $(PLACE_SOURCES)
	$(PYTHON) -m icor.place --template $(HD_TEMPLATE) --cell $* --candidates 1 --iterations $(HD_ITERATIONS) $< $(@D)

$(HD)/%/paths.json: $(HD)/gds/icor_hd__%.gds $(HD)/spice/icor_hd__%.spice $(HD_TEMPLATE) $(EULER_SOURCES)
	$(PYTHON) -m icor.euler recover --template $(HD_TEMPLATE) --cell icor_hd__$* \
	  --netlist $(HD)/spice/icor_hd__$*.spice --gds $< $@

# target drawings from the recovered rows, or from the schematic where no source exists
$(KEPT:%=$(HS)/%/raw.gds): $(HS)/%/raw.gds: $(HS)/%/lclayout.sp $(HD)/%/paths.json $(HS_TEMPLATE) $(PLACE_SOURCES)
	$(PYTHON) -m icor.place --template $(HS_TEMPLATE) --cell $* \
	  --paths $(HD)/$*/paths.json --source $(HD)/spice/icor_hd__$*.spice $< $(@D)

# sized cells: the drive-1 circuit at the committed widths, from the path with their fingers
define SIZED_CELL
$(HS)/spice/icor_hs__$(1).spice: sizing/$(1).json cells/$(2).sch $(HS_TEMPLATE) $$(SIZE_SOURCES) | $$(STAMP)
	@mkdir -p $$(@D) $(HS)/$(1)
	$$(PYTHON) -m icor.size schematic --template $(HS_TEMPLATE) --cell $(1) --sizing $$< cells/$(2).sch $$@

$(HS)/$(1)/raw.gds: $(HS)/$(1)/lclayout.sp sizing/$(1).json $$(call PATH_FILES,$(3)) $(HS_TEMPLATE) $$(PLACE_SOURCES)
	$$(PYTHON) -m icor.place --template $(HS_TEMPLATE) --cell $(1) --attempt sizing/$(1).json \
	  $$(call PATHS_OF,$(3)) $$< $$(@D)
endef
$(eval $(call SIZED_CELL,dvnand2_1,dvnand2_1,$(DRIVES_dvnand2)))
$(eval $(call SIZED_CELL,dvnand2_2,dvnand2_1,$(DRIVES_dvnand2)))

ifneq ($(HD_MISSING),)
$(HD_MISSING:%=$(HS)/%/raw.gds): $(HS)/%/raw.gds: $(HS)/%/lclayout.sp $(HS_TEMPLATE) $(PLACE_SOURCES)
	$(PYTHON) -m icor.place --template $(HS_TEMPLATE) --cell $* $< $(@D)
endif

# cells without transistors
DRAW = $(PYTHON) -m icor.draw --template $< --cell $(notdir $(@D)) $@
$(NO_TRANSISTORS:%=$(HD)/%/raw.gds): $(HD_TEMPLATE) $(DRAW_SOURCES) | $(STAMP)
	@mkdir -p $(@D)
	$(DRAW)

$(NO_TRANSISTORS:%=$(HS)/%/raw.gds): $(HS_TEMPLATE) $(DRAW_SOURCES) | $(STAMP)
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

$(HS)/lef/icor_hs_site.lef: $(HS_TEMPLATE) $(TEMPLATE_SOURCES) | $(STAMP)
	@mkdir -p $(@D)
	$(PYTHON) -m icor.template site-lef $(HS_TEMPLATE) -o $@

# outcome of every target cell
$(RETARGET): $(HS_LEF) $(HD_LEF) $(HD_PATHS) $(RETARGET_SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m icor.retarget report --source $(HD) --target $(HS) --source-site-width 460 $@ $(ROUTED) $(NO_TRANSISTORS)

# Check every recovered path against its source netlist (the dropped_break fault runs it).
check-paths: $(HD_PATHS)
	for cell in $(HD_ROUTED); do \
	  $(PYTHON) -m icor.euler check --netlist $(HD)/spice/icor_hd__$$cell.spice $(HD)/$$cell/paths.json || exit 1; \
	done

# the writer's drawings
$(DRAWN)/%/raw.gds: $(HS)/%/raw.gds $(HS_TEMPLATE) $(DRAW_SOURCES)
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
	$(PYTHON) -m icor.channel --template $(HS_TEMPLATE) --cell dvnand2_1 --jobs $(JOBS) --run 'make channel JOBS=$(JOBS)' \
	  $< build/channel build/reports/channel.csv

# Route every placement candidate of the DCVSL cells and record each. It took
# 21 minutes on six cores at d1bd570, so CI never runs it. Run it after a
# change to the placer or the router.
DCVSL := dvxor2_2 dvmaj3_2 dvmaj3_1 dvxor2_1 dvnand2_2 dvnand2_1
build/candidates/%/place.json: $(HS)/%/lclayout.sp $(HS_TEMPLATE) $(PLACE_SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m icor.place --template $(HS_TEMPLATE) --cell $* --every $< $(@D) > $(@D).out

candidates: $(DCVSL:%=build/candidates/%/place.json) icor/record.py
	@mkdir -p build/reports
	$(PYTHON) -m icor.record --run 'make candidates' build/candidates build/reports/candidates.csv $(DCVSL)

# Try the source cells that are listed as not drawable on the source template
# again, every candidate of each, with the writer after. It took minutes a
# cell at the commit that listed them, so CI never runs it. A cell that now
# draws should leave HD_MISSING.
build/source-probe/%/place.json: $(HD)/%/lclayout.sp $(HD_TEMPLATE) $(PLACE_SOURCES)
	@mkdir -p $(@D)
	-$(PYTHON) -m icor.place --template $(HD_TEMPLATE) --cell $* --every $< $(@D) > $(@D).out 2>&1
	@test -f $@

source-probe: $(HD_MISSING:%=build/source-probe/%/place.json) icor/record.py
ifneq ($(HD_MISSING),)
	@mkdir -p build/reports
	$(PYTHON) -m icor.record --run "make source-probe HD_MISSING='$(HD_MISSING)'" build/source-probe \
	  build/reports/source_probe.csv $(HD_MISSING)
else
	@echo 'make source-probe: every source cell is drawn, so there is nothing to probe'
endif

# Time icor.place on each target cell as make places it, one cell after
# another on one core (CORE), with the icor package of PLACE_TREE (this tree
# unless given), so that two commits can be timed on the same inputs. CI
# never runs it.
CORE ?= 1
PLACE_TREE ?= $(CURDIR)
PLACE_REPORT ?= build/reports/place_times.csv
PLACE_RUNS = build/place-times/$(basename $(notdir $(PLACE_REPORT)))
TOPOLOGY_dvnand2_1 := dvnand2
TOPOLOGY_dvnand2_2 := dvnand2
PLACE_ARGS = $(if $(filter $(1),$(HD_MISSING)),,$(if $(filter $(1),$(SIZED)),--attempt $(CURDIR)/sizing/$(1).json) $(call PATHS_OF,$(if $(filter $(1),$(SIZED)),$(DRIVES_$(TOPOLOGY_$(1))),$(1)),$(CURDIR)/))
CLOSE := )
place-times: $(HD_PATHS) $(ROUTED:%=$(HS)/%/lclayout.sp) | $(STAMP)
	@mkdir -p $(dir $(PLACE_REPORT)) $(PLACE_RUNS)
	( echo "# icor.place on each target cell in seconds of wall time, written by make place-times CORE=$(CORE) on one core, icor of commit $$(git -C $(PLACE_TREE) rev-parse --short HEAD)"; \
	  echo "cell,seconds,outcome"; \
	  for cell in $(ROUTED); do \
	    case $$cell in $(foreach cell,$(ROUTED),$(cell)$(CLOSE) args="$(call PLACE_ARGS,$(cell))";;) esac; \
	    start=$$(date +%s.%N); \
	    (cd $(PLACE_TREE) && PYTHONPATH=$(PLACE_TREE) taskset -c $(CORE) $(CURDIR)/$(PYTHON) -m icor.place \
	      --template $(CURDIR)/$(HS_TEMPLATE) --cell $$cell $$args $(CURDIR)/$(HS)/$$cell/lclayout.sp \
	      $(CURDIR)/$(PLACE_RUNS)/$$cell > $(CURDIR)/$(PLACE_RUNS)/$$cell.out 2>&1) || exit 1; \
	    echo "$$cell,$$(echo "$$(date +%s.%N) - $$start" | bc | xargs printf '%.1f'),$$(sed -n 's/.*"outcome": "\([a-z-]*\)".*/\1/p' $(PLACE_RUNS)/$$cell/place.json)"; \
	  done ) > $(PLACE_REPORT)
	cat $(PLACE_REPORT)

# every point of a topology's grid
define SWEEP_POINTS
$$(POINTS:%=$(SWEEP)/$(1)/%/candidate.json): $(SWEEP)/$(1)/%/candidate.json: cells/$(2).sch $(4) $(HS_TEMPLATE) $$(SIZE_SOURCES) | $$(STAMP)
	$$(PYTHON) -m icor.size layout --template $(HS_TEMPLATE) --limits $(LIMITS) --cell $(2) --point $$* \
	  $(3) $$< $$(@D)
endef
$(eval $(call SWEEP_POINTS,dvnand2,dvnand2_1,$(call PATHS_OF,$(DRIVES_dvnand2)),$(call PATH_FILES,$(DRIVES_dvnand2))))

# dvmaj3's points take the order of its routed target dvmaj3_1, as they did
# before the majority cells had source cells. CI never runs this; it measures
# the layouts of a three-high tree.
$(SWEEP)/dvmaj3/order.json: $(HS)/dvmaj3_1/placement.json $(SIZE_SOURCES) | $(STAMP)
	@mkdir -p $(@D)
	$(PYTHON) -m icor.size order $< $@
$(eval $(call SWEEP_POINTS,dvmaj3,dvmaj3_1,--paths $(SWEEP)/dvmaj3/order.json --source $(HS)/spice/icor_hs__dvmaj3_1.spice,$(SWEEP)/dvmaj3/order.json $(HS)/spice/icor_hs__dvmaj3_1.spice))

size-probe: $(POINTS:%=$(SWEEP)/dvmaj3/%/candidate.json) icor/size.py
	@mkdir -p build/reports
	$(PYTHON) -m icor.size layouts --template $(HS_TEMPLATE) --run 'make size-probe' $(SWEEP)/dvmaj3 build/reports/dvmaj3_layouts.csv

# Lay out dvnand2's two-finger points from dvnand2_1's path and its mirror
# image, the form that a topology without a drive-2 source cell takes. CI
# never runs it.
MIRROR_POINTS := $(filter t2x%,$(POINTS))
$(eval $(call SWEEP_POINTS,dvnand2-mirror,dvnand2_1,$(call PATHS_OF,dvnand2_1),$(call PATH_FILES,dvnand2_1)))

mirror-probe: $(MIRROR_POINTS:%=$(SWEEP)/dvnand2-mirror/%/candidate.json) icor/size.py
	@mkdir -p build/reports
	$(PYTHON) -m icor.size layouts --template $(HS_TEMPLATE) --run 'make mirror-probe' $(SWEEP)/dvnand2-mirror \
	  build/reports/dvnand2_mirror_layouts.csv $(MIRROR_POINTS)

# one bench a cell and corner over the points of its topology, then the table
define SWEEP_TABLE
$(SWEEP)/$(1)/%.json: $$(POINTS:%=$(SWEEP)/$(2)/%/candidate.json) $(4) $$(SIZE_SOURCES) $(LIMITS)
	@mkdir -p $$(@D)
	$$(PYTHON) -m icor.size bench --template $(HS_TEMPLATE) --limits $(LIMITS) --corner $$* --cell $(1) \
	  $(if $(4),--loaded-by $(4)) $(SWEEP)/$(2) $$@

$(SWEEP)/$(1).json: $(CORNERS:%=$(SWEEP)/$(1)/%.json) $(4) $$(SIZE_SOURCES)
	$$(PYTHON) -m icor.size choose --template $(HS_TEMPLATE) --cell $(1) --circuit $(3) $(if $(4),--loaded-by $(4)) \
	  $(SWEEP)/$(2) $(CORNERS:%=$(SWEEP)/$(1)/%.json) -o $$@
endef
# drive 1 on its own input, drive 2 on the chosen drive-1 cell
$(eval $(call SWEEP_TABLE,dvnand2_1,dvnand2,dvnand2_1,))
$(eval $(call SWEEP_TABLE,dvnand2_2,dvnand2,dvnand2_1,$(SWEEP)/dvnand2_1.json))

size: $(SIZING)

# Liberty, from the netlists that signoff extract writes with resistance

$(HS)/extracted/icor_hs__%.spice: $(HS)/gds/icor_hs__%.gds $(HS)/spice/icor_hs__%.spice signoff/icor_hs.toml
	@mkdir -p $(@D)
	signoff extract signoff/icor_hs.toml icor_hs__$* --to $(@D)

define CHARACTERISE
$(HS)/lib/$(1)/icor_hs__%.json: $(HS)/extracted/icor_hs__%.spice $(HS)/lef/icor_hs__%.lef $(HS_TEMPLATE) $(LIMITS) $$(CHARACTERISE_SOURCES)
	@mkdir -p $$(@D)
	$$(PYTHON) -m icor.characterise cell --template $(HS_TEMPLATE) --limits $(LIMITS) --corner $(1) \
	  --cell icor_hs__$$* --netlist $$< --lef $(HS)/lef/icor_hs__$$*.lef $$@

$(NO_TRANSISTORS:%=$(HS)/lib/$(1)/icor_hs__%.json): $(HS)/lib/$(1)/icor_hs__%.json: $(HS)/lef/icor_hs__%.lef $(HS_TEMPLATE) $(LIMITS) $$(CHARACTERISE_SOURCES)
	@mkdir -p $$(@D)
	$$(PYTHON) -m icor.characterise cell --template $(HS_TEMPLATE) --limits $(LIMITS) --corner $(1) \
	  --cell icor_hs__$$* --lef $$< $$@

$(HS)/lib/icor_hs__$(1).lib: $(CHARACTERISED:%=$(HS)/lib/$(1)/icor_hs__%.json) $$(CHARACTERISE_SOURCES)
	$$(PYTHON) -m icor.characterise library --limits $(LIMITS) --corner $(1) --library icor_hs $$@ \
	  $(CHARACTERISED:%=$(HS)/lib/$(1)/icor_hs__%.json)
endef
$(foreach corner,$(CORNERS),$(eval $(call CHARACTERISE,$(corner))))

# Verilog models, their delays from the typical corner
$(HS)/verilog/icor_hs__%.v: $(HS)/lib/icor_hs__$(firstword $(CORNERS)).lib $(VERILOG_SOURCES)
	$(PYTHON) -m icor.verilog --cell icor_hs__$* $< $(@D)

# The DCVSL NAND cells beside the kit's nand2_1 and and2_1, and the sizing
# table's row of dvnand2_1 checked against this second bench.
COMPARE := build/compare
COMPARED := $(foreach cell,dvnand2_1 dvnand2_2,$(HS)/gds/icor_hs__$(cell).gds $(HS)/spice/icor_hs__$(cell).spice $(HS)/lef/icor_hs__$(cell).lef)

$(COMPARE)/comparison.json: $(COMPARED) $(COMPARE_SOURCES) $(HS_TEMPLATE) $(LIMITS) | $(STAMP)
	$(PYTHON) -m icor.compare run --template $(HS_TEMPLATE) --limits $(LIMITS) $(@D)

build/reports/comparison.md: $(COMPARE)/comparison.json sizing/dvnand2_1.json $(COMPARE_SOURCES)
	$(PYTHON) -m icor.compare check $(COMPARE)/comparison.json sizing/dvnand2_1.json
	@mkdir -p $(@D)
	cp $(COMPARE)/comparison.md $@

compare: build/reports/comparison.md

# committed views
views: library $(SIZING) build/reports/comparison.md
	cp $(HS_LEF) $(HD_LEF) lef/
	mkdir -p lib verilog sizing reports
	cp $(HS_LIB) lib/
	cp $(HS_VERILOG) verilog/
	cp $(SIZING) sizing/
	cp $(RETARGET) build/reports/comparison.md reports/
	for report in channel candidates source_probe place_times place_times_0a48c45 dvmaj3_layouts dvnand2_mirror_layouts; do \
	  if [ -f build/reports/$$report.csv ]; then cp build/reports/$$report.csv reports/; fi; \
	done

# The source library is signed off on its layouts until it has Liberty.
test: library drawn size compare
	$(PYTHON) -m pytest -v -s tests
	signoff run signoff/icor_hd.toml --only drawn
	signoff run signoff/icor_hs_drawn.toml
	signoff run signoff/icor_hs.toml
	$(PYTHON) -m icor.retarget count $(RETARGET) build/signoff/icor_hs/report.json

clean:
	rm -rf build
