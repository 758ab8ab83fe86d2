Design review
=============

The plan of Icor was reviewed once before any design work, by three reviewers who had only the requirements and the plan. Their findings are R1 to R13. Findings R14 to R18 came from building the first target cell. The changes that R14 and R15 made to the layout step were reviewed once, by a reviewer given the requirements and the plan, before they went in, and that review's findings are part of their fixes. S1 to S4 are the cases of a second review of the plan, which was done by reading alone. Each row gives the failing case, its severity, the fix, and the test or run that covers it. Where the part is not built yet, the row names the part that will cover it, and signoff/pending holds it.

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
     - path recovery (pending ``icor:path_recovery``)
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
     - each candidate's subcircuit is renamed after its widths and icor.size fails on any "redefinition"
     - sizing (pending ``icor:sizing``)
   * - R9
     - a dropped '0' in a path merges two diffusions, lclayout's LVS fails and the cell is quietly re-placed
     - breaks the acceptance
     - icor.place checks every path against the source netlist and stops with a message naming both devices
     - the dropped_break fault (pending ``icor:fault:dropped_break``)
   * - R10
     - tap_1, fill_1 and fill_2 have no transistors, and lclayout's placer raises on them
     - costs quality
     - they are drawn by icor.draw by design; see S1 for the count
     - run: icor_hs__tap_1 is drawn by icor.draw; reports/retarget.csv is pending
   * - R11
     - the least delay of dvnand2_1 lay at the widest one-finger tree, on the grid's edge, and the metric was undefined for s2d_1 and d2s_2
     - breaks a requirement
     - two-finger tree widths, ranking over tt and ss, a 5% band for skew, per-cell delay and skew definitions, fixed output stages
     - sizing (pending ``icor:sizing``)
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
   * - S1
     - the count of 10 of 12 cells through retargeting also counts drawn cells, so it would read 12 of 12 if lclayout routed nothing; counted honestly, three cells have no transistors, so at most nine can be kept or re-placed
     - breaks the acceptance
     - the count takes kept and re-placed cells only, and three more transistor cells are needed for ten of twelve
     - retargeting (pending ``icor:retarget_count``)
   * - S2
     - the template study needs the source library's worst path, but the plan gives the source library no Liberty, and icor.compare covers only three cells
     - breaks a requirement
     - characterise the source library too, and sign it off whole
     - the block and study (pending ``icor:source_timing``)
   * - S3
     - 15 of 30 sizing candidates have two-finger trees, which the one-finger kept placement cannot hold, and the placement follows the committed sizing, so the sweep depends on its own last result
     - blocks the mission
     - two placements from the recovered path, whatever sizing is committed: the path for one finger, the path followed by its mirror image for two
     - sizing (pending ``icor:two_finger_placement``)
   * - S4
     - nothing simulates the routed adder, so a swapped rail pair in block/adder4.v would pass every check
     - breaks a requirement
     - simulate adder4 over all 512 input vectors against a + b + ci and the group propagate; the merged layout's DRC and LVS are the ``routed`` check of signoff
     - the block (pending ``icor:block_simulation``)
