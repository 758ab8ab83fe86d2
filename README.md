# Icor

Icor is a library of differential cascode voltage switch logic (DCVSL) standard cells for SKY130. Each cell is drawn on a 2.72 um source template that abuts sky130_fd_sc_hd, its transistor rows are read back as generalized Euler paths, and the cell is drawn again on Icor's own 3.33 um high-speed template (icor_hs). The device widths of the target cells are chosen by exhaustive enumeration on extracted netlists, after the ASAP7 library paper ("Library Design and Optimization Methodology for ASAP7 PDK", sections 2.2 and 2.3).

So far the library holds the target template and two target cells, icor_hs__dvnand2_1 and icor_hs__tap_1. Every other part of the plan is listed in signoff/pending with its reason.

## Building and testing

You need a Debian machine with the tools below on PATH and the SKY130 kit in `$PDK_ROOT` (sky130A). Two commands do all the set-up:

| command | what it does |
|---|---|
| `make` | makes the Python environment in `.venv` and builds the library under `build/` |
| `make test` | builds what is missing, runs the tests with pytest and runs `signoff run signoff/icor_hs.toml` |

`make -j N` builds the cells in parallel. `bash .ci/run` does the same on a fresh clone, installs the Debian packages it needs and prints the pending list.

| tool | used for |
|---|---|
| Python 3.13 from Debian (`/usr/bin/python3`, with python3-venv) | the `.venv` environment with lclayout 0.0.18, klayout 0.29.12, gdstk and pytest, pinned in constraints.txt |
| xschem | LVS netlists of the schematics in cells/ |
| Magic | LEF abstracts |
| signoff | the sign-off of the library |

`signoff` is the project's sign-off. A library is signed off only when the last line that `signoff run` prints is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is on the pending list in signoff/pending, and nothing is signed off while that list holds a row.

lclayout's row ordering depends on string hashing, so the Makefile sets `PYTHONHASHSEED=0`. Two runs with another seed can give another placement of the same cell.

## Target template

templates/hs333.py is an lclayout technology file with the fields that Icor reads added to it. The SKY130 rules that the templates share are in icor/sky130.py. Icor refuses a template whose kit is not a folder under `$PDK_ROOT`.

| item | value |
|---|---|
| SITE | icor_hs_site, 0.48 x 3.33 um, in lef/icor_hs_site.lef |
| gate pitch | 0.48 um |
| rails | met1 0.48 um wide and li1 0.17 um wide, both centred on the cell edge and running from side to side, with an mcon on every site centre |
| pins | li1, on vertical tracks at 0.24 + 0.48k um from the left side; met1 pitch above them 0.37 um |
| intra-cell routing | li1 and poly; met1 carries the rails only |
| transistor rows | nfet_01v8_lvt trees 0.235 um above the bottom edge, pfet_01v8 loads 0.235 um below the top edge, L 0.15 um |
| nwell | from y = 1.595 um to 0.19 um past the top edge, 0.19 um past each side |
| nsdm, psdm | nsdm below y = 1.595 um, psdm above it, each from side to side |
| lvtn | from the bottom edge to y = 1.595 um, in every cell with an nfet |
| npc | 0.1 um around each poly contact, bridged where two come closer than 0.27 um |
| edge margins | half of each spacing rule inside the cell side: diffusion and tap 0.135, poly 0.105, licon and li1 0.085, npc 0.135 um |
| widths | 0.42 um and up on a 0.15 um step; trees 0.42, 0.57 or 0.72 um in one or two fingers, loads 0.42 to 1.02 um |
| taps | logic cells are tapless; icor_hs__tap_1 ties the nwell to VPWR and the substrate to VGND |

icor_hs__tap_1 is one site wide. Its p-tap (0.30 to 1.09 um) sits under psdm that stops 0.38 um below the logic cells' psdm, and its n-tap (2.10 to 3.03 um) under nsdm that starts 0.38 um above their nsdm, so a tap abuts any cell in either flip.

## Layout flow

Each cell is built in its own folder, build/icor_hs/CELL/, and the finished views are collected in build/icor_hs/gds, spice and lef.

| step | program | writes |
|---|---|---|
| schematic | `icor.netlist schematic` (xschem, the kit's xschemrc, `top_is_subckt 1`) | spice/icor_hs__CELL.spice, the LVS schematic |
| lclayout view | `icor.netlist view` | CELL/lclayout.sp, with NMOS and PMOS models, sizes in um and no body ports |
| place and route | `icor.place` (lclayout through its Python API) | CELL/raw.gds, placement.json, place.json |
| draw | `icor.draw` (gdstk), for cells without transistors | CELL/raw.gds |
| finish | `icor.finish` (KLayout) | gds/icor_hs__CELL.gds |
| abstract | `icor.abstract` (Magic `lef write`) | lef/icor_hs__CELL.lef |

icor.place changes lclayout in five ways at run time:

1. Both well-tap steps do nothing, because lclayout would otherwise tie the bare nwell to VPWR inside a tapless cell.
2. The router stops after 100 PathFinder iterations.
3. Icor draws the source and drain contacts before routing: a column of licons at 0.34 um pitch under a 0.17 um li1 strip, on every diffusion region whose net goes anywhere else. lclayout only draws square via enclosures, and square li1 pads do not fit between gates at 0.48 um pitch.
4. The router is wrapped. The wrapper adds conflicts between the footprints that are really drawn (via to via as well, which lclayout does not pair), gives nodes near a drawn shape to that shape's net, keeps pins on the tracks and makes a pin too dear to serve as a shortcut between two parts of a net.
5. Each poly contact gets its directional pads after routing (poly 0.27 x 0.33 um, li1 0.17 x 0.33 um), the footprints that the wrapper assumed.

After routing, lclayout's own LVS compares the drawing with the netlist, and icor.place stops on a mismatch.

icor.finish shifts the drawing right by the least multiple of 0.48 um plus 0.24 um that keeps every edge margin, which puts lclayout's pin columns on the template's tracks, and puts the right side on the next whole site. It never cuts into the drawing. It then adds the boundary and areaid.standardc, the rails and their mcons, nwell, implants, lvtn and npc, and the labels: signal pins on li1, VPWR and VGND on met1, VPB on the nwell and VNB on the substrate.

## Views and sign-off

`make views` copies the built abstracts and the site LEF into lef/. Run it after a change that moves them and commit the result. CI never runs it, and the `rebuilt` check of sign-off compares each committed LEF with the one just built.

signoff/icor_hs.toml lists all twelve cells of the library, includes the locked signoff/icor_hs.limits.toml (kind, kit and the two corners tt_025C_1v80 and ss_100C_1v60), and states `legal = "(A ^ AB) & (B ^ BB)"` for dvnand2_1, so each input pair switches together. Its one fault, tests/faults/narrow_site.patch, writes the site as 0.46 um wide, re-finishes every cell from its raw drawing with `make refinish`, and must fail `lef`.

doc/design_review.rst is the review table of the plan: each finding, its severity, its fix and the test or run that covers it.
