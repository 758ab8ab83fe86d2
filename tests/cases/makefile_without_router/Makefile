# Placement rule whose source list leaves out icor/route.py
SOURCES := icor/place.py icor/euler.py icor/draw.py icor/finish.py icor/netlist.py icor/template.py icor/sky130.py

build/inv_1/raw.gds: build/inv_1/lclayout.sp templates/hs333.py $(SOURCES)
	python -m icor.place --template templates/hs333.py --cell inv_1 $< $(@D)

build/inv_1/lclayout.sp: build/spice/inv_1.spice icor/netlist.py icor/template.py
	python -m icor.netlist view $< $@
