Design review
=============

The plan of Icor was reviewed once before any design work, by three reviewers who had only the requirements and the plan. Their findings are R1 to R13. Findings R14 to R18 came from building the first target cell, R19 to R25 from putting met1 inside the cells and drawing the single-rail cells and converters, R26 to R32 from drawing the dual-rail XOR and majority cells, the drive-2 cells and the fallback writer, and R33 to R41 from the source template and retargeting. The changes that R14 and R15 made to the layout step were reviewed once, by a reviewer given the requirements and the plan, before they went in, and that review's findings are part of their fixes. S1 to S4 are the cases of a second review of the plan, which was done by reading alone. B1 to B3 came from a probe that placed and routed landed cells in OpenROAD, P1 to P3 from a probe of the layout step on the next cells, T1 to T5 from the review of the plan's answer to that probe, which moved intra-cell wires onto met1, V1 to V10 from the review of the source template and retargeting, and W1 to W5 from the review of the split source placements, each by one reviewer given the requirements, the plan and the proposal. X1 to X12 came from the sizing sweep of dvnand2, its characterisation and comparison, and the review of that proposal by one reviewer given the issue's requirements and the plan. P4, H5 and B8 are rows of the plan's second review that the compiled router, the bounded placer and the source probe answer, and Y1 to Y5 came from building them. H1 to H4 and U1 are rows of the same review that the narrower frame and the drawing fixes answer, and Z1 to Z5 came from building them. D1, D2, O1 and K1 to K5 came from a review at 4efc87e, in which the sized cells were measured against the kit's, the held-out circuits went through the layout step again, and one reviewer given the requirements and the changed plan broke it; the closed source breaks, the one layout routine and the per-drive sizing answer them. F1 and F2 came from a report that ran the kit's front-end rules on the source library at b62bb4d, and F3 to F7 from moving the source rows to meet them. Each row gives the failing case, its severity, the fix, and the test or run that covers it. Where the part is not built yet, the row names the part that will cover it, and signoff/pending holds it.

Severities are, from the worst: blocks the mission, breaks a requirement (or the acceptance), costs quality.

.. list-table::
   :header-rows: 1
   :widths: 5 32 11 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - xschem's default netlist (commented .subckt, X devices with kit model names, bare W, VPB and VNB) loads in lclayout as no transistors, or as six PMOS
     - blocks the mission
     - xschem runs with ``top_is_subckt 1`` for the LVS schematic, and icor.netlist writes an lclayout view with M devices, NMOS and PMOS models, sizes in um and no body ports
     - test: ``test_lclayout_view_loads_as_four_nmos_and_two_pmos``
   * - R2
     - source cells without finishing have no implants, so Magic extracts no device from them and every recovered path is empty
     - blocks the mission
     - finish and ``lef write`` run on source cells too, and recovery reads the finished GDS
     - run: ``make`` recovers non-empty n and p paths of dvnand2_1 and of every other source cell that is drawn (reports/retarget.csv); tests: ``test_every_drawn_source_cell_reads_back_with_legal_paths``, ``test_magic_reads_back_the_target_s2d_1``
   * - R3
     - lclayout leaves 0.115 um from the outer diffusion to the cell side, so two cells sit 0.23 um apart against difftap.3's 0.27 um
     - blocks the mission
     - finish never cuts into the drawing; it shifts it to keep half of each spacing inside and rounds the right side up to a whole site
     - tests: ``test_outer_diffusion_0134_from_a_side_fails``, ``test_outer_diffusion_0135_from_a_side_passes``; run: signoff ``abutment``
   * - R4
     - lclayout adds well taps that tie the bare nwell to VPWR, which merges VPB with VPWR and fails LVS against the tapless schematic
     - breaks a requirement
     - icor.place replaces both well-tap steps with no-ops, and finish labels VPB and VNB
     - test: ``test_only_the_tap_cell_has_tap_shapes``; run: signoff ``lvs``
   * - R5
     - steps that write committed views in place leave ``rebuilt`` nothing to compare
     - blocks the mission
     - every step writes under build/; ``make views`` copies into lef/; CI never runs it
     - run: signoff ``rebuilt`` on a clean clone
   * - R6
     - a narrow-site fault that changes the site and the rounding together keeps every cell a whole number of sites, so ``lef`` passes
     - breaks the acceptance
     - the committed LEF holds 0.48 um; the fault's build (``make refinish``) re-finishes from the raw GDS, so ``lef`` compares the committed LEF with a layout of another width
     - run: the narrow_site [[fault]] of signoff/icor_hs.toml
   * - R7
     - under Python 3.11 lclayout placed dvnand2_1 two ways in eight runs, because hash(None) follows the memory layout
     - blocks the mission
     - the environment is made from Debian's Python 3.13; see also R17
     - test: ``test_two_processes_give_one_placement``
   * - R8
     - ``signoff extract`` names every sizing candidate after the cell, ngspice keeps the first definition, and all benches simulate one candidate
     - breaks a requirement
     - each candidate is named after its widths from its netlist on (icor_hs__dvnand2__t2x072_l072), and icor.size fails on any "redefinition"
     - tests: ``test_two_candidates_give_two_delays``, ``test_one_subcircuit_twice_fails_on_its_redefinition``
   * - R9
     - a dropped '0' in a path merges two diffusions, lclayout's LVS fails and the cell is quietly re-placed
     - breaks the acceptance
     - icor.place checks every path against the source netlist and stops with a message naming both devices
     - the dropped_break [[fault]] of signoff/icor_hs.toml (``make check-paths``); tests: ``test_place_stops_on_a_path_without_its_break_before_lclayout``, ``test_path_without_its_break_fails_the_check``
   * - R10
     - tap_1, fill_1 and fill_2 have no transistors, and lclayout's placer raises on them
     - costs quality
     - they are drawn by icor.draw by design; see S1 for the count
     - run: reports/retarget.csv gives tap_1 as drawn, with no transistors, outside the count
   * - R11
     - the least delay of dvnand2_1 lay at the widest one-finger tree, on the grid's edge, and the metric was undefined for s2d_1 and d2s_2
     - breaks a requirement
     - two-finger tree widths, ranking over tt and ss, a 5% band for skew, per-cell delay and skew definitions, fixed output stages
     - run: sizing/dvnand2_1.json and dvnand2_2.json, both at t2x072_l072, on the edge of the tree widths (X5); the other topologies are pending (``icor:sizing``)
   * - R12
     - the CI budget had no room for the [[fault]] phase, failed routes or ngspice's model load
     - breaks the 60-minute bound
     - faults build only what they touch, routes stop at 100 iterations, one ngspice session per cell and corner
     - run: CI time of each landing, in the closing note
   * - R13
     - Magic's tap reach is exactly 15 um, so taps placed at 15 um leave no margin
     - costs quality
     - taps keep every cell within 14 um
     - the block (pending ``icor:block``)
   * - R14
     - lclayout draws every via enclosure as a square from one number. li.5 and licon.8a ask for 0.08 um in one direction only, and with square pads two source and drain contacts 0.48 um apart are 0.15 um apart on li1, so a row with a contact on every diffusion cannot be drawn. lclayout also turns the 0.27 um diffusion spacing into a via-to-via distance of 0.56 um between contacts on one diffusion. A run of lclayout's own command line on dvnand2_1, with a 0.24 um grid, failed after 600 PathFinder iterations (62 s)
     - blocks the mission
     - Icor draws the source and drain contacts (licon columns under 0.17 um li1 strips) before routing, and adds the directional poly-contact pads after routing
     - runs: signoff ``drc`` and ``lvs`` of icor_hs__dvnand2_1
   * - R15
     - lclayout pairs a routing node only with nodes on routing layers, so two poly contacts on neighbouring gates are never in conflict; a first route put four of them 0.15 um apart. An io pin joins every li1 node, so under congestion the router used it as a shortcut between two parts of a net, which is an open in the layout
     - blocks the mission
     - the router wrapper adds footprint conflicts (each set holding its own node), gives nodes near drawn shapes to their net, keeps pins on the tracks and makes a pin edge too dear to use twice; a route that cannot finish fails by name
     - tests: ``test_neighbouring_poly_contacts_fit_but_close_ones_clash``, ``test_two_nets_on_one_node_fail_instead_of_shorting``
   * - R16
     - in any Euler path of the DCVSL NAND2 pull-down, YB lies between the AB and BB gates, and at 0.48 um pitch no li1 wire passes between two contacted gates, so with a 0.24 um grid and vertical poly only the cell did not route
     - blocks the mission
     - the x routing grid is 0.12 um and poly routes in both directions, so a gate contact can move aside
     - run: ``make`` routes icor_hs__dvnand2_1
   * - R17
     - lclayout's placement also depends on the hashing of net names: with PYTHONHASHSEED 1 dvnand2_1 was placed otherwise than with 0
     - breaks a requirement
     - the Makefile sets PYTHONHASHSEED to 0, and the GDS writers leave out time stamps, so a rebuild is byte for byte the same
     - test: ``test_two_processes_give_one_placement``
   * - R18
     - With each pin drawn as its whole li1 net, Magic made no port of three of the six signal labels of dvnand2_1, so they were lost from the LEF; with one rectangle per pin all six came through. Magic also numbers ports in label order, which the ``port_order`` item of ``lvs`` refuses
     - breaks a requirement
     - finish draws each pin as the longest straight li1 run through its label, and the abstract step numbers the ports in schematic order
     - run: signoff ``lef`` (10 pins) and ``lvs`` (port order) of icor_hs__dvnand2_1
   * - R19
     - lclayout's routing grid stops one step short of the cell's right side, so a one-column cell (inv_1, conb_1) had a single pin track for two pins and did not route
     - blocks the mission
     - the frame that lclayout's grid reads is one grid step wider, so the grid reaches both sides; both outer columns still lie inside the finished cell
     - run: ``make`` routes inv_1 and conb_1, each 3 sites, with their pins on two tracks
   * - R20
     - on the 0.185 um grid a gate contact can lie up to 0.18 um further from its diffusion than licon.14 needs, which costs a track in a 1.12 to 1.42 um channel
     - costs quality
     - the router gains a grid row where a gate contact first clears each diffusion height
     - run: ``make channel`` (reports/channel.csv)
   * - R21
     - Magic's full rules keep a poly contact 0.235 um from p diffusion (licon.9 + psdm.5a), where the kit's KLayout deck asks the 0.19 um of licon.14; gate contacts in buf_2 and d2s_2 at 0.19 um passed KLayout and failed Magic
     - breaks a requirement
     - the template's spacing from a poly contact to p diffusion is 0.235 um
     - run: signoff ``drc`` (Magic) of buf_2 and d2s_2
   * - R22
     - npc drawn as one box over each cluster of close gate contacts covered a diffusion licon in s2d_1 (licon.4_a); closing the gaps instead leaves necks under npc.1 where two contacts overlap only a little or meet near a corner
     - breaks a requirement
     - finish closes straight gaps and bridges each awkward pair with the box over both squares, and fails a cell whose npc breaks npc.1, npc.2 or covers a diffusion licon; the router treats an awkward pair whose box would cover a diffusion licon as a conflict
     - tests: ``test_npc_squares_that_a_closing_cannot_join``, ``test_npc_over_a_diffusion_licon_fails``, ``test_gate_contacts_whose_npc_bridge_covers_a_licon_conflict``
   * - R23
     - lclayout fills notches from clipped edge pairs: on poly it left off-grid vertices and a new poly.2 gap in d2s_2 (x.1b), and filling poly up to poly.2 grew poly 0.015 um from a diffusion in buf_2 (poly.4)
     - breaks a requirement
     - lclayout no longer fills poly; the router closes a poly gap of one net itself where the fill keeps poly.2, poly.4 and licon.11 to every other shape, and reroutes where it cannot
     - tests: ``test_poly_notch_of_one_net_is_filled``, ``test_poly_fill_keeps_poly4_from_diffusion``, ``test_poly_fill_keeps_poly2_from_other_nets``
   * - R24
     - two tap_1 placed diagonally across a shared rail touch corner to corner in nsdm, psdm and (across VGND) lvtn, because the tap has the opposite implant of the logic cells at each rail; an array with a tap in the flipped row one site from a tap in the other row failed lvtn.1a/2, nsdm.1/2 and psdm.1/2. The tap's 0.38 um implant notches were not the cause
     - breaks a requirement
     - tap_1 keeps the logic implant for 0.38 um along each rail, its ties move 0.505 um from the rails, every cell carries lvtn, and finish refuses a tap whose tie is closer
     - tests: ``test_taps_diagonal_across_both_rails_keep_the_implant_rules`` (8 nsdm faults on the old tap), ``test_tap_ties_keep_the_rail_implant``
   * - R25
     - an mcon stacked on a pin with no other li1 leaves a 0.17 um li1 square, under li.6
     - breaks a requirement
     - every mcon carries an li1 pad of 0.17 x 0.33 um, which the router's footprint holds
     - run: signoff ``drc`` of every cell
   * - R26
     - lclayout's PathFinder holds the weight of a node's congestion history at 1, and on dvxor2_1 the negotiation circled without settling (42, 30, 132 and 89 colliding nodes after iterations 25, 50, 75 and 100), so no candidate of dvxor2_1, dvmaj3_1 or dvxor2_2 routed
     - blocks the mission
     - the weight grows by 0.25 each iteration, set through the cost function that PathFinder hands to the detail router; a PathFinder without it stops the run
     - tests: ``test_history_weight_grows_each_iteration``, ``test_pathfinder_without_a_history_weight_stops_the_run``; run: ``make`` routes dvxor2_1 in 33 iterations (reports/candidates.csv)
   * - R27
     - lclayout starts both rows at the left side, and on dvmaj3_1 Y and YB were still fighting over the left columns after 100 iterations, with the cross-coupled loads far from their trees; its three placements and the paired one all failed
     - blocks the mission
     - the shorter row of every candidate slides to the offset with the least distance between each shared net's mean x in the two rows
     - run: ``make`` routes dvmaj3_1, dvxor2_2 and dvmaj3_2 on their first candidate (reports/candidates.csv)
   * - R28
     - lclayout's meta placer counts only 200 Euler tours and then lets its Euler placer list all tours of the 16 nfets of dvmaj3_2, which did not end within 15 minutes; its hierarchical placer did not end within 2 minutes
     - blocks the mission
     - a row with more than 200 tours is placed by a bounded Euler placer that ranks the first 200 tours of each row by lclayout's own measures
     - run: ``make`` places dvmaj3_2 (reports/candidates.csv)
   * - R29
     - lclayout's LVS removes the extracted pins that the netlist lacks, and KLayout 0.29.12 then crashed with a segmentation fault in the comparison of the first dvxor2_1 that routed
     - blocks the mission
     - icor.place and icor.draw compare the netlists without that removal
     - tests: ``test_writer_draws_dvnand2_1_with_the_devices_and_nets_of_its_schematic``, ``test_writer_check_sees_a_load_tied_as_a_diode``
   * - R30
     - the bridge of an awkward pair of gate contacts in dvxor2_1 met a third npc square along 0.13 um, a neck under npc.1, and finish stopped the build
     - breaks a requirement
     - a bridge grows over every npc square that it comes within npc.2 of
     - tests: ``test_bridge_takes_in_a_square_it_would_touch``, ``test_bridge_grows_over_squares_nearer_than_npc2``
   * - R31
     - a fixed recipe with one met1 track per net cannot draw cross-coupled loads above the tree: each load's gate lies beside the other output's contact, so each output's track would have to lie below the other's
     - blocks the mission
     - the writer tries the rows as placed, then the p row beside the n row, and a contact in the outermost column may reach its track up the cell side
     - run: ``make drawn`` and ``signoff run signoff/icor_hs_drawn.toml`` (every writer cell is drawn with the rows side by side, clean in drc and lvs)
   * - R32
     - after R26 and R27, s2d_1's YB pin landed on li1 that jogs within the pin's 0.17 um band, so finish found no straight run to draw as the pin, and a straight run need not hold the landing cut
     - breaks a requirement
     - the pin is the largest rectangle of the band's li1, cut in x or in y, that holds the whole landing cut, and finish stops where none does
     - tests: ``test_pin_on_a_jog_takes_the_largest_rectangle_that_holds_the_cut``, ``test_pin_run_must_hold_the_landing_cut``; run: icor.finish of s2d_1
   * - R33
     - the source template's 1.41 um between 0.42 um n and p diffusions is too little for lclayout's placements of the dual-rail trees: dvxor2_1, dvmaj3_1, dvxor2_2, dvmaj3_2 and d2s_2 failed every candidate and the writer, while the same template 3.33 um tall routes dvxor2_1 in 35 iterations
     - breaks the acceptance
     - the source template tries lclayout's first placement split into runs of three and then of two devices (``split_runs``); dvxor2_1, dvxor2_2 and d2s_2 route split into runs of three and are kept on the target, one to three sites wider; dvmaj3_1 and dvmaj3_2 stay listed in the Makefile as misses, with their reasons in the README
     - run: the count printed by ``make test`` (10 of 12); test: ``test_split_breaks_each_run_after_so_many_devices``
   * - R34
     - the schematics' output stages (0.72/1.02 um) do not route on 2.72 um rows, and at 0.46 um pitch a width step between neighbouring gates breaks poly.7 (buf_2 and s2d_1 with 0.55/0.85 um stages)
     - breaks a requirement
     - every source finger is 0.42 um, set by the template when icor.netlist writes the source LVS netlist, which names each change in its title line
     - test: ``test_source_netlist_holds_every_finger_to_the_template``; run: signoff drc of icor_hd
   * - R35
     - one empty column at 0.46 um pitch leaves 0.24 um of diffusion spacing at a break
     - breaks a requirement
     - icor.place gives a break as many empty columns as difftap.3 needs at the template's pitch: two on the source, one on the target
     - tests: ``test_break_columns_at_the_difftap_limit``, ``test_source_template_breaks_take_two_columns``, ``test_kept_placement_gives_each_break_the_columns_of_its_template``
   * - R36
     - a path check that asks only for a shared net misses s2d_1's dropped break, because the devices on each side of it share VGND
     - breaks the acceptance
     - each unbroken run must have a way to turn every device so that neighbours face one net; the message names the run and a pair where a break makes it legal
     - tests: ``test_run_that_cannot_face_its_shared_net_needs_a_break`` (both orders)
   * - R37
     - lclayout reads net names in upper case, so the kept placement turned dvnand2_2's devices on net m the wrong way and the routed layout failed icor.place's own LVS
     - blocks the mission
     - the kept placement compares nets without case
     - test: ``test_kept_placement_faces_neighbours_on_a_lower_case_net``
   * - R38
     - on the source template the npc box grown over a row of gate contacts reached the p row's diffusion licons (dvnand2_1)
     - breaks a requirement
     - where the grown boxes fail, finish tries the plain boxes and then the plain boxes with each remaining fault covered by a box of npc.1 each way
     - tests: ``test_npc_takes_the_patched_bridges_where_the_grown_box_covers_a_licon``, ``test_npc_still_fails_where_every_bridge_covers_a_licon``
   * - R39
     - at 0.34 um met1 pitch an mcon pad on the neighbouring track comes 0.11 um from a pin landing's pad, which the router did not see (dvnand2_1's BB had no landing)
     - blocks the mission
     - the router makes other nets' mcons that crowd a landing's pad conflict with it; on the target the gap is the full 0.14 um, so nothing changes there
     - test: ``test_mcon_pad_on_the_neighbouring_track_crowds_a_landing``
   * - R40
     - inv_1's Y on the source template widens in two steps around its landing, and no single piece of the band's li1 held the cut
     - breaks a requirement
     - the pin may also be the run along the band between the nearest gaps in the li1
     - test: ``test_pin_where_li1_widens_in_steps_takes_the_run_along_the_band``
   * - R41
     - the source cells' implants, lvtn and tap, drawn as on the target, broke nsdm.1, psdm.1 and lvtn.2 beside the kit's cells and the tap
     - breaks a requirement
     - the source template takes the kit's implant edges (nsdm to 1.015 um, psdm from 1.355 um), lvtn from 0.19 um, and a tap with the kit's 0.19 um rail implant
     - run: signoff drc and abutment of icor_hd
   * - S1
     - the count of 10 of 12 cells through retargeting also counts drawn cells, so it would read 12 of 12 if lclayout routed nothing; counted honestly, three cells have no transistors, so at most nine can be kept or re-placed
     - breaks the acceptance
     - the count takes kept and re-placed cells only, and three more transistor cells are needed for ten of twelve
     - run: ``icor.retarget count`` at the end of ``make test`` prints the count from reports/retarget.csv and the drc and lvs items of ``signoff run``, with every miss and its reason (ten of twelve at this change); tests: ``test_count_takes_kept_and_replaced_cells_with_a_clean_signoff`` and the failing-input cases beside it
   * - S2
     - the template study needs the source library's worst path, but the plan gives the source library no Liberty, and icor.compare covers only three cells
     - breaks a requirement
     - characterise the source library too, and sign it off whole
     - the block and study (pending ``icor:source_timing``)
   * - S3
     - 15 of 30 sizing candidates have two-finger trees, which the one-finger kept placement cannot hold, and the placement follows the committed sizing, so the sweep depends on its own last result
     - blocks the mission
     - two placements from the recovered paths, whatever sizing is committed: the drive-1 path for one finger, the drive-2 path for two, and the drive-1 path with its mirror image where no drive-2 path exists (X1)
     - tests: ``test_sizing_candidates_route_from_the_path_with_their_fingers``, ``test_recovered_row_doubles_around_its_output``; run: ``make size``, 28 of 30 points routed
   * - S4
     - nothing simulates the routed adder, so a swapped rail pair in block/adder4.v would pass every check
     - breaks a requirement
     - simulate adder4 over all 512 input vectors against a + b + ci and the group propagate; the merged layout's DRC and LVS are the ``routed`` check of signoff
     - the block (pending ``icor:block_simulation``)
   * - B1
     - without fillers, placement gaps break nwell.2a and leave untapped nwell islands, so ``routed`` fails
     - blocks the mission
     - fill_1 and fill_2 carry nwell and rails, and the block flow places fillers before it writes the DEF
     - the block and the fill cells (pending ``icor:block``, fill_1 and fill_2)
   * - B2
     - the kit's hs technology LEF has no nwell or pwell layer, so OpenROAD drops the cells' well pins
     - costs quality
     - the build-time technology LEF adds both as MASTERSLICE layers
     - the block (pending ``icor:block``)
   * - B3
     - A and B of dvnand2_1 lay between two met1 tracks, so every drop on them was off the grid
     - costs quality
     - a pin is placed only where a pin track crosses a met1 track, and finish checks a landing on every signal pin
     - tests: ``test_signal_pins_lie_on_met1_tracks``; run: icor.finish of every cell checks and prints each pin's landing tracks; the block's drop count is pending (``icor:block``)
   * - P1
     - on li1 and poly only, dvxor2_1, dvmaj3_1, s2d_1, d2s_2, inv_4, buf_2 and dvnand2_1 at 0.72/1.02 um did not route
     - blocks the mission
     - met1 carries intra-cell wires in x on the seven tracks between the rails, joined to li1 by mcon
     - runs: ``make`` routes every transistor cell, dvxor2_1, dvmaj3_1, dvnand2_2, dvxor2_2 and dvmaj3_2 included, on its first candidate (reports/candidates.csv), and signoff ``drc`` and ``lvs`` pass for each; ``make channel`` at d1bd570 routes 28 of the 30 points of dvnand2_1's width grid (reports/channel.csv). The dual-rail trees also needed R26 and R27
   * - P2
     - a node that lclayout reserves for two nets stayed in the wrapped router's graph on a pin track, and lclayout's check stopped buf_2, d2s_2 and s2d_1
     - blocks the mission
     - pins reach li1 through landing nodes of their own, so every node that two nets claim is dropped unless it is a net's own terminal
     - test: ``test_buf_2_routes``
   * - P3
     - routed cells showed licon.2 between gate contacts of one net, poly.2 between a poly end and a contact of the same net, and difftap.3 at an empty column
     - breaks a requirement
     - after each route the wrapper looks for shapes of one net that do not touch and break a rule, closes a poly gap where that is safe and otherwise reroutes without the contacts or wires that caused it; on each side of a one-column break the contacts move in and the diffusion ends 0.04 um past them
     - tests: ``test_same_net_licons_0169_apart_are_a_fault``, ``test_poly_end_near_a_same_net_contact``, ``test_diffusion_breaks_keep_difftap3``; run: signoff ``drc`` of every cell
   * - T1
     - B of dvnand2_1 moved onto a met1 track with YB's met1 on the same track across it: no L1M1 via could clear YB by 0.14 um, while the cell's own checks passed
     - blocks the mission
     - pins only where a pin track crosses a met1 track, a 0.4 um keep-out for other nets' met1 on that track, mcon pads long in x, and a landing check on every finished cell
     - tests: ``test_pin_crossed_by_another_nets_met1_fails``, ``test_other_met1_along_the_track``, ``test_other_met1_on_a_neighbouring_track``; the block flow's own check is pending (``icor:block``)
   * - T2
     - s2d_1's fixed 0.72 um inverter nfet shared the VGND column with a 0.42 um tree nfet, 0.02 um from the narrower gate where poly.4 asks 0.075 um
     - breaks a requirement
     - licons cover only the narrower device of a shared column, and the wider diffusion steps back to 0.075 um from the narrower gate
     - test: ``test_width_steps_keep_poly4_from_the_narrower_gate`` (buf_2, s2d_1 and d2s_2)
   * - T3
     - routing 240 sizing candidates takes longer than the sizing line of the CI budget
     - breaks the 60-minute bound
     - a candidate is a width point shared by drive-1 and drive-2 twins, each a make target, and points under the channel rule are skipped
     - run: ``make size`` in the CI run of 1e2f926 (25 min 40 s on two cores in all); its 30 layouts take 409 core-seconds and its four benches 148 and 286 s each at tt (dvnand2_1, dvnand2_2); test: ``test_channel_rule_makes_a_point_unroutable_without_routing``
   * - T4
     - re-placed runs lclayout's placer again, which returns the kept order, and twins share a topology
     - breaks the acceptance
     - re-placed drops the kept order and adds a placement with each input's gates side by side
     - run: reports/retarget.csv names the candidate that routed (conb_1 is re-placed on lclayout-1); code: icor.place's candidates drop any placement equal to the kept one
   * - T5
     - a swept cell with no routable candidate gets no layout, so the adder cannot be built
     - blocks the mission
     - icor.draw draws a transistor cell from its path with widths as parameters, and icor.place calls it when no candidate routes
     - run: ``make drawn`` and ``signoff run signoff/icor_hs_drawn.toml`` (the writer's dvnand2_1, dvxor2_1, dvmaj3_1, dvnand2_2 and dvxor2_2 pass drc, abutment, lvs, pex, lef and original; it finds no track assignment for dvmaj3_2, an expected failure of ``test_writer_draws_each_dcvsl_cell``); tests: ``test_cell_that_no_candidate_routes_is_drawn``, ``test_writer_draws_dvnand2_1_with_the_devices_and_nets_of_its_schematic``, ``test_placement_naming_a_net_no_device_has_fails``
   * - V1
     - five of twelve transistor cells have no source cell, so the count cannot reach ten
     - blocks the mission
     - the split forms of R33 draw three of the five on the source template, and the count reaches ten; dvmaj3_1 and dvmaj3_2 remain misses
     - run: the count printed by ``make test``
   * - V2
     - the template study, the comparison and the source Liberty lose the cells that have no source cell, and both blocks need fill_1 and fill_2
     - blocks the mission
     - the pending rows of the block, the comparison and the fill cells name the missing cells
     - pending ``icor:block``, ``icor:comparison``, ``icor_hd:*:icor_hd__fill_1`` and ``fill_2``
   * - V3
     - dvnand2_2's source netlist kept the drive-2 loads of 0.87 um, which leave 0.96 um between the rows, and it failed every candidate
     - breaks a requirement
     - a template that does not sweep its loads gives every cross-coupled pfet its one load width; dvnand2_2 then routes and is kept
     - test: ``test_source_netlist_holds_every_finger_to_the_template``; run: reports/retarget.csv
   * - V4
     - a width limit written into the source netlist could reach the target netlist
     - breaks a requirement
     - each library netlists the schematic with its own template, and the target template keeps every schematic width
     - test: ``test_target_netlist_keeps_the_schematic_widths``
   * - V5
     - sizing needs a placement for the topologies that have no recovered path
     - breaks a requirement
     - open: retarget.csv leaves their paths empty, and the sizing issue must take lclayout's order for them
     - pending ``icor:sizing``
   * - V6
     - the source dvnand2_1 routed in 98 of 100 iterations, with no margin, and CI time was not measured
     - breaks a requirement
     - with the landing rule of R39 it routes its first candidate in 72 iterations; CI time is measured on a clean clone
     - run: the CI time in the closing note of this change
   * - V7
     - the dropped_break fault needs the built source library and one cell with a break
     - breaks a requirement
     - kept as a command fault on ``make check-paths``, which sign-off runs in a copy of the built project; s2d_1 is the cell whose break it drops
     - the dropped_break [[fault]] (caught: the check prints the missing-break message for s2d_1)
   * - V8
     - the pair named by the missing-break message need not be the pair whose break was dropped
     - breaks a requirement
     - the message names every device of the run, and gives the pair only as one place where a break would do
     - test: ``test_run_that_cannot_face_its_shared_net_needs_a_break``
   * - V9
     - the list of source misses was not measured at the commit that made it
     - costs quality
     - ``make source-probe`` routes every candidate of the listed cells with the writer after and writes build/reports/source_probe.csv
     - run: ``make source-probe`` (README, Source library)
   * - V10
     - one empty column at a break on the target was not shown to keep difftap.3
     - costs quality
     - the column count comes from the pitch and the contact reach, and signoff drc covers s2d_1, whose kept target row has a break
     - tests: ``test_break_columns_at_the_difftap_limit``; run: signoff drc of icor_hs__s2d_1
   * - W1
     - one empty column per '0' on the target would leave 0.23 um of diffusion spacing at the breaks that the split sources bring
     - blocks the mission
     - not a fault here: at a one-column break the contacts move in and the diffusion ends 0.04 um past them (P3, R35), which leaves 0.28 um
     - run: signoff drc of icor_hs__dvxor2_1, dvxor2_2, d2s_2 and s2d_1, kept with breaks; test: ``test_break_columns_at_the_difftap_limit``
   * - W2
     - without source cells of dvmaj3_1 and dvmaj3_2, their target cells are not made from a recovered path, and sizing, the comparison and the source block lack the carry cell
     - blocks the mission
     - open: one device per diffusion (dvmaj3_1) or runs of two (dvmaj3_2) would draw them, at the cost of much wider target cells and, for dvmaj3_2, of tens of minutes of routing before that form is reached
     - pending ``icor_hd:*:icor_hd__dvmaj3_1`` and ``dvmaj3_2``, ``icor:sizing``, ``icor:comparison``, ``icor:block``
   * - W3
     - the pending row of the count was removed on a forecast
     - breaks a requirement
     - the row is removed with the change whose CI run prints ten
     - run: the CI log of the change, quoted in its closing note
   * - W4
     - a list of cells left out in CI alone would make CI and local builds differ, and ``rebuilt`` of reports/retarget.csv would fail
     - breaks a requirement
     - not a fault here: ``HD_MISSING`` applies to every ``make``; only ``make source-probe`` routes the listed cells, into its own folder and report
     - run: ``rebuilt`` of reports/retarget.csv on a clean clone
   * - W5
     - kept cells carry the breaks that their source needed only for routing, and sizing's mirrored two-finger placement will repeat them
     - costs quality
     - the README gives each kept width beside the width from the schematic (dvxor2_1 9 against 8 sites, dvxor2_2 17 against 14, d2s_2 7 against 6); the sizing issue must weigh them
     - README, Retargeting
   * - X1
     - the drive-1 path followed by its mirror image, with Y at both ends of the row, routed 4 of dvnand2's 15 two-finger points (a ``make size`` run of the working tree before the join rule), and a drive-2 cell placed from its twin's path is kept from another cell's path
     - blocks the mission
     - icor.place is given the recovered path of each drive and takes the one whose devices the netlist has: dvnand2_2's path routes all 15 two-finger points; the mirror form, used only where no drive-2 path exists, joins the halves at the end that is not a rail
     - tests: ``test_sizing_candidates_route_from_the_path_with_their_fingers``, ``test_recovered_row_doubles_around_its_output``; runs: ``make size``, ``make mirror-probe`` (reports/dvnand2_mirror_layouts.csv)
   * - X2
     - both dvnand2 cells chose two fingers, so dvnand2_1 is kept from dvnand2_2's recovered path, and the retarget count counts it on that path
     - costs quality
     - reports/retarget.csv gives the path and names its cell in the reason column; the README says so
     - run: reports/retarget.csv
   * - X3
     - the sweep could choose a layout that sign-off's drc refuses: icor.finish's grown npc box came 0.055 um under the load licons of t2x072_l072 (licon.4), because finish only refused npc that covered a diffusion licon
     - breaks a requirement
     - npc keeps licon.4's 0.09 um from every diffusion licon, and a point that finish refuses stays in the table as unroutable with the reason. The cell then took finish's patched npc, whose patches left vertices off the 5 nm grid (x.1b, the plan's H3), so each patch is snapped out to the grid
     - tests: ``test_npc_keeps_licon4_from_the_load_contacts``, ``test_npc_patches_are_snapped_out_to_the_grid``, ``test_npc_takes_the_patched_bridges_where_the_grown_box_covers_a_licon``; run: signoff ``drc`` and ``abutment`` of icor_hs__dvnand2_1 and dvnand2_2
   * - X4
     - the diode_loads schematic has no cross-coupled pair, so a sizing that finds its stage by the loads cannot size it and the fault's build fails; a build that reached the sweep would also redo 30 layouts
     - breaks a requirement
     - the table names the stage's devices, and the target netlist reads only the committed table
     - test: ``test_named_stage_sizes_loads_that_are_no_longer_cross_coupled``; run: the diode_loads [[fault]] (caught by ``logic``)
   * - X5
     - the self-loaded bench ranks the points alike for four and eight copies, so dvnand2_2 takes dvnand2_1's point, the widest tree of the grid
     - costs quality
     - open: the two cells are one circuit; a drive-2 cell that differs needs trees wider than two fingers of 0.72 um, which the grid does not hold
     - run: sizing/dvnand2_2.json
   * - X6
     - characterisation events 5 ns apart may not settle at 60 fF and 500 ps at ss for a weak drive-2 cell
     - breaks a requirement
     - not a fault at the chosen widths: dvnand2_2 settles (1.23 ns delay, 1.03 ns slew there); a cell that does not settle stops the characterisation with the point named
     - test: ``test_output_that_does_not_settle_stops_the_characterisation``; run: ``make`` at ss
   * - X7
     - the share of an event's internal energy among its arcs is a guess until sign-off compares it
     - breaks a requirement
     - each arc takes the event's energy over the switching outputs times the moving rails (four for a pair that switches both outputs)
     - run: signoff ``arcs`` energy items of dvnand2_1 and dvnand2_2 at both corners
   * - X8
     - ``rebuilt`` compares the sizing tables exactly, and a rejection reason with voltages in it would move with the last millivolt
     - costs quality
     - reasons name the output, the level and the event, not a voltage; the tables round delays to 0.1 ps
     - run: ``rebuilt`` of sizing/*.json
   * - X9
     - a slow candidate would be marked as failing to switch
     - costs quality
     - the reason says that the output had not settled 2.7 ns after the event
     - run: sizing/dvnand2_1.json (t1x042_l087 and t1x042_l102 at ss)
   * - X10
     - 28 candidates with four copies each took 3 min 40 s a session with the default solver, and 4 sessions are needed
     - breaks the 60-minute bound
     - KLU (the same figures, half the time) and a largest step of 10 ps (0.2% from 5 ps)
     - run: ``make size`` and the CI time of 1e2f926
   * - X11
     - the kit's Liberty tables of nand2_1 differ from ngspice on the combined models by -30 to +24% by edge, so they cannot check the comparison bench's delays
     - costs quality
     - the bench's delays at 10 fF are checked edge by edge against Icor's own Liberty, which sign-off re-simulates, and its input capacitance against the kit's figure
     - tests: ``test_dual_rail_figures_agree_with_the_liberty_and_by_hand``, ``test_kit_cell_figures_agree_with_the_kit_liberty_and_by_hand``
   * - X12
     - a sized cell that differed from its chosen candidate would carry figures that the table does not describe
     - breaks a requirement
     - the target cell takes the same netlist and placement as the candidate
     - test: ``test_sized_cell_is_its_chosen_candidate``
   * - P4
     - 132 of 155 s of icor.place on dvmaj3_1 was lclayout's pure-Python Dijkstra, and routing took 1,186 core-seconds of a 16.5 min CI run
     - breaks a requirement
     - icor.route runs the search in scipy.sparse.csgraph over the split graph built once per round as arrays, and makes lclayout's routing-graph checks and its own conflict sets on all points at once
     - run: ``make place-times`` with the icor of 0a48c45 and of 253f327 on the same inputs, 1,089.8 s against 88.6 s (reports/place_times_0a48c45.csv, reports/place_times.csv); tests: ``test_path_cost_equals_lclayouts_search``, ``test_corner_graph_is_lclayouts``, ``test_point_checks_match_lclayouts``, ``test_one_round_stops_at_its_iteration_bound``
   * - H5
     - a static cell of 14 nfets and 14 pfets never reached the router in 1200 s: ``row_orders(pmos)`` ran again for each of 1200 n-row orders, and 1.44 million cells were ranked
     - blocks the next release
     - each row's orders are found once, and at most 10,000 pairs of rows are ranked, with each kept row's gate-matched partner
     - test: ``test_a_static_adder_of_28_devices_reaches_the_router``; tests of ``row_pairs`` past its bound, with the rows given in both orders
   * - B8
     - the source block needs dvmaj3, which the source library did not draw
     - breaks a requirement
     - the compiled router retries every candidate of the source dvmaj3 cells (``make source-probe``), and a cell with a candidate that routes within 100 iterations returns to the build
     - run: ``make source-probe HD_MISSING='dvmaj3_1 dvmaj3_2'`` (reports/source_probe.csv), and the retarget count of 12 of 12 in ``make test``
   * - Y1
     - lclayout's HVGraphRouter never hands its orientation penalty to the function that builds the split graph, so the template's corner cost of 100 never took effect, and every cell was routed with 1
     - costs quality
     - the template states the cost the cells were routed with, 1, and icor.route applies it
     - test: ``test_corner_graph_is_lclayouts`` at 1 and at 100
   * - Y2
     - a route that settles near the iteration bound moves with the last bits of the slack ratios: dvmaj3_2's first candidate routed after 85 iterations with tree weights summed one arc at a time, and no candidate of it routed with a pairwise or a compensated sum
     - breaks a requirement
     - tree weights are summed one arc at a time in float64, as lclayout sums them, and the README names the margin
     - run: ``make candidates`` at b7292d7 (reports/candidates.csv), where dvmaj3_2's first candidate routes after 85 iterations
   * - Y3
     - the Makefile's source lists missed modules that the steps import (icor/finish.py for icor.place and the writer, icor/template.py for the schematics), so a change left stale cells
     - breaks a requirement
     - one source list a step, built from the lists of the modules it imports, and the sized schematic runs in icor.size, whose imports its rule lists
     - test: ``test_every_step_lists_the_modules_it_reaches``, with a rule that lacks icor/route.py, one that lacks a template's import, and a garbled Makefile
   * - Y4
     - with the compiled router, the sweep's layouts of dvnand2 changed, and both drives now take t2x072_l087
     - costs quality
     - the sizing tables, the cells, their Liberty and Verilog and the comparison are made again
     - run: ``make size`` and ``make compare`` at 253f327 (sizing/dvnand2_1.json, reports/comparison.md)
   * - Y5
     - with the compiled router, buf_2 was routed so that a same-net poly fill ran along only 0.09 um of the gate it joined, and the fill left a 0.09 um neck (poly.1a); two pads of one net that meet near a corner leave the same kind of neck (design review H2), and the same-net check took both as one shape
     - breaks a requirement
     - a poly fill must run along at least the poly width of both edges, and a poly neck narrower than poly.1a is a same-net fault, rerouted like the others
     - tests: ``test_poly_fill_shorter_than_the_poly_width_is_a_fault``, ``test_same_net_pads_meeting_at_a_corner``; run: ``signoff run signoff/icor_hs.toml`` drc of buf_2
   * - H1
     - an output pin's li1 pad overlapped the end of a diffusion contact strip of its net, and their union kept a 0.045 x 0.06 um step narrower than li.1's 0.17 um
     - breaks a requirement
     - li1 of one net, contact strips included, is checked for necks narrower than li.1 after each routing round, and a neck is a same-net fault that reroutes without the nodes that made it
     - test: ``test_pin_pad_over_the_end_of_a_contact_strip`` (an mcon pad over a strip's end by 0.06 um and its side by 0.045 or 0.159 um is a fault, by 0.16 um or its whole width is not; it fails with the poly-only check); run: signoff ``drc`` of both libraries
   * - H2
     - two poly contact pads of one net on neighbouring gates and tracks touched only at a corner and left a 0.03 um neck (poly.1a); the same-net repair looked only at shapes that do not touch
     - breaks a requirement
     - the routed poly of one net is checked for necks narrower than poly.1a, and a neck reroutes as above (landed with Y5)
     - test: ``test_same_net_pads_meeting_at_a_corner`` (fails without the neck check); run: signoff ``drc``
   * - H3
     - finish's patched npc boxes grew by ``(rule - width + 1) // 2 + 1`` nm, off the 5 nm grid (x.1b)
     - breaks a requirement
     - a patch is the fault's marker snapped out to the grid and grown in whole grid steps to npc.1 each way (the snapping landed with X3)
     - tests: ``test_npc_patches_grow_in_grid_steps_to_npc1`` (markers just under 0.27 um in x, in y and in both, on and off the grid; the old growth alone leaves corners off the grid), ``test_npc_patches_are_snapped_out_to_the_grid``, ``test_npc_bridge_reaches_the_outer_sides_of_both_squares``
   * - H4
     - every routed cell of the project was two sites wider than its gate columns at 32511f0 (reports/retarget.csv), where the kit's hd cells take one; the plan's review reports the same of circuits that the project has not seen
     - costs quality
     - target cells take their gate columns plus one site: outer contacts at licon.11 from the gate with licon.5a's 0.04 um along x and licon.5c's 0.06 um along y, gates on site edges, and routing nodes kept their edge margins inside the sides
     - run: reports/retarget.csv at 79b283d (every cell's columns, frame and sites) and the README's table of sites before and after; tests: ``test_nodes_keep_their_margins_inside_a_one_site_frame``, ``test_pins_between_the_gates_need_no_shift``, ``test_width_must_be_the_columns_plus_the_frame``
   * - U1
     - in columns plus one site the gates sit on site edges; with pins following the gates, inv_1 at 0.96 um would have one pin column for A and Y, 0.045 um apart where li.3 asks 0.17 um
     - breaks the acceptance (the count is exactly 10)
     - pin tracks stay on site centres, between the gates, and a cell that routes in no candidate of the narrower frame takes its columns plus two, recorded in retarget.csv with the reasons
     - run: reports/retarget.csv and the count of 12 of 12 in ``make test``; tests: ``test_pins_sit_between_the_gates_of_a_one_site_frame``, ``test_built_cells_in_two_sites_give_the_reason``, ``test_cell_takes_its_columns_plus_one_site`` (d2s_2, conb_1, dvnand2_1 and dvnand2_2 listed as misses)
   * - Z1
     - a contact strip that moves in to licon.11 lies 0.025 um beside its pin track, so a pin on the track stuck out of the strip's li1 and finish found no straight run that held its landing cut (dvxor2_1's YB, dvmaj3_1's Y)
     - blocks the mission
     - the li1 of such a strip is drawn over the pin track as well, 0.195 um wide
     - test: ``test_inward_strips_take_their_li1_over_the_pin_track``; run: ``make``, where icor.finish checks every pin's landing
   * - Z2
     - lclayout draws no li1 at a pin that sits on a terminal node with no wire, so the landing cut of dvxor2_1's YB reached 0.01 um past the end of its strip
     - blocks the mission
     - icor.place draws the li1 node under every pin landing, the square that the router counted
     - run: ``make``, where icor.finish refuses a pin whose li1 does not hold its cut (``test_pin_run_must_hold_the_landing_cut``)
   * - Z3
     - with every candidate tried in the narrower frame first, the sized dvnand2 cells routed lclayout-2 in nine sites, while the sweep had measured the recovered order in ten
     - breaks a requirement
     - a sized cell routes the recovered order alone, as the sweep lays out its points; since K2 the sweep and the build share one routine, and a sized cell routes the attempt that its chosen point recorded
     - test: ``test_sized_cell_is_its_chosen_candidate``
   * - Z4
     - dvmaj3_2's recovered order, with five breaks from a source split into runs of three, routes in the narrower frame after 94 of 100 PathFinder iterations, so the cell is kept at 22 sites where lclayout's first placement took 18 in the wider one
     - costs quality
     - none yet; kept comes before re-placed, as the retargeting orders it, and the README gives both widths
     - run: reports/retarget.csv
   * - Z5
     - 11 of the 12 dvnand2 points that take one site fewer came out slower, by up to 12.7% at ss (t1x042_l042)
     - costs quality
     - none yet; the sweep chooses by delay first, and its choice still takes two sites
     - run: ``make size`` (sizing/dvnand2_1.json)
   * - D1
     - each drive was benched at a load of its own input, so delay hardly depends on size, and dvnand2_1 and dvnand2_2 both chose t2x072_l087: two names for one layout, at 1.60 times the area and 1.74 times the energy of nand2_1 and and2_1 for 1.06 times their delay
     - costs quality
     - drive 1 is chosen among the one-finger points at four copies of its own input pair and 0.6 fF, drive 2 among the two-finger points at eight copies of the chosen drive-1 point and 1.2 fF; the drive-2 table names the drive-1 point that loaded it
     - tests: ``test_two_drives_are_two_layouts``, ``test_grid_splits_into_one_range_a_drive``, ``test_each_drive_table_holds_its_own_range``, ``test_drive_2_deck_loads_each_output_with_the_drive_1_choice``, ``test_drive_2_without_its_load_fails``, ``test_wrong_load_table_fails``, ``test_bench_under_another_load_is_not_taken``; run: ``make size`` (sizing/dvnand2_1.json chooses t1x072_l042, sizing/dvnand2_2.json t2x072_l072) and reports/comparison.md
   * - D2
     - kept rows carry the breaks of split source rows: dvnand2_1's one-finger points were A-B-BB-0-AB, dvmaj3_1 had 11 columns against lclayout's 8, dvmaj3_2 took 22 sites
     - costs quality
     - a break whose two facing nets in the recovered row are one net is closed on the target, and the gate order is kept
     - run: reports/retarget.csv, 90 sites for the twelve transistor cells against 106 at 4efc87e; tests: ``test_break_closes_only_between_one_net``, ``test_built_source_rows_close_as_their_facing_nets_say``
   * - K1
     - closing every break whose neighbours can share a net closes s2d_1's A-A-0-AN, whose MNA already faces the inverter on VGND, so the row has no legal orientation and the adder loses its input cells
     - blocks the mission
     - icor.euler records each device's left and right diffusion net (Magic's terminal order) and checks that neighbours on one diffusion face one net; a break closes only where its facing nets are one net; the compacted rows are checked, and rows that fail are logged and placed as recovered
     - tests: ``test_built_source_rows_close_as_their_facing_nets_say`` (s2d_1 keeps both breaks, dvnand2_1 closes its one), ``test_device_between_two_breaks_closes_the_side_that_faces_one_net``, ``test_compacted_row_that_fails_the_check_is_placed_as_recovered``, ``test_missing_or_garbled_facing_nets_fail``, ``test_facing_nets_other_than_the_terminals_fail_the_check``, ``test_neighbours_that_do_not_face_one_net_fail_the_read_back``, ``test_mirrored_cell_reads_back_with_its_facing_nets_swapped``; run: the dropped_break fault
   * - K2
     - the sweep laid each point out on one placement and the build tried several, so a point could be unroutable in the table and routable in the build, or the build could ship a layout that the table never benched
     - breaks requirement 3
     - one routine lays out the cell build and every sweep point; the table records the attempt (candidate, frame, rows) that routed, and ``icor.place --attempt`` routes exactly that attempt and fails by name where it does not route
     - tests: ``test_sized_cell_routes_its_recorded_attempt``, ``test_sized_cell_is_its_chosen_candidate``, ``test_recorded_attempt_that_no_longer_routes_fails_by_name``, ``test_unknown_or_garbled_recorded_attempt_fails``, ``test_missing_sizing_table_fails_the_recorded_attempt``
   * - K3
     - trying every order in columns plus one before any in columns plus two ships dvmaj3_1 at 12 sites when a narrower order in columns plus two takes 10 (dvxor2_1 9 for 8, dvxor2_2 16 for 14, dvmaj3_2 22 for 18)
     - costs quality
     - every pair of candidate and frame is tried in increasing width in sites; on a tie the compacted order, then the order as recovered, then the re-placed candidates
     - tests: ``test_attempts_go_by_width_then_compacted_then_kept``, ``test_replaced_candidates_follow_the_recovered_orders_on_equal_width``; run: reports/retarget.csv (dvmaj3_1 10, dvxor2_1 8, dvxor2_2 14, dvmaj3_2 18 sites)
   * - K4
     - one channel limit for both finger counts: the one-finger failures at 1.27 um would also forbid t2x072_l087, which routes and was drive 2's best
     - costs quality
     - ``min_channel`` gives a limit for each finger count, forbidding only channels at which every measured point of that count failed (1.12 um for both at the last ``make channel``)
     - tests: ``test_channel_rule_takes_the_limit_of_the_point_fingers``, ``test_each_finger_count_has_its_own_limit``, ``test_finger_count_without_a_limit_fails``, ``test_garbled_min_channel_is_refused``, ``test_channel_rule_at_its_limit``
   * - K5
     - re-placement dropped only candidates equal to the uncompacted order, and lclayout tends to return the compacted one, which has just failed
     - costs CI time
     - re-placement drops every candidate with the gate order and orientation of either kept order
     - test: ``test_replacement_equal_to_the_compacted_order_is_dropped``
   * - O1
     - o22ai_1 (held out) on the source template is its columns plus three sites where the template gives columns plus two, and nothing checked source widths
     - costs quality
     - the width check of retarget.csv covers the source cells, whose columns and width the report gives
     - tests: ``test_source_cell_wider_than_its_columns_plus_frame_fails``, ``test_report_gives_the_source_width_in_source_sites``; run: reports/retarget.csv
   * - F1
     - on every source cell the hvtp band across VPWR came within 0.045 um of the pfet channels, against hvtp.4's 0.18 um (3 markers on buf_2 alone, 1,221 in the rows of the sign-off's abutment), and the sign-off's deck has no such rule
     - breaks a requirement
     - the source rows lie 0.37 um from the rails, so the band keeps 0.18 um from the channels; ``icor.frontend`` runs the kit's sky130A.lydrc with its front-end rules on both libraries, alone and in rows
     - tests: ``test_limits_of_lvtn_and_hvtp_around_gates``, ``test_front_end_rules_hold`` (every icor_hd and icor_hs cell alone and in rows), ``test_deck_without_its_switch_fails``, ``test_report_without_front_end_categories_fails``, ``test_garbled_report_fails``, ``test_missing_layout_fails``, ``test_marker_outside_every_cell_fails``
   * - F2
     - lvtn enclosed the nfet_01v8_lvt channels of every source cell by 0.045 um, against lvtn.4b's 0.18 um (3,091 markers in the abutment rows); lvtn cannot move towards VGND, where it must keep lvtn.2's 0.38 um from the lvtn of a source cell across the rail
     - breaks a requirement
     - as F1: the n row starts 0.37 um (0.19 + 0.18) from VGND
     - tests: as F1
   * - F3
     - with the rows 0.37 um from the rails, the poly row between each rail and its diffusion is a piece of the routing graph that lclayout's pruning keeps, because every wire edge carries a loop on its first node, and every source cell failed with "Routing graph is not connected"
     - blocks the mission
     - pieces of the graph that hold no terminal are dropped after the virtual terminals are added
     - test: ``test_grid_pieces_without_a_terminal_are_dropped``; run: ``make`` routes every source cell
   * - F4
     - the 1.14 um channel holds both gate contacts of a column whose n and p gates differ only at its ends (y = 1.065 and 1.61 um), and d2s_2, dvxor2_1, dvmaj3_1 and dvnand2_1 routed on no candidate with the loads over the trees
     - blocks the mission
     - the rows of a source candidate slide to the offset with the fewest such columns (``slide = 'gates'``), a last candidate stands the rows side by side (conb_1), and source cells route with up to 400 PathFinder iterations a round
     - tests: ``test_rows_slide_apart_to_part_different_gates``, ``test_rows_stand_side_by_side_only_without_overlap``; run: ``make`` (README, Source library)
   * - F5
     - in a two-site frame the router could put a gate contact beyond the outer gate, which made dvmaj3_2 and d2s_2 one site wider than their frame and failed the source width check
     - costs quality
     - in two sites the router keeps every node's edge margins from sides half a site outside lclayout's, as it does in one site
     - test: ``test_nodes_keep_their_margins_inside_a_two_site_frame``; run: reports/retarget.csv (every source cell is its columns plus two)
   * - F6
     - the front-end rules also find lvtn.9 beside the kit's cells (0.235 um against 0.38 um), hvtp.1 where the band meets a kit cell in the top row (0.19 um), and the least areas of both taps' bands alone
     - breaks a requirement
     - not fixed; listed in the README under Known issues
     - tests: the expected failures of ``test_front_end_rules_hold``
   * - F7
     - on the source inv_4 the poly fills of separate gaps of net A ringed two holes of 0.19 x 0.09 um between its gate contacts, which the router never saw, and the sign-off's drc and abutment failed on poly.2
     - breaks a requirement
     - the poly of a net is checked again with its fills, up to three passes, and a gap left after them is a fault that the router mends
     - test: ``test_built_poly_keeps_its_spacing`` (every built cell of both libraries); run: ``signoff run signoff/icor_hd.toml --only drawn``
