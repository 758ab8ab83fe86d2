# Icor

Icor is a library of differential cascode voltage switch logic (DCVSL) standard cells for SKY130. Each cell is drawn on a 2.72 um source template that abuts sky130_fd_sc_hd, its transistor rows are read back as generalized Euler paths, and the cell is drawn again on Icor's own 3.33 um high-speed template (icor_hs). The device widths of the target cells are chosen by exhaustive enumeration on extracted netlists, after the ASAP7 library paper ("Library Design and Optimization Methodology for ASAP7 PDK", sections 2.2 and 2.3).

So far Icor holds both templates, the source library icor_hd and the target library icor_hs. The widths of dvnand2_1 and dvnand2_2 come from the sizing sweep, and these two cells and the tap have Liberty files at both corners and Verilog models. The target library has thirteen cells: the DCVSL gates dvnand2_1, dvxor2_1 and dvmaj3_1 with their drive-2 twins dvnand2_2, dvxor2_2 and dvmaj3_2, the rail converters s2d_1 and d2s_2, the static cells inv_1, inv_4, buf_2 and conb_1, and the tap tap_1. The source library has the same thirteen cells, and each target cell is drawn again from the rows read back from its source cell. Every other part of the plan is listed in signoff/pending with its reason.

## Building and testing

You need a Debian machine with the tools below on PATH and the SKY130 kit in `$PDK_ROOT` (sky130A). Two commands do all the set-up:

| command | what it does |
|---|---|
| `make` | makes the Python environment in `.venv`, builds both libraries under `build/` with the Liberty and Verilog views of the target library, and writes build/reports/retarget.csv |
| `make test` | builds what is missing, runs the sizing sweep of dvnand2 (`make size`) and the comparison bench (`make compare`), runs the tests with pytest, runs `signoff run` on signoff/icor_hd.toml (`--only drawn`), signoff/icor_hs_drawn.toml and signoff/icor_hs.toml, and prints the retarget count |

`make -j N` builds the cells and the sweep's points in parallel. `bash .ci/run` does the same on a fresh clone (`make -j all drawn size compare`, then `make test`), checks that the tools below are on PATH, installs the Debian packages it needs and prints the pending list.

| tool | used for |
|---|---|
| Python 3.13 from Debian (`/usr/bin/python3`, with python3-venv) | the `.venv` environment with lclayout 0.0.18, klayout 0.29.12, gdstk, scipy, numpy and pytest, pinned in constraints.txt |
| xschem | LVS netlists of the schematics in cells/ |
| Magic | LEF abstracts, and the extraction that reads the source cells back |
| KLayout (`klayout`) | the kit's sky130A.lydrc deck with its front-end rules on (`icor.frontend`) |
| ngspice | the sizing benches, characterisation and the comparison bench, with the kit's models in libs.tech/combined |
| Icarus Verilog (`iverilog`, `vvp`) | a test of the Verilog models |
| signoff | the sign-off of the library, and `signoff extract`, which writes every netlist that is simulated |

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
| cell width | the gate columns plus one site, with the gates on site edges, or plus two, with the gates on site centres; each candidate is tried in both, the narrowest width in sites first |
| intra-cell routing | li1 and poly in both directions, and met1 in x on the seven tracks, joined to li1 by mcon |
| transistor rows | nfet_01v8_lvt trees 0.235 um above the bottom edge, pfet_01v8 loads 0.235 um below the top edge, L 0.15 um |
| nwell | from y = 1.595 um to 0.19 um past the top edge, 0.19 um past each side |
| nsdm, psdm | nsdm below y = 1.595 um, psdm above it, each from side to side |
| lvtn | from the bottom edge to y = 1.595 um, in every cell |
| npc | 0.1 um around each poly contact; gaps under 0.27 um are closed, and two contacts that meet near a corner are bridged by the box over both; npc keeps 0.09 um from every diffusion licon (licon.4), and a patch over a remaining fault is snapped out to the 5 nm grid |
| edge margins | half of each spacing rule inside the cell side: diffusion and tap 0.135, poly 0.105, licon and li1 0.085, npc 0.135, mcon 0.095, met1 0.07 um |
| widths | 0.42 um and up on a 0.15 um step; trees 0.42, 0.57 or 0.72 um in one or two fingers, loads 0.42 to 1.02 um |
| channel | at least 1.12 um between the n and p diffusions of a swept cell, for one-finger and two-finger trees alike (`min_channel`), which every point of the grid leaves |
| taps | logic cells are tapless; icor_hs__tap_1 ties the nwell to VPWR and the substrate to VGND |

icor_hs__tap_1 is one site wide. Its p-tap (0.505 to 1.09 um) sits under psdm that stops 0.38 um below the logic cells' psdm, and its n-tap (2.10 to 2.825 um) under nsdm that starts 0.38 um above their nsdm, so a tap abuts any cell in either flip. Along each rail the tap keeps the logic cells' implant for 0.38 um (nsdm at VGND, psdm at VPWR), and it carries lvtn like every other cell. Without these bands, two taps placed diagonally across a shared rail touch corner to corner in nsdm, psdm and lvtn, which the kit's deck reports as width and spacing faults. icor.finish refuses a tap whose tie comes within 0.505 um (0.38 + 0.125 um) of its rail.

### Cell width

A cell takes its gate columns plus one site. The gates lie on site edges, so the outer gates sit 0.48 um from the cell sides and the pin tracks fall between the gates. At each row end the contacts move in to 0.215 um from the gate centre (licon.11) and the diffusion ends 0.04 um past them (licon.5a), with 0.06 um of enclosure along y (licon.5c). The outer diffusion then ends 0.34 um from its gate, and with the 0.135 um kept inside the cell it needs 0.475 um to the side. inv_1 is two sites wide, and inv_4 five.

A contact strip that moved in lies 0.025 um beside the pin track, so its li1 is drawn over the track as well (0.195 um wide), and a pin on that track holds its landing cut. The router drops every node whose shapes would come nearer a cell side than their edge margins, npc around a gate contact included, so no shape leaves the frame. A candidate can also be placed in its gate columns plus two sites, as lclayout draws it, with the gates on site centres, and icor.finish moves it by 0.24 um so that its pins, which then lie on the gate columns, reach the pin tracks. In that frame each side lies half a site outside lclayout's, and the router keeps the same margins from it, so a gate contact beyond the outer gate cannot widen the cell by a site. The candidates and the two frames are tried in order of width in sites (see Retargeting), so a candidate in columns plus two comes before a wider one in columns plus one. reports/retarget.csv gives every cell's gate columns, its frame and its width, and the report fails on a routed cell whose width is not its columns plus its frame, and on a source cell whose width is not its columns plus two.

### Met1 and pin landings

Intra-cell met1 runs in x only, on the seven free tracks, as in the kit's larger cells. Every mcon gets a met1 pad 0.29 um long in x and 0.23 um high, the shape of the kit's L1M1_PR via, so pads on neighbouring tracks always keep the 0.14 um of met1.2, and an li1 pad of 0.17 x 0.33 um, so an mcon alone still meets li.6. Magic's `lef write` puts the met1 of an internal net under OBS and the met1 of a port net into its PIN.

The block router reaches an li1 pin only through an L1M1 via whose cut lies inside the pin. A pin is therefore placed only where a pin track crosses a met1 track, and other nets keep their met1 off that track within 0.4 um of the pin in x. icor.finish checks every finished cell. Each signal pin must have one landing on its own pin track: a 0.17 um cut on a met1 track inside the pin's li1, whose 0.29 x 0.23 um met1 pad keeps 0.14 um from every other net's met1. A cell without one fails the build, and finish prints the tracks on which each pin lands.

### Channel rule

With 0.72 um trees and 1.02 um loads in one finger, 1.12 um are left between the n and p diffusions, and there the output runs, the gate contacts and the pin landings of a DCVSL cell do not all fit. `make channel` routes dvnand2_1 at all 30 points of the width grid (three tree widths in one or two fingers, five load widths) with every placement candidate and no fallback, and writes build/reports/channel.csv, which `make views` copies to reports/channel.csv. The template records in `min_channel` a least channel for each finger count of the trees, and the sizing grid skips a pair that leaves less. A limit forbids only channels at which every measured point of its finger count failed, because one-finger points have failed at 1.27 um where two-finger points routed at 1.12 um. `icor.channel` prints the least channel that routed and the widest that failed for each finger count.

With lclayout's search, at commit d1bd570 (`taskset -c 2-7 make channel JOBS=6`, 2 min 2 s), 28 of the 30 points routed. 0.57/1.02 and 0.72/1.02 in one finger, at 1.27 and 1.12 um, did not, while 0.72/1.02 in two fingers routed at 1.12 um. With the compiled router (`make channel JOBS=6` at commit 50818cb, 210 core-seconds, about 40 s on six cores), all 30 route, each on lclayout's first or second candidate, so the least channel that routed is 1.12 um for both finger counts and the rule skips no point of the grid. Whether a point routes does not follow the channel alone, and the sweep places each point from a recovered path before lclayout's candidates and in the narrower frame first: there, 0.57/1.02 and 0.72/1.02 in one finger still find no route (see Sizing).

## Source template

templates/hd272.py is the template of the source library icor_hd, drawn to abut the kit's sky130_fd_sc_hd cells. It shares the SKY130 rules, the devices and the use of met1 with the target.

| item | value |
|---|---|
| SITE | unithd, 0.46 x 2.72 um, the kit's |
| gate pitch | 0.46 um |
| rails | met1 0.48 um wide and li1 0.17 um wide, centred on the cell edge, with an mcon on every site centre |
| met1 tracks | 0.17 + 0.34k um from the bottom edge, the kit's hd routing grid; the six from 0.51 to 2.21 um lie between the rails |
| pins | li1, only where a pin track (0.23 + 0.46k um) crosses one of the six met1 tracks |
| transistor rows | 0.37 um from each rail, 0.135 um further in than the kit's, leaving 1.14 um between the n and p diffusions |
| widths | every finger 0.42 um |
| diffusion breaks | two empty columns |
| cell width | the gate columns plus two sites; an outer gate needs 0.47 um to its side, 10 nm more than one site |
| placement candidates | lclayout's first placement, then the same split into runs of three and of two devices (`split_runs`), then the paired one, then the first with its rows free to stand side by side (`apart`); the rows of each slide against each other to part gates of different nets (`slide = 'gates'`) |
| PathFinder iterations | 400 a round (`HD_ITERATIONS` in the Makefile) |
| nwell | from y = 1.305 um to 0.19 um past the top edge and each side, as in the kit's cells |
| nsdm, psdm | nsdm up to y = 1.015 um and psdm from y = 1.355 um, as in the kit's cells |
| lvtn | from y = 0.19 um to 1.015 um, 0.18 um past the nfet channels |
| hvtp | a band from y = 2.53 to 2.91 um across the VPWR rail, 0.18 um from the pfet channels |
| npc | as on the target, but 0.27 um from the cell side |
| taps | logic cells are tapless; icor_hd__tap_1 has its p-tap from 0.32 to 0.845 um and its n-tap from 1.525 to 2.40 um, and keeps 0.19 um of the logic implant along each rail, as the kit's tapvpwrvgnd_1 does |

The source cells are not swept, and every finger is drawn at the least width of 0.42 um. icor.netlist writes the source LVS netlist from the same schematic as the target's, with each width that the template sets listed in its title line. Wider fingers do not serve on these rows. At 0.46 um pitch a width step between neighbouring gates cannot keep both poly.7 (0.25 um of diffusion past the wider gate) and poly.4 (0.075 um from the narrower gate), which need 0.325 um of the 0.31 um between the gates, and Magic reported poly.7 on buf_2 and s2d_1 drawn with 0.55 um and 0.85 um output stages. The cross-coupled loads of the drive-2 cells take the source load width too.

One empty column at 0.46 um pitch leaves 0.24 um between the diffusions on each side of a break, where difftap.3 asks 0.27 um. A break therefore takes two empty columns on this template, and one on the target. icor.place computes the count from the pitch and the contact reach, and widens lclayout's own placements in the same way.

The implants and the nwell follow the kit's cells, so a source cell abuts a kit cell with both layers continuous. lvtn stops 0.19 um short of the rails, because a kit cell has none and two lvtn corners would otherwise meet across a rail next to it. The kit's cells carry hvtp from 1.25 um to the top edge, and the source cells have no hvt device, so two kit cells placed diagonally across VPWR with source cells beside them would meet at one hvtp corner. The hvtp band across the rail joins the kit's hvtp on both sides.

Both bands fix where the rows can lie. lvtn must enclose each nfet_01v8_lvt channel by 0.18 um (lvtn.4b), and the hvtp band must keep 0.18 um from every pfet channel outside it (hvtp.4). At the kit's 0.235 um from the rails, lvtn would enclose the channels by 0.045 um and the band would come within 0.045 um of them. Neither band can move towards its rail. lvtn that reached nearer VGND than 0.19 um would come within lvtn.2's 0.38 um of the lvtn of a source cell across the rail, and lvtn that joined it there would meet it at a single corner where two source cells sit diagonally across the rail with kit cells beside them. The band must be 0.38 um high (hvtp.1) where two source cells face each other across VPWR. The rows therefore start 0.37 um (0.19 + 0.18) from each rail. The kit's npc runs to the cell side, so a source cell keeps its npc the whole 0.27 um of npc.2 away from its side. The 0.34 um met1 pitch leaves 0.11 um between the mcon pads of neighbouring tracks, so the router keeps the mcon pads of other nets clear of each pin landing's pad by the 0.14 um of met1.2.

## Cells

Every nfet is nfet_01v8_lvt and every pfet pfet_01v8, L 0.15 um. A finger is a device of its own in the schematic. The trees and loads of dvnand2_1 and dvnand2_2 take the widths of their sizing tables (see Sizing). The other DCVSL stages are not swept yet and take the source widths of the schematic. Output stages take fixed widths, the widest pair that routes in one finger.

| cell | function | circuit | widths (um) |
|---|---|---|---|
| dvnand2_1 | Y = !(A & B), YB = A & B | cross-coupled pfet loads; Y tree A-B in series, YB tree AB and BB in parallel | trees 0.72, loads 0.42 (sizing/dvnand2_1.json) |
| dvxor2_1 | Y = A ^ B, YB = !(A ^ B) | cross-coupled pfet loads over one differential tree | trees 0.42, loads 0.42 |
| dvmaj3_1 | Y = A&B or A&C or B&C, YB its complement | cross-coupled pfet loads over one differential tree | trees 0.42, loads 0.42 |
| dvnand2_2 | as drive 1 | the drive-1 circuit in two fingers, sized for twice the load | trees 2 x 0.72, loads 0.72 (sizing/dvnand2_2.json) |
| dvxor2_2, dvmaj3_2 | as drive 1 | the drive-1 circuit for twice the load | trees 2 x 0.42, loads 0.87 |
| s2d_1 | Y = A, YB = !A | an inverter makes AN from A; a DCVSL stage pulls YB down from A and Y down from AN | inverter 0.72 n, 1.02 p; trees 0.42, loads 0.42 |
| d2s_2 | Y = A | a DCVSL stage restores X and XB from A and AB; an inverter of two pairs drives Y from XB | trees 0.42, loads 0.42; output 2 x (0.57 n, 1.02 p) |
| inv_1 | Y = !A | static inverter | 0.72 n, 1.02 p |
| inv_4 | Y = !A | four inverters in parallel | 4 x (0.72 n, 1.02 p) |
| buf_2 | X = A | an inverter makes AN, and an inverter of two pairs drives X | input 0.42 n, 0.57 p; output 2 x (0.72 n, 1.02 p) |
| conb_1 | HI = 1, LO = 0 | a pfet ties HI high with its gate on LO, an nfet ties LO low with its gate on HI | 0.72 n, 1.02 p |
| tap_1 | well and substrate ties | no transistors | |

dvxor2_1 and dvmaj3_1 each share one tree between Y and YB, so every input pair steers the output pulled low rather than driving two separate networks. In dvxor2_1, A and AB pull the nodes MA and MAB to ground, and the B pair above them connects Y to MA and YB to MAB when B is high, and the other way round when BB is. Y thus falls when A and B are equal. That takes six nfets, against eight in two separate trees, and every path to ground stays two devices high, as in dvnand2_1. dvmaj3_1 follows the decision diagram of the majority function: A and AB at the bottom pull MA and MAB low, the B pair decides on its own where A and B agree and otherwise hands over to node MC, and the C pair on top connects MC to YB or Y. That takes eight nfets against ten for two majority networks, and A and C each drive one gate per rail instead of two. Its stack is three devices high, so the C pair, which switches its output through one device, is the one for the latest input (the carry of an adder). In both cells the n row is one diffusion strip with no break.

Until its topology is swept, a drive-2 cell has the drive-1 circuit with each tree nfet in two fingers of 0.42 um and each load in one finger of 0.87 um, the grid width nearest twice 0.42 um, so the ratio of tree to load stays that of drive 1. A swept drive-2 cell is the drive-1 circuit at the widths of its own table.

d2s_2's output stage does not route at 0.72/1.02. Of the two pairs that do with 1.59 um in all, 0.57/1.02 and 0.72/0.87, it takes 0.57/1.02, the nearer to equal rise and fall.

## Layout flow

Each cell is built in its own folder, build/LIBRARY/CELL/, and the finished views are collected in build/LIBRARY/gds, spice and lef, for the source library icor_hd and the target library icor_hs alike.

| step | program | writes |
|---|---|---|
| schematic | `icor.netlist schematic` (xschem, the kit's xschemrc, `top_is_subckt 1`), or `icor.size schematic` for a sized cell | spice/icor_hs__CELL.spice, the LVS schematic |
| lclayout view | `icor.netlist view` | CELL/lclayout.sp, with NMOS and PMOS models, sizes in um and no body ports |
| place and route | `icor.place` (lclayout through its Python API, with the router of `icor.route`), on the target with `--paths` from the source | CELL/raw.gds, placement-CANDIDATE.json, placement.json, place.json |
| draw | `icor.draw`: gdstk for cells without transistors, and the fallback writer for a transistor cell that no candidate routes | CELL/raw.gds, draw.json |
| finish | `icor.finish` (KLayout) | gds/icor_hs__CELL.gds |
| abstract | `icor.abstract` (Magic `lef write`) | lef/icor_hs__CELL.lef |
| read back (source only) | `icor.euler recover` (Magic extraction) | CELL/paths.json, paths.records.json |

icor.place tries placement candidates in turn and keeps the first that routes. The candidates are lclayout's first three placements and one with each input beside its complement (`paired`), less any that repeat an earlier one. On the source template they are lclayout's first placement, the same split into shorter diffusions and the paired one, then the first placement with its rows side by side (see Source library), and on the target the recovered orders come first and every candidate is tried in each frame in order of width (see Retargeting). The paired candidate takes, among the first 200 Euler tours of the n row, the one with the most complementary pairs side by side, and pairs it with the p row that lclayout's own measures (gates shared across the rows, then wire length) rank first. lclayout starts both rows at the left side, which left the cross-coupled loads of dvmaj3_1 far from the nets they drive, so the shorter row of every candidate slides to the offset with the least distance between the mean x of each shared net in one row and in the other. On the source template the rows slide instead to part the gates of different nets (see Source library). place.json holds, for every candidate tried, its frame, its rows, whether it routed, the PathFinder iterations of each round, its time and the router's reason. The build stops at the first candidate that routes. `make candidates` routes every candidate of the six DCVSL cells (`icor.place --every`) and collects them in build/reports/candidates.csv, which `make views` copies to reports/candidates.csv. CI never runs it. At commit b7292d7 (`make -j6 source-probe candidates` on six cores, 43 s for both), 17 of the 23 candidates routed. dvmaj3_1 routed on its paired candidate only (45 PathFinder iterations), and dvmaj3_2 on lclayout's first and third (85), which are the same rows. dvxor2_2 routed on three of four, and every candidate of dvxor2_1, dvnand2_1 and dvnand2_2 routed. dvnand2_1 was drawn in two fingers at that commit, so its candidates were those of dvnand2_2. The same probe at commit d1bd570, with lclayout's search, took 21 minutes and routed 14 of 21.

icor.place changes lclayout in eleven ways at run time:

1. Both well-tap steps do nothing, because lclayout would otherwise tie the bare nwell to VPWR inside a tapless cell.
2. The router stops after 100 PathFinder iterations (400 on the source template), and it reroutes at most six times (see 5).
3. Icor fits the diffusions and draws the source and drain contacts before routing: a column of licons at 0.34 um pitch under a 0.17 um li1 strip, on every diffusion region whose net goes anywhere else. lclayout only draws square via enclosures, and square li1 pads do not fit between gates at 0.48 um pitch. Where two devices of different width share a diffusion, the licons cover only the narrower device, and the wider diffusion steps back to 0.075 um from the narrower gate (poly.4). Two diffusions one empty column apart would be 0.19 um apart, so on each side of such a break the licons move to 0.215 um from the gate (licon.11) and the diffusion ends 0.04 um past them (licon.5a), which leaves the 0.27 um of difftap.3. In a cell drawn in its gate columns plus one site the row ends are drawn the same way (see Cell width).
4. The routing grid reaches both sides of the cell, so a one-column cell such as inv_1 has three pin tracks, and it gains a row where a gate contact first clears each diffusion height (licon.14).
5. The router is wrapped. The wrapper adds conflicts between the footprints that are really drawn (via to via as well, which lclayout does not pair), gives nodes near a drawn shape to that shape's net, and drops every node that two nets claim unless it is a net's own terminal. It keeps met1 on the template's tracks and lands each pin where a pin track crosses one of them, with the 0.4 um keep-out as a conflict between the landing and other nets' met1, and another between the landing and any other net's mcon whose pad on a neighbouring track would come within 0.14 um of the landing's pad (only on the source template's 0.34 um pitch). It makes a pin too dear to serve as a shortcut between two parts of a net. PathFinder never weighs two shapes of one net against each other, so after each route the wrapper looks for shapes of one net that do not touch and break a spacing rule (licon.2 between two gate contacts, poly.2 between a poly end and a contact pad), takes away the contacts or wires that caused them, and routes again. A poly neck narrower than poly.1a, where two pads of one net meet only near a corner, counts as such a fault too, and a poly gap of one net is filled only where the fill runs along at least 0.15 um of both edges, because a shorter fill left a 0.09 um neck in buf_2 (design review Y5). The net's poly is checked again with its fills, up to three passes, because the fills of separate gaps can ring a hole that none of them covers (design review F7).
6. Each poly contact and mcon gets its directional pads after routing, the footprints that the wrapper assumed.
7. The view must hold exactly the cell's subcircuit, because lclayout only asserts on any other.
8. lclayout's PathFinder and corner-cost wrapper are replaced by Icor's own in icor.route (see Router). The weight of each node's congestion history grows by 0.25 every iteration, where lclayout holds it at 1. At 1 the negotiation on dvxor2_1 circled for 100 iterations (42, 30, 132 and 89 colliding nodes after iterations 25, 50, 75 and 100).
9. A row with more than 200 Euler tours, or a cell whose rows give more than 10,000 pairs, is placed by a bounded form of lclayout's Euler placer. Each row's orders come from its first 200 tours, found once. Up to 10,000 pairs of n and p rows are ranked by lclayout's own measures. Past that, each side keeps its best rows by their own wire length and input order, as many as the bound allows, and each row kept also meets the first row of the other side with the same gates in the same order, which is where a static cell's gates line up. lclayout's meta placer counts only 200 tours and then lets the Euler placer list all of them, which did not end within 15 minutes on the 16 nfets of dvmaj3_2, and its hierarchical placer did not end within 2 minutes. A static mirror adder of 14 nfets and 14 pfets (tests/cases/mirror_adder_view.sp) has 1,200 orders in each row, 10,004 pairs are ranked, and it reaches the router in about 15 s.
10. lclayout checks its routing graph against the drawn shapes one point or edge at a time (`remove_illegal_routing_edges`, `interacting`, `inside`, `edges_inside`). icor.route makes the same checks on all points of a layer at once, with the same KLayout region operations, and tests compare them with lclayout's on points just inside and just past each margin.
11. Pieces of the routing graph that hold no terminal are dropped before lclayout checks that the graph is connected. Every wire edge of lclayout's graph carries a loop on its first node, so its pruning of dead ends never removes such a piece. On the 2.72 um rows the poly row between each rail and its diffusion is one, and without the drop every source cell fails with "Routing graph is not connected".

After routing, the drawing is compared with the netlist as lclayout's own LVS does, but without its removal of extracted pins that the netlist lacks, because KLayout 0.29.12 crashed in the comparison that followed on dvxor2_1. icor.place stops on a mismatch. It prints each candidate's PathFinder iterations and time.

### Router

icor.route routes a placed cell. Its PathFinder follows lclayout's PathFinderGraphRouter cost for cost: a node costs (1 + h w)(10 p + 1)(1 - s) and an arc b s, where h counts the iterations in which the node collided, w is the history weight, p counts the nets that use or block the node in this iteration, b is the arc's weight over the mean of the real arcs and s is the net's slack ratio. Every net is routed again on the base costs around the others once the nets stop colliding. Corners cost as lclayout's HVGraphRouter makes them cost: each node with arcs of two orientations is split into one node per orientation and one without, joined by arcs of the corner cost. lclayout's wrapper never hands its penalty on, so every cell so far was routed with a corner cost of 1, and the template keeps 1. A test compares the split graph with lclayout's, node for node.

The search runs in compiled code. The split graph is built once per routing round as arrays, and each net's node and arc costs are evaluated as arrays on every search. A net's tree grows from its first terminal, one nearest terminal at a time, as lclayout grows it. Each step is one run of `scipy.sparse.csgraph.dijkstra` from a root joined to every node of the tree, each at the node's own cost, which is where lclayout starts its search from a tree node. The path is traced back along the predecessors that Dijkstra found. lclayout instead walks to the neighbour nearest the tree, which can be a dearer path, and its heap breaks ties in its own order, so paths can differ between the two. A test routes two paths of equal length and unequal cost, given in both orders, and finds lclayout's cost. The tree weights that set the slack ratios are summed one arc at a time in float64, as lclayout sums them. With a pairwise sum instead, which differs in the last bits, dvmaj3_2 lost its route, because a route that settles after 85 of 100 iterations is that close to the bound.

The conflict sets are built once per round as a sparse matrix. A clash between two footprints depends only on their layers and offset, so each offset within 0.8 um is tried once and then looked up at every node of the layer at once. The iteration bound stays 100 PathFinder iterations a round.

`make place-times` times icor.place on each target cell as `make` places it, one cell after another on one core (`CORE`), and writes build/reports/place_times.csv. With `PLACE_TREE` it runs the icor package of another checkout on the same inputs and `PLACE_REPORT` names its report. `make views` commits both as reports/place_times.csv and reports/place_times_0a48c45.csv. CI never runs it. The two runs below placed the same netlists from the same recovered paths, those that the compiled router draws: 0a48c45 on core 6 and 253f327 on core 7, each beside a build or `make test` on other cores.

| cell | outcome | 0a48c45, lclayout's search (s) | 253f327, compiled (s) | ratio |
|---|---|---|---|---|
| dvxor2_2 | kept | 46.4 | 15.0 | 3.1 |
| dvmaj3_2 | re-placed | 615.5 | 33.8 | 18.2 |
| dvmaj3_1 | kept | 332.0 | 7.3 | 45.5 |
| dvxor2_1 | kept | 24.6 | 4.9 | 5.0 |
| dvnand2_2 | kept | 13.5 | 3.9 | 3.5 |
| d2s_2 | kept | 9.8 | 3.5 | 2.8 |
| s2d_1 | kept | 10.3 | 3.6 | 2.9 |
| dvnand2_1 | kept | 12.9 | 3.7 | 3.5 |
| buf_2 | kept | 10.0 | 4.7 | 2.1 |
| inv_4 | kept | 6.6 | 3.6 | 1.8 |
| inv_1 | kept | 2.1 | 1.8 | 1.2 |
| conb_1 | re-placed | 6.1 | 2.8 | 2.2 |
| all twelve | | 1089.8 | 88.6 | 12.3 |

dvmaj3_2 and dvmaj3_1 take most of the old router's time: their kept orders, with the breaks of the split sources, ran 100 iterations at several seconds each before dvmaj3_2 was re-placed, and dvmaj3_1's kept order needed four rounds. The compiled router's floor is lclayout's own work and Python's start, about 2 s a cell.

### Fallback writer

A transistor cell that no candidate routes is drawn by `icor.draw` from the first candidate's placement that it can draw, by a fixed recipe with the widths of the netlist. Each transistor takes one column, and the diffusions, the source and drain contacts and the gates are drawn as icor.place draws them, width steps and breaks included. Each net that joins two or more terminals takes one met1 track. Its contact strips reach the track in li1 and its gates in poly, with a poly contact, an mcon and the usual pads on the track. A contact in the outermost column may reach its track instead in li1 up the cell side, which is how one of the two outputs of a DCVSL stage passes the other's load gate. A single-gate input gets a poly contact on a track, which is its pin. The writer searches the track of every net in turn, checking each new shape against the template's spacing rules (li1, poly, met1, mcon and licon, a gate contact's 0.19 and 0.235 um from n and p diffusion, poly to diffusion and to diffusion licons) and every net's own shapes, merged, for gaps and notches. It stops after 200000 steps. A drawing is kept only if every signal pin has a landing and finish can draw its npc, and only if its transistors and nets match the netlist. It tries the rows as placed first, then the p row beside the n row with no gap and with one empty column. With cross-coupled loads above the tree, each load's gate lies beside the other output's contact, so every DCVSL cell so far could only be drawn with the rows side by side, and a writer cell is wider than a routed one.

`make drawn` draws the DCVSL cells from the placements of the routed cells into build/icor_hs_drawn, and signoff/icor_hs_drawn.toml signs them off beside the tap. Every cell of the library routes at present, so no library cell is drawn by the writer, and these drawings are the writer's check. They pass drc, abutment, lvs, pex, lef and original, each wider than the routed cell:

| cell | writer (sites) | routed (sites) |
|---|---|---|
| dvnand2_1 | 9 | 6 |
| dvxor2_1 | 11 | 8 |
| dvmaj3_1 | 13 | 10 |
| dvnand2_2 | 13 | 9 |
| dvxor2_2 | 17 | 14 |
| dvmaj3_2 | none | 18 |

These are the widths that `make -j8 all drawn size compare` built on the tree committed as d7963d1, where the writer draws from the placements of the compacted and re-placed cells. The writer keeps the gate columns plus two sites: it draws each outer contact half a pitch from its gate, as lclayout does, and it has not been moved to the narrower frame.

The writer finds no track assignment for dvmaj3_2 from any of its four candidates, in any arrangement: its 16 nfets leave too many nets for one track each. `test_writer_draws_each_dcvsl_cell` lists it as an expected failure, which CI reports without failing.

icor.finish shifts the drawing right until its pins lie on the template's pin tracks and every edge margin is kept, and puts the right side on the next whole site. A cell drawn in its gate columns plus one site needs no shift. One drawn in two, or by the writer, has its pins on the gate columns and moves by 0.24 um plus the least multiple of 0.48 um that keeps the margins. A cell without pins (tap_1) moves as the latter. Pins on two different tracks of the pitch stop the build. It never cuts into the drawing. It then adds the boundary and areaid.standardc, the rails and their mcons, nwell, implants, lvtn and npc, and the labels: signal pins on li1, VPWR and VGND on met1, VPB on the nwell and VNB on the substrate. Last, it checks that every signal pin has its landing.

## Retargeting

Every transistor cell is drawn first on the source template, finished and abstracted as icor_hd__CELL. Magic then extracts the finished source GDS in batch mode (icor/magic/extract.tcl), and `icor.euler recover` reads each transistor back from the extraction: its channel, its gate position, its gate and source and drain nodes, and the diffusion polygon of the GDS that holds its gate. It matches every extracted device with one device of the source LVS netlist under one consistent naming of the internal nets, sorts each row by x, and writes build/icor_hd/CELL/paths.json. A row is written as a generalized Euler path: the gate nets from left to right, with '0' where two neighbours lie on different diffusions, the device names beside them, and the net of the diffusion on the left and on the right of each gate (`left` and `right`). Magic lists the two terminals of a device with a vertical gate from left to right, and a test reads back s2d_1 and its mirror image to hold it to that. Two neighbours on one diffusion must face one net, and a read-back where they do not fails. A paths file without the facing nets, or with a break in only some of its lists, is refused.

The source cells read back as follows (reports/retarget.csv, written by `make` and committed with `make views`). A closed break is one whose facing nets are one net, so the target closes it (see below):

| cell | n path | p path | breaks that the compacted order closes |
|---|---|---|---|
| dvxor2_2 | B-B-BB-B-BB-BB-AB-AB-B-BB-A-A | Y-YB | none |
| dvmaj3_2 | C-C-CB-BB-BB-CB-BB-A-A-B-B-BB-B-AB-AB-B | Y-YB | none |
| dvmaj3_1 | B-C-B-0-BB-CB-BB-0-A-AB | Y-YB | 2 of 2 |
| dvxor2_1 | B-BB-B-0-BB-A-AB | YB-Y | 1 of 1 |
| dvnand2_2 | B-A-A-B-BB-BB-AB-AB | Y-YB | none |
| d2s_2 | A-XB-XB-AB | X-XB-XB-XB | none |
| s2d_1 | A-A-0-AN | A-Y-0-YB | 0 of 2 |
| dvnand2_1 | A-B-BB-0-AB | YB-Y | 1 of 1 |
| buf_2 | A-AN-AN | A-AN-AN | none |
| inv_4 | A-A-A-0-A | A-A-A-0-A | 2 of 2 |
| inv_1 | A | A | none |
| conb_1 | HI | LO | none |

icor.place checks the path against the source netlist before lclayout runs. Each run of a row between two breaks must have a way to turn every device so that each pair of neighbours faces one source or drain net. A path that fails stops the build, and the message names the devices of the run and the pair where a break would make it legal, with the words "a diffusion break is missing". Neighbours that merely share a net are not enough: in s2d_1 the devices on either side of the break share VGND, and only the direction in which each must face shows that the break is needed.

Many source rows carry breaks that only the source needed, because a source cell that did not route in one diffusion was split into runs of three or two devices. On the target a break is closed where the two nets that face it in the recovered row are one net, and the gate order stays as recovered (the compacted order). dvnand2_1's A-B-BB-0-AB has YB on both sides of its break and closes to A-B-BB-AB. A break whose facing nets differ always stays, even where the two devices share a net on their other sides: s2d_1's MNA faces YB at its break and MNAN faces VGND, so A-A-0-AN keeps its break, and so does its p row (YB against VPWR). The compacted rows go through the same path check, and compacted rows that fail it are logged and left out, so that the rows are placed as recovered.

The target cell is then placed and routed with three outcomes:

| outcome | candidates |
|---|---|
| kept | the compacted order (`compacted`) and the order as recovered (`kept`), one column per transistor, each device turned to face its neighbours, a break as wide as the template needs, and the shorter row slid under the longer one as every candidate is |
| re-placed | lclayout's candidates and the paired one, less any with the gate order and orientation of either kept order |
| drawn | icor.draw from the first candidate tried, then from each other candidate |

Every pair of candidate and frame is one attempt, and the attempts are routed in increasing width in sites (gate columns plus frame). On equal width the compacted order comes first, then the order as recovered, then the re-placed candidates in their own order. The first attempt that routes is the cell. A compacted row one site narrower in columns plus two than the recovered row in columns plus one is therefore routed in columns plus two first. The sizing sweep lays out every point with this routine, and a sized cell routes exactly the attempt that its chosen point recorded (see Sizing).

The facing nets decide only which breaks close. A kept placement turns each run as the path check does, so a run whose neighbours do not fix its orientation (a single transistor, such as each row of conb_1) takes the orientation whose right-hand net comes first in the alphabet, whichever way the source drew it.

build/reports/retarget.csv holds each target cell's recovered paths, its outcome, the candidate that routed, the breaks that it closed, its gate columns, its frame and its width in sites, and the gate columns and width of its source cell (in source sites), and `make views` commits it as reports/retarget.csv, which sign-off compares with the built one (`rebuilt`). A target cell whose source cell is not drawn has no path, is placed from its schematic as before, and stands in the report as unrecovered. At the end of `make test`, `icor.retarget count` reads the report and the drc and lvs items of `signoff run signoff/icor_hs.toml` and prints how many of the twelve transistor cells were kept or re-placed with both clean, then every miss with its reason. tap_1 has no transistors, is drawn by design, and is outside the count. The brief's figure is ten.

With the source rows 0.37 um from the rails, `make -j8 all drawn size compare` on the tree committed as 76833a2 built these cells, and `make test` ends with this count, with no miss:

```
icor.retarget: 12 of 12 transistor cells kept or re-placed and clean in drc and lvs
```

| cell | outcome | routed candidate | breaks closed | gate columns | frame (sites) | sites | sites at 4efc87e |
|---|---|---|---|---|---|---|---|
| dvnand2_1 | kept | compacted, at the chosen one-finger point | 1 | 4 | 2 | 6 | 10 |
| dvnand2_2 | kept | kept, at the chosen two-finger point | 0 | 8 | 1 | 9 | 10 |
| dvxor2_1 | kept | compacted | 1 | 6 | 2 | 8 | 9 |
| dvxor2_2 | kept | kept | 0 | 12 | 2 | 14 | 16 |
| dvmaj3_1 | re-placed | paired | 0 | 8 | 2 | 10 | 12 |
| dvmaj3_2 | kept | kept | 0 | 16 | 2 | 18 | 22 |
| d2s_2 | kept | kept | 0 | 4 | 2 | 6 | 7 |
| s2d_1 | kept | kept | 0 | 4 | 1 | 5 | 5 |
| buf_2 | kept | kept | 0 | 3 | 1 | 4 | 4 |
| inv_1 | kept | kept | 0 | 1 | 1 | 2 | 2 |
| inv_4 | kept | compacted | 2 | 4 | 1 | 5 | 5 |
| conb_1 | re-placed | lclayout-1, the mirror image of the kept placement | 0 | 1 | 2 | 3 | 3 |
| all twelve | | | | | | 90 | 106 |

dvxor2_2, dvmaj3_2 and d2s_2 come back in one diffusion a row and are kept as recovered, and inv_4 comes back with a break in each row that its facing nets close. dvnand2_1, dvxor2_1, dvxor2_2, dvmaj3_2 and d2s_2 route their compacted or unbroken order in columns plus two, and none of them routes in columns plus one within 100 PathFinder iterations. dvmaj3_1's compacted order (8 columns) routes in neither frame. Its paired placement routes in columns plus two after 45 iterations, and the recovered order, 10 columns, was not tried, because in 11 sites it would be wider. dvmaj3_2's kept order routes after 85 of the 100 iterations, so a later change to the router can lose it (see Router, and design review Y2). conb_1 tried its kept order and lclayout's placements in columns plus one, and its two cross-coupled gates share one column of a two-site cell. The source cells are their gate columns plus two sites each, and the report fails on a source cell of another width, as on a target cell.

### Source library

With 0.42 um devices the source rows leave 1.14 um between the n and p diffusions, against 2.02 um on the target. A gate contact must keep 0.19 um from n diffusion and 0.235 um from p diffusion (licon.14), so the contacts of one column fit only between y = 1.065 and 1.61 um, and where an n gate and a p gate of different nets share a column both of them must fit there. Three things make the source cells route in that channel.

- The rows of every candidate slide against each other to the offset with the fewest columns whose n and p gates differ, then the narrowest cell, then the least shift (`slide = 'gates'`, `icor.place.apart`). The loads of a DCVSL stage then sit over a break or an empty column, wherever the rows allow it.
- After lclayout's first placement fails, icor.place tries it again split into runs of three devices, then of two, each break two columns wide (`split_runs = (3, 2)`), then the paired placement, then the first placement with its rows free to stand side by side (`apart`), and last the writer.
- PathFinder runs up to 400 iterations a round (`HD_ITERATIONS`). d2s_2 settled after 210 iterations in one of its four rounds, and dvxor2_2 after 172.

With the tree committed as 76833a2, `make` routes the source cells as follows (build/icor_hd/CELL/place.json):

| cell | candidates tried (PathFinder iterations of each round) | gate columns | sites |
|---|---|---|---|
| dvnand2_1 | lclayout-1 (400), split-3 (31) | 6 | 8 |
| dvnand2_2 | lclayout-1 (10) | 9 | 11 |
| dvxor2_1 | lclayout-1 (400), split-3 (86) | 8 | 10 |
| dvxor2_2 | lclayout-1 (166, 172) | 13 | 15 |
| dvmaj3_1 | lclayout-1 (400), split-3 (110) | 12 | 14 |
| dvmaj3_2 | lclayout-1 (126, 91) | 17 | 19 |
| d2s_2 | lclayout-1 (89, 210, 39, 121) | 5 | 7 |
| s2d_1 | lclayout-1 (8, 8) | 6 | 8 |
| buf_2 | lclayout-1 (9) | 3 | 5 |
| inv_4 | lclayout-1 (a same-net fault after 7 rounds), split-3 (2) | 6 | 8 |
| inv_1 | lclayout-1 (2) | 1 | 3 |
| conb_1 | lclayout-1 (400), paired (400), apart (2) | 2 | 4 |

The twelve take 112 sites. The slide costs a column where it parts gates (dvnand2_2, d2s_2 and s2d_1 gain one), and conb_1, whose two gates differ and share the only column, takes a fourth site to stand its rows side by side. dvxor2_2 and d2s_2 settle past 100 iterations, so a change to the router can lose them (design review Y2). Only lclayout's first placement is tried on the source template.

`make source-probe` routes every candidate of each source cell that the Makefile lists in `HD_MISSING`, a cell that `make` does not draw, with the writer after. With the compiled router it routes both majority cells, which were listed until now, in about a minute on one core (`make source-probe HD_MISSING='dvmaj3_1 dvmaj3_2'` at commit 50818cb, reports/source_probe.csv), with 100 PathFinder iterations a round:

| cell | candidates (PathFinder iterations) | result |
|---|---|---|
| dvmaj3_1 | lclayout-1, lclayout-2, lclayout-3 and split-3 (100 each), split-2 (98), paired (100) | split-2 routes |
| dvmaj3_2 | lclayout-1, lclayout-2 and lclayout-3 (100 each), split-3 (28), split-2 (86, then 100 in a second round), paired (100) | split-3 and split-2 route |

The same probe with lclayout's search, at commit 8559ef5, took 48 minutes and routed only dvmaj3_2's split-2. Both probes ran with the rows at 0.235 um. Both cells are now drawn, so `HD_MISSING` is empty and `make source-probe` has nothing to do. Run `make source-probe HD_MISSING='dvmaj3_1 dvmaj3_2'` after a change to the router. The thirteen source cells pass drc, abutment beside the kit's cells, lvs, pex, lef and original in `signoff run signoff/icor_hd.toml --only drawn`, and the kit's front-end rules hold on each of them alone, apart from the misses under Known issues.

Probes of dvxor2_1's first candidate, with the router as it was before the landing rule of design review row R39, found that neither 300 PathFinder iterations, a met1 pitch of 0.37 um, cheaper poly or mcons, gate-contact pads long in x nor a coarser grid made it route in one diffusion, while the same template at 3.33 um height routed it in 35 iterations. The fallback writer fails on the majority cells, because it puts every gate contact on a met1 track, and only two of the six tracks lie in the channel far enough from both diffusions.

`make source-probe` writes build/reports/source_probe.csv, which `make views` commits as reports/source_probe.csv. CI never runs it.

## Sizing

The DCVSL stage of a swept cell is sized by exhaustive enumeration on extracted netlists, as the ASAP7 library paper sizes its basic cells ("Library Design and Optimization Methodology for ASAP7 PDK", section 2.2). So far dvnand2 is swept, for dvnand2_1 and dvnand2_2. `make size` writes build/sizing/CELL.json, `make views` commits it as sizing/CELL.json, and the target netlist of the cell takes its widths from the committed table only.

### Candidates

A candidate is a point of the template's width grid: a tree width of 0.42, 0.57 or 0.72 um in one finger or in two, and a load width from 0.42 to 1.02 um in steps of 0.15 um, 30 points in all. Every nfet of the stage's trees takes the tree width, and both cross-coupled pfets the load width. The table names these devices, so a schematic whose loads are no longer cross-coupled still takes the table's widths. A point is laid out, finished and extracted once, with `signoff extract` and wire resistance, in build/sizing/dvnand2/POINT/, a make target of its own. Each drive has its own range of the grid, as the ASAP7 library paper bounds the fin count of each drive (section 2.2): dvnand2_1 is chosen among the 15 one-finger points and dvnand2_2 among the 15 two-finger points, so the two drives are always two layouts.

A candidate is named after its point, for example icor_hs__dvnand2__t2x072_l072 for trees of two 0.72 um fingers and loads of 0.72 um. Its netlist, its layout and its extraction carry that name from the start, so no two candidates share a subcircuit name. icor.size still fails on any "redefinition" in an ngspice log, because ngspice only warns and keeps the first of two subcircuits with one name.

Each point is laid out by the routine that builds every target cell (see Retargeting): the compacted recovered order, the order as recovered and lclayout's candidates, each in both frames, in increasing width. A one-finger point takes the path of dvnand2_1 (A-B-BB-0-AB, compacted to A-B-BB-AB). A two-finger point takes the path of dvnand2_2, whose devices are those of dvnand2_1 in two fingers (B-A-A-B-BB-BB-AB-AB). Both paths are given to icor.place, which takes the one whose devices the netlist has. The candidate record and the table give, for each point, the attempt that routed: its candidate, its frame and its rows. The build of a sized cell (`icor.place --attempt sizing/CELL.json`) routes that attempt alone, and it fails, naming the attempt, where the attempt is no longer among the candidates, routes to other rows or does not route. Where a topology has no drive-2 source, the drive-1 path is drawn followed by its mirror image on the second fingers, so that each doubled gate meets its own source or drain net, and the two halves meet at the end of the path that is not a rail (VGND-AB-YB-BB-VGND-B-m-A-Y-A-m-B-VGND-BB-YB-AB-VGND for dvnand2, sharing Y). For dvnand2's 15 two-finger points, with 100 PathFinder iterations:

| two-finger placement | run | points routed |
|---|---|---|
| path of dvnand2_2 | `make size` | 15 |
| path of dvnand2_1 and its mirror image, meeting at Y | `make mirror-probe` at commit 601af82 (reports/dvnand2_mirror_layouts.csv) | 12 |

A point that the template's channel rule for its finger count forbids is written into the table as unroutable with that rule, and is not routed. At 1.12 um for both finger counts the rule forbids no point. A point that does not route within 100 PathFinder iterations stays in the table with the router's reason.

### Bench

One ngspice session a cell and corner simulates every routed candidate of the cell's range side by side in one transient, so the models are loaded once. Each output of a dvnand2_1 candidate drives four copies of the same candidate (Y into the copy's A, YB into its AB, with the copy's B at 1 and BB at 0 so that the copies switch) and 0.6 fF of wire. Each output of a dvnand2_2 candidate drives eight copies of the chosen dvnand2_1 point and 1.2 fF, so every drive-2 candidate sees one load, twice the drive-1 load. A load that grows with the candidate's own input leaves the delay nearly independent of size, and under it both drives once chose one layout. The drive-1 table is therefore made first, and the drive-2 bench and table name the drive-1 point that loaded them (`--loaded-by`, bench `loaded_by`). A bench result whose load differs from its table's is refused. The inputs are straight ramps of 50 ps from 20 to 80%, the middle slew of the Liberty grid, and every input pair switches both ways at each level of the other pair, 3 ns apart.

| figure | definition |
|---|---|
| delay | from the input pair's crossing to the crossing of Y and YB, the worst over the events that switch the outputs |
| skew | between the 50% crossings of Y and YB, the worst over the same events |

A candidate whose outputs are not within 10% of their rails 2.7 ns after an event, or never cross, fails to switch at that corner and is rejected, with the reason in the table. The benches use the KLU solver, which gave the same figures as the default solver in half the time, and a largest time step of 10 ps, which moved no figure by more than 0.2% from 5 ps.

### Choice

The chosen candidate has the least worst delay over tt_025C_1v80 and ss_100C_1v60. Among the candidates within 5% of that delay (the template's `sizing_band`), the least worst skew wins, then the fewest sites, then the least total width. These are the tables that `make -j8 size` wrote on the tree committed as d7963d1:

| cell | range | load | choice | worst delay (ps) | worst skew (ps) | sites | routed | rejected | unroutable |
|---|---|---|---|---|---|---|---|---|---|
| dvnand2_1 | one finger | 4 copies of itself, 0.6 fF | t1x072_l042 | 217.4 at ss | 253.8 at ss | 6 | 13 | 2 | 2 |
| dvnand2_2 | two fingers | 8 copies of t1x072_l042, 1.2 fF | t2x072_l072 | 192.9 at ss | 242.7 at ss | 9 | 15 | 0 | 0 |

dvnand2_1 takes the widest one-finger tree and the narrowest load, both on the edge of its range. Its next point, t1x072_l057, is 6.5% slower at ss and falls outside the band. dvnand2_2 takes the widest tree of its range, two fingers of 0.72 um, and a load of 0.72 um inside the grid: t2x072_l042 and t2x072_l057 were 3.3% and 0.5% faster at ss, but inside the band their skews were 119 and 50 ps larger. The one-finger points with 1.02 um loads at 0.57 and 0.72 um trees find no route in any attempt, and the 0.42 um tree fails to switch at ss under loads of 0.87 and 1.02 um.

Every one-finger point routes as the compacted order in columns plus two, 6 sites, after the compacted order and the one re-placed candidate (lclayout-1) fail in columns plus one. Ten two-finger points route the recovered order of dvnand2_2 in columns plus one, 9 sites, and five (t2x042_l102, t2x057_l087, t2x057_l102, t2x072_l087 and t2x072_l102) route lclayout-1 in columns plus one after the recovered order fails there. So every two-finger point takes 9 sites.

CI runs the sweep on every landing (`make size` is part of `make test`), and `rebuilt` compares each table with the committed one. Tests hold each sized cell to its chosen candidate, shape for shape, and to the attempt that the table recorded.

### The other topologies

`make size-probe` lays out the 30 points of dvmaj3 and writes build/reports/dvmaj3_layouts.csv, which `make views` commits as reports/dvmaj3_layouts.csv. At that commit dvmaj3_1 had no source cell, so the probe takes the order of its routed target (`icor.size order`, then B-C-B-BB-CB-BB-A-AB) and its mirror image for two fingers, and it still does. CI never runs it. At commit 601af82 (`make -j6 size-probe mirror-probe` on six cores, 15 min 23 s) only 3 of the 30 points routed within 100 PathFinder iterations, all in one finger (t1x042_l042, t1x057_l042 and t1x072_l072), and the 30 layouts took 4,669 core-seconds, against 409 for dvnand2's 30 in the run that made its tables. The three-high tree leaves the router too little room at the present router speed and iteration bound, so dvmaj3 is not swept yet.

## Liberty, Verilog and comparison

`icor.characterise` writes build/icor_hs/lib/icor_hs__tt_025C_1v80.lib and icor_hs__ss_100C_1v60.lib from the netlists that `signoff extract` writes with wire resistance (signoff/icor_hs.toml sets `parasitics = "rc"`), which are the netlists that sign-off simulates. It simulates each cell at each corner in one ngspice session, with the kit's models in libs.tech/combined, and every point of the 5 x 5 grid is an instance of its own in one transient.

| item | value |
|---|---|
| input slews (20 to 80%) | 10, 25, 50, 150 and 500 ps, straight ramps |
| output loads | 0.5, 2, 5, 12 and 30 fF times the drive, on every output at once |
| delay | from the input's 50% crossing to the output's 50% crossing, of the slowest side state |
| arcs | from every input rail to both output rails, a pair switching together |
| internal energy | the supply's energy of an event less C V2 / 2 for each output that switches, shared equally among the arcs that fire (two outputs and two input rails) |
| input pin energy | the supply's energy of an event that switches no output, shared between the pair's rails |
| leakage | from every source at the DC operating point, for each legal input state, and their mean as the cell's |
| pin capacitance | charge of the pin's own source over the swing, at 50 ps and the lightest load, averaged over the pin's events |

tap_1 has area and power pins only. `icor.verilog` writes one model a cell into build/icor_hs/verilog/, whose outputs go to x when an input pair is not complementary and otherwise follow the Liberty function, with one `specify` path for each arc whose delays are the middle point of the typical table. `make views` commits both views into lib/ and verilog/.

`make compare` runs `icor.compare`, one deck a corner, on dvnand2_1 and dvnand2_2 beside the kit's sky130_fd_sc_hd__nand2_1 and and2_1, each extracted by `signoff extract` with wire resistance. It writes build/reports/comparison.md, which `make views` commits as reports/comparison.md, and then checks dvnand2_1's differential delay and skew against its sizing table within 15% or 3 ps. In its FO4 bench every cell drives four copies of itself. From reports/comparison.md, made by `make compare` at commit d7963d1:

| cell | corner | worst 50% delay at FO4 (ps) | differential delay (ps) | skew (ps) | input capacitance (fF) | energy (fJ) | delay at 10 fF (ps) | area (um2) |
|---|---|---|---|---|---|---|---|---|
| icor_hs__dvnand2_1 | tt | 230.2 | 135.2 | 172.6 | 1.56 | 43.4 | 365.4 | 9.59 |
| icor_hs__dvnand2_2 | tt | 211.6 | 115.5 | 163.6 | 2.94 | 74.4 | 234.2 | 14.39 |
| sky130_fd_sc_hd__nand2_1 | tt | 131.2 | | | 2.48 | 21.7 | 134.2 | 3.75 |
| sky130_fd_sc_hd__and2_1 | tt | 183.5 | | | 1.63 | 21.8 | 202.3 | 6.26 |
| icor_hs__dvnand2_1 | ss | 343.4 | 217.4 | 253.8 | 1.52 | 35.3 | 552.9 | 9.59 |
| icor_hs__dvnand2_2 | ss | 301.3 | 181.9 | 221.2 | 2.87 | 60.3 | 341.6 | 14.39 |
| sky130_fd_sc_hd__nand2_1 | ss | 169.8 | | | 2.43 | 17.1 | 178.5 | 3.75 |
| sky130_fd_sc_hd__and2_1 | ss | 284.0 | | | 1.58 | 17.2 | 312.9 | 6.26 |

nand2_1 and and2_1 together give both rails of dvnand2_1. Against that pair, the sized dvnand2_1 (t1x072_l042) takes 1.00 times the energy and 0.96 times the area, and its worst 50% delay is 1.25 times and2_1's at tt and 1.21 times at ss. Its differential delay (135.2 ps at tt) is shorter than and2_1's 50% delay, because the falling output leads and the rising one lags by the skew. dvnand2_2 (t2x072_l072) takes 1.71 times the pair's energy and 1.44 times its area, and at 10 fF it is 1.16 times and2_1's delay at tt.

## Views and sign-off

`make views` copies the built abstracts of both libraries and the site LEF into lef/, the Liberty files into lib/, the Verilog models into verilog/, the sizing tables into sizing/, build/reports/retarget.csv and comparison.md into reports/, and the reports of `make channel`, `make candidates` and `make source-probe` into reports/ where they have been written. Run it after a change that moves them and commit the result. CI never runs it, and the `rebuilt` check of sign-off compares each committed LEF, Liberty file, Verilog model, sizing table and the retarget report with the ones just built.

signoff/icor_hs.toml lists all fifteen cells of the library and includes the locked signoff/icor_hs.limits.toml (kind, kit and the two corners tt_025C_1v80 and ss_100C_1v60). It states `legal` for every dual-rail cell (`(A ^ AB) & (B ^ BB)`, with `& (C ^ CB)` for dvmaj3_1 and dvmaj3_2, and `A ^ AB` for d2s_2), so each input pair switches together. fill_1 and fill_2 are not drawn yet and stand in signoff/pending. Each corner names its Liberty file in lib/, every cell takes its Verilog model from verilog/, and `parasitics = "rc"` makes sign-off simulate the same netlists that the sweep and the characterisation use. It has three faults. tests/faults/diode_loads.patch ties the load gates of cells/dvnand2_1.sch to their own drains, remakes that cell's GDS with the committed sizing, and must fail `logic`. tests/faults/narrow_site.patch writes the site as 0.46 um wide, re-finishes every cell from its raw drawing with `make refinish`, and must fail `lef`. tests/faults/dropped_break.patch makes icor.euler leave out the first break that it writes into a paths file, and `make check-paths`, which reads every source cell back again and checks each path against its source netlist, must print "a diffusion break is missing" (s2d_1's n row). signoff/icor_hs_drawn.toml (name icor_hs-drawn) includes the same limits and signs off the writer's drawings.

signoff/icor_hd.toml does the same for the source library under the icor_hd__ prefix, with the locked signoff/icor_hd.limits.toml and icor_hd__tap_1 as its tap. The site is the kit's unithd, so `abutment` places the source cells beside three of the kit's cells as well. CI runs it with `--only drawn` until the source library has Liberty and Verilog, and a pending row says so. Because that leaves out its `rebuilt` check, signoff/icor_hs.toml compares the committed source abstracts with the built ones as well.

### Front-end rules

The sign-off's KLayout deck (the kit's sky130A_mr.drc) has no rules for hvtp and lvtn around gates, so `icor.frontend` runs the kit's other deck, sky130A.lydrc, with its front-end section switched on and one thread. It copies the deck into its work folder with those two lines changed, and fails if either line is not in the deck exactly once. It checks every cell alone, and every cell in seven rows that share their rails, beside its mirror image, a neighbour and pads one site wide. The rows are shifted so that the cell meets the row across each rail squarely, one site along, and one and two of its own widths along. On the source template the neighbour is the kit's sky130_fd_sc_hd__inv_1 and the pad sky130_fd_sc_hd__fill_1, and on the target icor_hs__inv_1 and icor_hs__tap_1. The sheets are flattened, so each marker counts once for every placement, and a marker is charged to the cell or the rows that it lies in. A report without the front-end categories, a marker outside every cell and a klayout run that stops all fail.

```
.venv/bin/python -m icor.frontend --template templates/hd272.py \
    --neighbour $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds:sky130_fd_sc_hd__inv_1 \
    --pad $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds:sky130_fd_sc_hd__fill_1 \
    --work build/frontend/icor_hd --report build/reports/frontend_hd.txt build/icor_hd/gds/*.gds
```

`make test` runs the same checks on both libraries in tests/test_frontend.py, with a case just inside and just past hvtp.4 and lvtn.4b, and lists each miss below as an expected failure. With the tree committed as 76833a2, every target cell is clean alone and in rows except tap_1 alone, and every source cell is clean alone except tap_1.

### Known issues

These break the kit's rules but not the sign-off's deck, which does not check them. The names are those of the front-end check.

| item | figure | reason |
|---|---|---|
| icor_hd rows: lvtn.9, every cell beside sky130_fd_sc_hd__inv_1 (25 markers in each cell's rows) | 0.235 um against 0.38 um | a source cell's lvtn ends at 1.015 um, and the kit's hvtp beside it starts at 1.25 um; lvtn must reach 0.97 um to enclose the nfet channels (lvtn.4b) |
| icor_hd rows: hvtp.1, every cell in the top row beside a kit cell (4 markers in each cell's rows) | 0.19 um against 0.38 um | the hvtp band crosses the VPWR rail of the top row, where the kit's hvtp beside it stops, so the two meet in a step 0.19 um high |
| icor_hd__tap_1 alone: hvtp.5, n/psdm.10a, n/psdm.10b | 0.175 um2 against 0.265 um2 | the tap's hvtp band and its implant bands along the rails are 0.46 um wide and 0.38 um high; a neighbour on either side completes them, and the kit's tapvpwrvgnd_1 alone gives the same n/psdm.10a and n/psdm.10b |
| icor_hs__tap_1 alone: n/psdm.10a, n/psdm.10b | 0.182 um2 against 0.265 um2 | as icor_hd__tap_1, with bands 0.38 um high on 0.48 um |

None of the items of the report on b62bb4d (icor_hd:drc:CELL/hvtp.4 and CELL/lvtn.4b on the twelve transistor cells, and icor_hd:abutment:rows_2.72um/hvtp.4 and lvtn.4b) fails now.

doc/design_review.rst is the review table of the plan: each finding, its severity, its fix and the test or run that covers it.
