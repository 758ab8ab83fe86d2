# Icor

Icor is a library of differential cascode voltage switch logic (DCVSL) standard cells for SKY130. Each cell is drawn on a 2.72 um source template that abuts sky130_fd_sc_hd, its transistor rows are read back as generalized Euler paths, and the cell is drawn again on Icor's own 3.33 um high-speed template (icor_hs). The device widths of the target cells are chosen by exhaustive enumeration on extracted netlists, after the ASAP7 library paper ("Library Design and Optimization Methodology for ASAP7 PDK", sections 2.2 and 2.3).

So far Icor holds both templates, the source library icor_hd and the target library icor_hs. The target library has thirteen cells: the DCVSL gates dvnand2_1, dvxor2_1 and dvmaj3_1 with their drive-2 twins dvnand2_2, dvxor2_2 and dvmaj3_2, the rail converters s2d_1 and d2s_2, the static cells inv_1, inv_4, buf_2 and conb_1, and the tap tap_1. The source library has eleven of them: `make` does not draw dvmaj3_1 and dvmaj3_2 on the source template (see Source library). Each target cell whose source cell exists is drawn again from the rows read back from the source, and the two majority cells are placed from their schematics. Every other part of the plan is listed in signoff/pending with its reason.

## Building and testing

You need a Debian machine with the tools below on PATH and the SKY130 kit in `$PDK_ROOT` (sky130A). Two commands do all the set-up:

| command | what it does |
|---|---|
| `make` | makes the Python environment in `.venv`, builds both libraries under `build/` and writes build/reports/retarget.csv |
| `make test` | builds what is missing, runs the tests with pytest, runs `signoff run` on signoff/icor_hd.toml (`--only drawn`), signoff/icor_hs_drawn.toml and signoff/icor_hs.toml, and prints the retarget count |

`make -j N` builds the cells in parallel. `bash .ci/run` does the same on a fresh clone, installs the Debian packages it needs and prints the pending list.

| tool | used for |
|---|---|
| Python 3.13 from Debian (`/usr/bin/python3`, with python3-venv) | the `.venv` environment with lclayout 0.0.18, klayout 0.29.12, gdstk and pytest, pinned in constraints.txt |
| xschem | LVS netlists of the schematics in cells/ |
| Magic | LEF abstracts, and the extraction that reads the source cells back |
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
| met1 tracks | 0.185 + 0.37k um from the bottom edge, the kit's hs routing grid; the seven from 0.555 to 2.775 um lie between the rails |
| pins | li1, only where a pin track (0.24 + 0.48k um from the left side) crosses one of the seven met1 tracks |
| intra-cell routing | li1 and poly in both directions, and met1 in x on the seven tracks, joined to li1 by mcon |
| transistor rows | nfet_01v8_lvt trees 0.235 um above the bottom edge, pfet_01v8 loads 0.235 um below the top edge, L 0.15 um |
| nwell | from y = 1.595 um to 0.19 um past the top edge, 0.19 um past each side |
| nsdm, psdm | nsdm below y = 1.595 um, psdm above it, each from side to side |
| lvtn | from the bottom edge to y = 1.595 um, in every cell |
| npc | 0.1 um around each poly contact; gaps under 0.27 um are closed, and two contacts that meet near a corner are bridged by the box over both |
| edge margins | half of each spacing rule inside the cell side: diffusion and tap 0.135, poly 0.105, licon and li1 0.085, npc 0.135, mcon 0.095, met1 0.07 um |
| widths | 0.42 um and up on a 0.15 um step; trees 0.42, 0.57 or 0.72 um in one or two fingers, loads 0.42 to 1.02 um |
| channel | at least 1.12 um between the n and p diffusions of a swept cell (`min_channel`), which every point of the grid leaves |
| taps | logic cells are tapless; icor_hs__tap_1 ties the nwell to VPWR and the substrate to VGND |

icor_hs__tap_1 is one site wide. Its p-tap (0.505 to 1.09 um) sits under psdm that stops 0.38 um below the logic cells' psdm, and its n-tap (2.10 to 2.825 um) under nsdm that starts 0.38 um above their nsdm, so a tap abuts any cell in either flip. Along each rail the tap keeps the logic cells' implant for 0.38 um (nsdm at VGND, psdm at VPWR), and it carries lvtn like every other cell. Without these bands, two taps placed diagonally across a shared rail touch corner to corner in nsdm, psdm and lvtn, which the kit's deck reports as width and spacing faults. icor.finish refuses a tap whose tie comes within 0.505 um (0.38 + 0.125 um) of its rail.

### Met1 and pin landings

Intra-cell met1 runs in x only, on the seven free tracks, as in the kit's larger cells. Every mcon gets a met1 pad 0.29 um long in x and 0.23 um high, the shape of the kit's L1M1_PR via, so pads on neighbouring tracks always keep the 0.14 um of met1.2, and an li1 pad of 0.17 x 0.33 um, so an mcon alone still meets li.6. Magic's `lef write` puts the met1 of an internal net under OBS and the met1 of a port net into its PIN.

The block router reaches an li1 pin only through an L1M1 via whose cut lies inside the pin. A pin is therefore placed only where a pin track crosses a met1 track, and other nets keep their met1 off that track within 0.4 um of the pin in x. icor.finish checks every finished cell. Each signal pin must have one landing on its own pin track: a 0.17 um cut on a met1 track inside the pin's li1, whose 0.29 x 0.23 um met1 pad keeps 0.14 um from every other net's met1. A cell without one fails the build, and finish prints the tracks on which each pin lands.

### Channel rule

With 0.72 um trees and 1.02 um loads in one finger, 1.12 um are left between the n and p diffusions, and there the output runs, the gate contacts and the pin landings of a DCVSL cell do not all fit. `make channel` routes dvnand2_1 at all 30 points of the width grid (three tree widths in one or two fingers, five load widths) with every placement candidate and no fallback, and writes build/reports/channel.csv, which `make views` copies to reports/channel.csv. The least channel in which a point routed is recorded in the template as `min_channel`, and the sizing grid will skip every pair that leaves less.

The table below is from `taskset -c 2-7 make channel JOBS=6` at commit d1bd570 (2 min 2 s).

| channel (um) | points | routed |
|---|---|---|
| 1.12 | 0.72/1.02 in one finger and in two | two fingers only |
| 1.27 | 0.57/1.02 and 0.72/0.87, each in one finger and in two | all but 0.57/1.02 in one finger |
| 1.42 and more | the other 22 | all |

The two-finger point at 1.12 um routes, so the rule is 1.12 um and skips no point of the grid. Whether a point routes does not follow the channel alone: 0.57/1.02 in one finger fails at 1.27 um where 0.72/1.02 in two fingers routes at 1.12 um. The two one-finger points that fail are routed all the same and will stand in the sizing table as unroutable, with the router's reason.

## Source template

templates/hd272.py is the template of the source library icor_hd, drawn to abut the kit's sky130_fd_sc_hd cells. It shares the SKY130 rules, the devices and the use of met1 with the target.

| item | value |
|---|---|
| SITE | unithd, 0.46 x 2.72 um, the kit's |
| gate pitch | 0.46 um |
| rails | met1 0.48 um wide and li1 0.17 um wide, centred on the cell edge, with an mcon on every site centre |
| met1 tracks | 0.17 + 0.34k um from the bottom edge, the kit's hd routing grid; the six from 0.51 to 2.21 um lie between the rails |
| pins | li1, only where a pin track (0.23 + 0.46k um) crosses one of the six met1 tracks |
| transistor rows | 0.235 um from each rail, as in the kit's cells |
| widths | every finger 0.42 um |
| diffusion breaks | two empty columns |
| placement candidates | lclayout's first placement, then the same split into runs of three and of two devices (`split_runs`), then the paired one |
| nwell | from y = 1.305 um to 0.19 um past the top edge and each side, as in the kit's cells |
| nsdm, psdm | nsdm up to y = 1.015 um and psdm from y = 1.355 um, as in the kit's cells |
| lvtn | from y = 0.19 um to 1.015 um |
| hvtp | a band from y = 2.53 to 2.91 um across the VPWR rail, clear of the pfet channels |
| npc | as on the target, but 0.27 um from the cell side |
| taps | logic cells are tapless; icor_hd__tap_1 has its p-tap from 0.32 to 0.845 um and its n-tap from 1.525 to 2.40 um, and keeps 0.19 um of the logic implant along each rail, as the kit's tapvpwrvgnd_1 does |

The source cells are not swept, and every finger is drawn at the least width of 0.42 um. icor.netlist writes the source LVS netlist from the same schematic as the target's, with each width that the template sets listed in its title line. Wider fingers do not serve on these rows. At 0.46 um pitch a width step between neighbouring gates cannot keep both poly.7 (0.25 um of diffusion past the wider gate) and poly.4 (0.075 um from the narrower gate), which need 0.325 um of the 0.31 um between the gates, and Magic reported poly.7 on buf_2 and s2d_1 drawn with 0.55 um and 0.85 um output stages. The cross-coupled loads of the drive-2 cells take the source load width too.

One empty column at 0.46 um pitch leaves 0.24 um between the diffusions on each side of a break, where difftap.3 asks 0.27 um. A break therefore takes two empty columns on this template, and one on the target. icor.place computes the count from the pitch and the contact reach, and widens lclayout's own placements in the same way.

The implants and the nwell follow the kit's cells, so a source cell abuts a kit cell with both layers continuous. lvtn stops 0.19 um short of the rails, because a kit cell has none and two lvtn corners would otherwise meet across a rail next to it. The kit's cells carry hvtp from 1.25 um to the top edge, and the source cells have no hvt device, so two kit cells placed diagonally across VPWR with source cells beside them would meet at one hvtp corner. The hvtp band across the rail joins the kit's hvtp on both sides. The kit's npc runs to the cell side, so a source cell keeps its npc the whole 0.27 um of npc.2 away from its side. The 0.34 um met1 pitch leaves 0.11 um between the mcon pads of neighbouring tracks, so the router keeps the mcon pads of other nets clear of each pin landing's pad by the 0.14 um of met1.2.

## Cells

Every nfet is nfet_01v8_lvt and every pfet pfet_01v8, L 0.15 um. A finger is a device of its own in the schematic. A DCVSL stage's tree and loads will be swept on the width grid; until then they take the source widths of the schematic. Output stages take fixed widths, the widest pair that routes in one finger.

| cell | function | circuit | widths (um) |
|---|---|---|---|
| dvnand2_1 | Y = !(A & B), YB = A & B | cross-coupled pfet loads; Y tree A-B in series, YB tree AB and BB in parallel | trees 0.42, loads 0.42 |
| dvxor2_1 | Y = A ^ B, YB = !(A ^ B) | cross-coupled pfet loads over one differential tree | trees 0.42, loads 0.42 |
| dvmaj3_1 | Y = A&B or A&C or B&C, YB its complement | cross-coupled pfet loads over one differential tree | trees 0.42, loads 0.42 |
| dvnand2_2, dvxor2_2, dvmaj3_2 | as drive 1 | the drive-1 circuit for twice the load | trees 2 x 0.42, loads 0.87 |
| s2d_1 | Y = A, YB = !A | an inverter makes AN from A; a DCVSL stage pulls YB down from A and Y down from AN | inverter 0.72 n, 1.02 p; trees 0.42, loads 0.42 |
| d2s_2 | Y = A | a DCVSL stage restores X and XB from A and AB; an inverter of two pairs drives Y from XB | trees 0.42, loads 0.42; output 2 x (0.57 n, 1.02 p) |
| inv_1 | Y = !A | static inverter | 0.72 n, 1.02 p |
| inv_4 | Y = !A | four inverters in parallel | 4 x (0.72 n, 1.02 p) |
| buf_2 | X = A | an inverter makes AN, and an inverter of two pairs drives X | input 0.42 n, 0.57 p; output 2 x (0.72 n, 1.02 p) |
| conb_1 | HI = 1, LO = 0 | a pfet ties HI high with its gate on LO, an nfet ties LO low with its gate on HI | 0.72 n, 1.02 p |
| tap_1 | well and substrate ties | no transistors | |

dvxor2_1 and dvmaj3_1 each share one tree between Y and YB, so every input pair steers the output pulled low rather than driving two separate networks. In dvxor2_1, A and AB pull the nodes MA and MAB to ground, and the B pair above them connects Y to MA and YB to MAB when B is high, and the other way round when BB is. Y thus falls when A and B are equal. That takes six nfets, against eight in two separate trees, and every path to ground stays two devices high, as in dvnand2_1. dvmaj3_1 follows the decision diagram of the majority function: A and AB at the bottom pull MA and MAB low, the B pair decides on its own where A and B agree and otherwise hands over to node MC, and the C pair on top connects MC to YB or Y. That takes eight nfets against ten for two majority networks, and A and C each drive one gate per rail instead of two. Its stack is three devices high, so the C pair, which switches its output through one device, is the one for the latest input (the carry of an adder). In both cells the n row is one diffusion strip with no break.

A drive-2 cell has the drive-1 circuit with each tree nfet in two fingers of 0.42 um and each load in one finger of 0.87 um, the grid width nearest twice 0.42 um, so the ratio of tree to load stays that of drive 1.

d2s_2's output stage does not route at 0.72/1.02. Of the two pairs that do with 1.59 um in all, 0.57/1.02 and 0.72/0.87, it takes 0.57/1.02, the nearer to equal rise and fall.

## Layout flow

Each cell is built in its own folder, build/LIBRARY/CELL/, and the finished views are collected in build/LIBRARY/gds, spice and lef, for the source library icor_hd and the target library icor_hs alike.

| step | program | writes |
|---|---|---|
| schematic | `icor.netlist schematic` (xschem, the kit's xschemrc, `top_is_subckt 1`) | spice/icor_hs__CELL.spice, the LVS schematic |
| lclayout view | `icor.netlist view` | CELL/lclayout.sp, with NMOS and PMOS models, sizes in um and no body ports |
| place and route | `icor.place` (lclayout through its Python API), on the target with `--paths` from the source | CELL/raw.gds, placement-CANDIDATE.json, placement.json, place.json |
| draw | `icor.draw`: gdstk for cells without transistors, and the fallback writer for a transistor cell that no candidate routes | CELL/raw.gds, draw.json |
| finish | `icor.finish` (KLayout) | gds/icor_hs__CELL.gds |
| abstract | `icor.abstract` (Magic `lef write`) | lef/icor_hs__CELL.lef |
| read back (source only) | `icor.euler recover` (Magic extraction) | CELL/paths.json, paths.records.json |

icor.place tries placement candidates in turn and keeps the first that routes. The candidates are lclayout's first three placements and one with each input beside its complement (`paired`), less any that repeat an earlier one. On the source template they are lclayout's first placement, the same split into shorter diffusions (see Source library) and the paired one, and on the target a cell's recovered order comes first (see Retargeting). The paired candidate takes, among the first 200 Euler tours of the n row, the one with the most complementary pairs side by side, and pairs it with the p row that lclayout's own measures (gates shared across the rows, then wire length) rank first. lclayout starts both rows at the left side, which left the cross-coupled loads of dvmaj3_1 far from the nets they drive, so the shorter row of every candidate slides to the offset with the least distance between the mean x of each shared net in one row and in the other. place.json holds, for every candidate tried, its rows, whether it routed, the PathFinder iterations of each round, its time and the router's reason. The build stops at the first candidate that routes. `make candidates` routes every candidate of the six DCVSL cells (`icor.place --every`) and collects them in build/reports/candidates.csv, which `make views` copies to reports/candidates.csv. CI never runs it. At commit d1bd570 (`taskset -c 2-7 make -j6 candidates`, 21 min), 14 of the 21 candidates routed, the first candidate of every cell among them. dvmaj3_1 routed on its first candidate only. The paired candidate routed in dvnand2_2 and failed in dvmaj3_1, dvxor2_2 and dvmaj3_2, and in dvxor2_1 and dvnand2_1 it repeats one of lclayout's.

icor.place changes lclayout in nine ways at run time:

1. Both well-tap steps do nothing, because lclayout would otherwise tie the bare nwell to VPWR inside a tapless cell.
2. The router stops after 100 PathFinder iterations, and it reroutes at most six times (see 5).
3. Icor fits the diffusions and draws the source and drain contacts before routing: a column of licons at 0.34 um pitch under a 0.17 um li1 strip, on every diffusion region whose net goes anywhere else. lclayout only draws square via enclosures, and square li1 pads do not fit between gates at 0.48 um pitch. Where two devices of different width share a diffusion, the licons cover only the narrower device, and the wider diffusion steps back to 0.075 um from the narrower gate (poly.4). Two diffusions one empty column apart would be 0.19 um apart, so on each side of such a break the licons move to 0.215 um from the gate (licon.11) and the diffusion ends 0.04 um past them (licon.5a), which leaves the 0.27 um of difftap.3.
4. The routing grid reaches both sides of the cell, so a one-column cell such as inv_1 has three pin tracks, and it gains a row where a gate contact first clears each diffusion height (licon.14).
5. The router is wrapped. The wrapper adds conflicts between the footprints that are really drawn (via to via as well, which lclayout does not pair), gives nodes near a drawn shape to that shape's net, and drops every node that two nets claim unless it is a net's own terminal. It keeps met1 on the template's tracks and lands each pin where a pin track crosses one of them, with the 0.4 um keep-out as a conflict between the landing and other nets' met1, and another between the landing and any other net's mcon whose pad on a neighbouring track would come within 0.14 um of the landing's pad (only on the source template's 0.34 um pitch). It makes a pin too dear to serve as a shortcut between two parts of a net. PathFinder never weighs two shapes of one net against each other, so after each route the wrapper looks for shapes of one net that do not touch and break a spacing rule (licon.2 between two gate contacts, poly.2 between a poly end and a contact pad), takes away the contacts or wires that caused them, and routes again.
6. Each poly contact and mcon gets its directional pads after routing, the footprints that the wrapper assumed.
7. The view must hold exactly the cell's subcircuit, because lclayout only asserts on any other.
8. PathFinder's weight of each node's congestion history grows by 0.25 every iteration, where lclayout holds it at 1. At 1 the negotiation on dvxor2_1 circled for 100 iterations (42, 30, 132 and 89 colliding nodes after iterations 25, 50, 75 and 100). The weight is set through the cost function that PathFinder hands to the detail router, and a PathFinder without it stops the run.
9. A row with more than 200 Euler tours is placed by a bounded form of lclayout's Euler placer, which ranks the first 200 tours of each row by lclayout's own measures. lclayout's meta placer counts only 200 tours and then lets the Euler placer list all of them, which did not end within 15 minutes on the 16 nfets of dvmaj3_2, and its hierarchical placer did not end within 2 minutes.

After routing, the drawing is compared with the netlist as lclayout's own LVS does, but without its removal of extracted pins that the netlist lacks, because KLayout 0.29.12 crashed in the comparison that followed on dvxor2_1. icor.place stops on a mismatch. It prints each candidate's PathFinder iterations and time.

### Fallback writer

A transistor cell that no candidate routes is drawn by `icor.draw` from the first candidate's placement that it can draw, by a fixed recipe with the widths of the netlist. Each transistor takes one column, and the diffusions, the source and drain contacts and the gates are drawn as icor.place draws them, width steps and breaks included. Each net that joins two or more terminals takes one met1 track. Its contact strips reach the track in li1 and its gates in poly, with a poly contact, an mcon and the usual pads on the track. A contact in the outermost column may reach its track instead in li1 up the cell side, which is how one of the two outputs of a DCVSL stage passes the other's load gate. A single-gate input gets a poly contact on a track, which is its pin. The writer searches the track of every net in turn, checking each new shape against the template's spacing rules (li1, poly, met1, mcon and licon, a gate contact's 0.19 and 0.235 um from n and p diffusion, poly to diffusion and to diffusion licons) and every net's own shapes, merged, for gaps and notches. It stops after 200000 steps. A drawing is kept only if every signal pin has a landing and finish can draw its npc, and only if its transistors and nets match the netlist. It tries the rows as placed first, then the p row beside the n row with no gap and with one empty column. With cross-coupled loads above the tree, each load's gate lies beside the other output's contact, so every DCVSL cell so far could only be drawn with the rows side by side, and a writer cell is wider than a routed one.

`make drawn` draws the DCVSL cells from the placements of the routed cells into build/icor_hs_drawn, and signoff/icor_hs_drawn.toml signs them off beside the tap. Every cell of the library routes at present, so no library cell is drawn by the writer, and these drawings are the writer's check. They pass drc, abutment, lvs, pex, lef and original, each wider than the routed cell:

| cell | writer (sites) | routed (sites) |
|---|---|---|
| dvnand2_1 | 9 | 6 |
| dvxor2_1 | 11 | 8 |
| dvmaj3_1 | 13 | 10 |
| dvnand2_2 | 13 | 10 |
| dvxor2_2 | 17 | 14 |
| dvmaj3_2 | none | 18 |

The writer finds no track assignment for dvmaj3_2 from any of its four candidates, in any arrangement: its 16 nfets leave too many nets for one track each. `test_writer_draws_each_dcvsl_cell` lists it as an expected failure, which CI reports without failing.

icor.finish shifts the drawing right by the least multiple of 0.48 um plus 0.24 um that keeps every edge margin, which puts lclayout's pin columns on the template's tracks, and puts the right side on the next whole site. It never cuts into the drawing. It then adds the boundary and areaid.standardc, the rails and their mcons, nwell, implants, lvtn and npc, and the labels: signal pins on li1, VPWR and VGND on met1, VPB on the nwell and VNB on the substrate. Last, it checks that every signal pin has its landing.

## Retargeting

Every transistor cell is drawn first on the source template, finished and abstracted as icor_hd__CELL. Magic then extracts the finished source GDS in batch mode (icor/magic/extract.tcl), and `icor.euler recover` reads each transistor back from the extraction: its channel, its gate position, its gate and source and drain nodes, and the diffusion polygon of the GDS that holds its gate. It matches every extracted device with one device of the source LVS netlist under one consistent naming of the internal nets, sorts each row by x, and writes build/icor_hd/CELL/paths.json. A row is written as a generalized Euler path: the gate nets from left to right, with '0' where two neighbours lie on different diffusions, and the device names beside them.

The source cells read back as follows (reports/retarget.csv, written by `make` and committed with `make views`):

| cell | n path | p path |
|---|---|---|
| dvxor2_2 | B-B-BB-0-B-BB-BB-0-AB-AB-B-0-BB-A-A | Y-YB |
| dvxor2_1 | B-BB-B-0-BB-A-AB | YB-Y |
| dvnand2_2 | B-A-A-B-BB-BB-AB-AB | Y-YB |
| d2s_2 | A-XB-XB-0-AB | X-XB-XB-0-XB |
| s2d_1 | A-A-0-AN | A-Y-0-YB |
| dvnand2_1 | A-B-BB-AB | YB-Y |
| buf_2 | A-AN-AN | A-AN-AN |
| inv_4 | A-A-A-A | A-A-A-A |
| inv_1 | A | A |
| conb_1 | HI | LO |

icor.place checks the path against the source netlist before lclayout runs. Each run of a row between two breaks must have a way to turn every device so that each pair of neighbours faces one source or drain net. A path that fails stops the build, and the message names the devices of the run and the pair where a break would make it legal, with the words "a diffusion break is missing". Neighbours that merely share a net are not enough: in s2d_1 the devices on either side of the break share VGND, and only the direction in which each must face shows that the break is needed.

The target cell is then placed and routed with three outcomes, tried in this order:

| outcome | placement |
|---|---|
| kept | the recovered order, one column per transistor, each device turned to face its neighbours, a break as wide as the template needs, and the shorter row slid under the longer one as every candidate is |
| re-placed | lclayout's candidates and the paired one, less any equal to the kept order |
| drawn | icor.draw from the kept placement first, then from each other candidate |

The orientation of a run whose neighbours do not fix it (a single transistor, such as each row of conb_1) is not read back, and the kept placement takes the one whose right-hand net comes first in the alphabet.

build/reports/retarget.csv holds each target cell's paths, its outcome, the candidate that routed and its width in sites, and `make views` commits it as reports/retarget.csv, which sign-off compares with the built one (`rebuilt`). A target cell whose source cell is not drawn has no path, is placed from its schematic as before, and stands in the report as unrecovered. At the end of `make test`, `icor.retarget count` reads the report and the drc and lvs items of `signoff run signoff/icor_hs.toml` and prints how many of the twelve transistor cells were kept or re-placed with both clean, then every miss with its reason. tap_1 has no transistors, is drawn by design, and is outside the count. The brief's figure is ten.

The CI run of commit 8559ef5 (`.ci/run` on a clean clone, two cores) printed this count, then one line for each miss:

```
icor.retarget: 10 of 12 transistor cells kept or re-placed and clean in drc and lvs
```

| cell | outcome | routed candidate | sites (target) |
|---|---|---|---|
| dvnand2_1 | kept | kept | 6 |
| dvnand2_2 | kept | kept | 10 |
| dvxor2_1 | kept, from a source split into runs of three | kept | 9 |
| dvxor2_2 | kept, from a source split into runs of three | kept | 17 |
| d2s_2 | kept, from a source split into runs of three | kept | 7 |
| s2d_1 | kept | kept | 6 |
| buf_2 | kept | kept | 5 |
| inv_1 | kept | kept | 3 |
| inv_4 | kept | kept | 6 |
| conb_1 | re-placed | lclayout-1, the mirror image of the kept placement, which found no route in 100 iterations | 3 |
| dvmaj3_1, dvmaj3_2 | unrecovered (misses) | lclayout-1, from the schematic | 10, 18 |

The breaks that a split source brings along cost target width. Placed from their schematics as before, dvxor2_1, dvxor2_2 and d2s_2 took 8, 14 and 6 sites, against 9, 17 and 7 kept from the split sources.

### Source library

With 0.42 um devices the source rows leave 1.41 um between the n and p diffusions, against 2.02 um on the target, and lclayout's placements of the dual-rail trees do not route in it. The source template therefore gives `split_runs = (3, 2)`. After lclayout's first placement fails, icor.place tries it again split into runs of three devices, then of two, each break two columns wide, before the paired placement and the writer. dvxor2_1, dvxor2_2 and d2s_2 route split into runs of three. Only lclayout's first placement is tried on the source template, because every source cell that routes does so on it or on its split forms.

The eleven source cells pass drc, abutment beside the kit's cells, lvs, pex, lef and original in `signoff run signoff/icor_hd.toml --only drawn`. `make` does not draw the other two, listed in the Makefile as `HD_MISSING`, and each is a miss of the count:

`make source-probe` at commit 8559ef5 routed every candidate of the two (48 min under `nice make -j2` on two cores, beside other work), 100 PathFinder iterations a round:

| cell | candidates (s) | result |
|---|---|---|
| dvmaj3_1 | lclayout-1 (114), lclayout-2 (127), lclayout-3 (109), split-3 (195), split-2 (246), paired (120) | none routes, and the writer finds no track assignment |
| dvmaj3_2 | lclayout-1 (340), lclayout-2 (323), lclayout-3 (336), split-3 (1295, three rounds), split-2 (320), paired (276) | split-2 routes in 38 iterations |

dvmaj3_2 would route on the source template, but in the order that `make` uses (lclayout-1, split-3, split-2) it would take about 33 minutes on one core, against the 20 minutes that all of `.ci/run` takes now, and its kept target would carry seven breaks. dvmaj3_1 routes only with one device per diffusion (12 iterations in a probe run from a script outside the project), a form that the template does not try, because its kept target would take 15 columns where lclayout's placement takes 8. Probes of dvxor2_1's first candidate, with the router as it was before the landing rule of design review row R39, found that neither 300 PathFinder iterations, a met1 pitch of 0.37 um, cheaper poly or mcons, gate-contact pads long in x nor a coarser grid made it route in one diffusion, while the same template at 3.33 um height routed it in 35 iterations. The fallback writer fails on these cells, because it puts every gate contact on a met1 track, and only two of the six tracks lie in the channel far enough from both diffusions.

`make source-probe` writes build/reports/source_probe.csv, which `make views` commits as reports/source_probe.csv. CI never runs it.

## Views and sign-off

`make views` copies the built abstracts of both libraries and the site LEF into lef/, build/reports/retarget.csv into reports/, and the reports of `make channel`, `make candidates` and `make source-probe` into reports/ where they have been written. Run it after a change that moves them and commit the result. CI never runs it, and the `rebuilt` check of sign-off compares each committed LEF and the retarget report with the ones just built.

signoff/icor_hs.toml lists all fifteen cells of the library and includes the locked signoff/icor_hs.limits.toml (kind, kit and the two corners tt_025C_1v80 and ss_100C_1v60). It states `legal` for every dual-rail cell (`(A ^ AB) & (B ^ BB)`, with `& (C ^ CB)` for dvmaj3_1 and dvmaj3_2, and `A ^ AB` for d2s_2), so each input pair switches together. fill_1 and fill_2 are not drawn yet and stand in signoff/pending. It has two faults. tests/faults/narrow_site.patch writes the site as 0.46 um wide, re-finishes every cell from its raw drawing with `make refinish`, and must fail `lef`. tests/faults/dropped_break.patch makes icor.euler leave out the first break that it writes into a paths file, and `make check-paths`, which reads every source cell back again and checks each path against its source netlist, must print "a diffusion break is missing" (s2d_1's n row). signoff/icor_hs_drawn.toml (name icor_hs-drawn) includes the same limits and signs off the writer's drawings.

signoff/icor_hd.toml does the same for the source library under the icor_hd__ prefix, with the locked signoff/icor_hd.limits.toml and icor_hd__tap_1 as its tap. The site is the kit's unithd, so `abutment` places the source cells beside three of the kit's cells as well. CI runs it with `--only drawn` until the source library has Liberty and Verilog, and a pending row says so. Because that leaves out its `rebuilt` check, signoff/icor_hs.toml compares the committed source abstracts with the built ones as well.

doc/design_review.rst is the review table of the plan: each finding, its severity, its fix and the test or run that covers it.
