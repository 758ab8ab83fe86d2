# Routing with met1, same-net spacing, width steps and diffusion breaks
import math
import os
import re
from collections import defaultdict

import klayout.db as db
import networkx as nx
import pytest

from conftest import ROOT, TRANSISTOR_CELLS, built
from icor import place, route, template



def test_buf_2_routes(tmp_path):
    print('placing and routing buf_2 from its lclayout view')
    summary = place.place(os.path.join(ROOT, 'templates', 'hs333.py'), 'buf_2', built('buf_2/lclayout.sp'),
                          str(tmp_path))
    print(f'rows {summary["rows"]}, PathFinder iterations {summary["iterations"]}, {summary["seconds"]} s')
    assert (tmp_path / 'raw.gds').exists()


def router_with(target, drawn=None):
    router = route.ExactRouter(target)
    router.drawn = defaultdict(lambda: defaultdict(db.Region))
    for layer, net, box in drawn or ():
        router.drawn[layer][net].insert(box)
    router.terminal_nodes = set()
    return router


def joined_contacts(first, second, y=1500):
    """Two poly contacts of one net, joined on poly and on li1."""
    tree = nx.Graph()
    for x in (first, second):
        tree.add_edge(('poly_contact', (x, y)), ('poly', (x, y)))
        tree.add_edge(('poly_contact', (x, y)), ('metal1', (x, y)))
    tree.add_edge(('poly', (first, y)), ('poly', (second, y)))
    tree.add_edge(('metal1', (first, y)), ('metal1', (second, y)))
    return tree


@pytest.mark.parametrize('first, second', [(0, 339), (339, 0)])
def test_same_net_licons_0169_apart_are_a_fault(target, first, second):
    print(f'licons of net A at x = {first} and {second} nm')
    faults = router_with(target).same_net_faults({'A': joined_contacts(first, second)})
    print(faults)
    assert len(faults) == 1 and faults[0][0].startswith('A poly_contact at ')
    assert faults[0][1] == {('poly_contact', (0, 1500)), ('poly_contact', (339, 1500))}


def test_same_net_licons_017_apart_pass(target):
    print('licons of net A 0.34 um apart, 0.17 um between them')
    assert router_with(target).same_net_faults({'A': joined_contacts(0, 340)}) == []


@pytest.mark.parametrize('gap, diffusion, outcome', [
    (210, False, 'clear'), (205, False, 'filled'), (205, True, 'fault'),
])
def test_poly_end_near_a_same_net_contact(target, gap, diffusion, outcome):
    # the contact's poly pad reaches 0.165 um below its centre
    drawn = [('poly', 'A', db.Box(-75, 0, 75, 1000))]
    if diffusion:
        drawn.append(('pdiffusion', None, db.Box(145, 1000, 600, 1200)))
    tree = nx.Graph()
    y = 1000 + gap + 165
    tree.add_edge(('poly_contact', (0, y)), ('metal1', (0, y)))
    router = router_with(target, drawn)
    print(f'gate end of net A {gap} nm below a contact pad of net A, diffusion beside the gap: {diffusion}')
    faults = router.same_net_faults({'A': tree})
    print(faults, router.fills)
    assert (outcome == 'fault') == bool(faults)
    assert (outcome == 'filled') == bool(router.fills)
    if outcome == 'fault':
        assert faults[0][1] == {('poly_contact', (0, y))}


def test_contact_that_is_a_terminal_is_never_a_culprit(target):
    router = router_with(target)
    router.terminal_nodes = {('poly_contact', (0, 1500))}
    faults = router.same_net_faults({'A': joined_contacts(0, 339)})
    print(faults)
    assert faults[0][1] == {('poly_contact', (339, 1500))}


def regions(cell):
    layout = db.Layout()
    layout.read(built(f'gds/icor_hs__{cell}.gds'))
    top = layout.top_cell()

    def region(name, target):
        return db.Region(top.begin_shapes_rec(layout.layer(*target.gds[name]))).merged()
    return region


@pytest.mark.parametrize('cell', TRANSISTOR_CELLS)
def test_width_steps_keep_poly4_from_the_narrower_gate(target, cell):
    region = regions(cell)
    diffusion, poly = region('diff', target), region('poly', target)
    steps = 0
    for gate in (diffusion & poly).each():
        box = gate.bbox()
        lower = box.top < target.nwell_y
        # diffusion beyond the end of this gate, where only a wider neighbour can be
        beyond = db.Box(box.left - 480, box.top + 1, box.right + 480, target.nwell_y) if lower else \
            db.Box(box.left - 480, target.nwell_y, box.right + 480, box.bottom - 1)
        for piece in (diffusion & db.Region(beyond)).each():
            near = piece.bbox()
            gap = max(near.left - box.right, box.left - near.right)
            print(f'{cell}: gate at x = {box.center().x} nm, wider diffusion {gap} nm from it')
            assert gap >= target.min_spacing[('poly', 'ndiffusion')]
            steps += 1
    if cell == 'buf_2':
        # both stages share a diffusion in each row, 0.42 beside 0.72 um and 0.57 beside 1.02 um
        assert steps >= 2


@pytest.mark.parametrize('cell', TRANSISTOR_CELLS)
def test_diffusion_breaks_keep_difftap3(target, cell):
    diffusion = regions(cell)('diff', target)
    print(f'{cell}: {diffusion.count()} diffusion regions')
    assert diffusion.isolated_check(target.min_spacing[('ndiffusion', 'ndiffusion')]).is_empty()


def poly_u(gap, net='A'):
    """A U of poly with a notch of this width, from x = 150 nm."""
    return [('poly', net, db.Box(0, 0, 150, 1000)), ('poly', net, db.Box(150 + gap, 0, 300 + gap, 1000)),
            ('poly', net, db.Box(0, -150, 300 + gap, 0))]


def one_node():
    tree = nx.Graph()
    tree.add_edge(('poly', (75, 1000)), ('poly', (75, 1185)))
    return tree


@pytest.mark.parametrize('gap, filled', [(100, True), (205, True), (210, False)])
def test_poly_notch_of_one_net_is_filled(target, gap, filled):
    router = router_with(target, poly_u(gap))
    print(f'a U of net A poly with a {gap} nm notch')
    faults = router.same_net_faults({'A': one_node()})
    print(faults, router.fills)
    assert faults == []
    assert [box for _, box in router.fills] == ([db.Box(150, 0, 150 + gap, 1000)] if filled else [])


@pytest.mark.parametrize('clearance, faulty', [(75, False), (74, True)])
def test_poly_fill_keeps_poly4_from_diffusion(target, clearance, faulty):
    diffusion = ('ndiffusion', None, db.Box(200, 1000 + clearance, 400, 1400))
    router = router_with(target, poly_u(100) + [diffusion])
    print(f'diffusion {clearance} nm above the notch')
    faults = router.same_net_faults({'A': one_node()})
    print(faults, router.fills)
    assert bool(faults) == faulty
    assert bool(router.fills) != faulty


@pytest.mark.parametrize('clearance, faulty', [(210, False), (209, True)])
def test_poly_fill_keeps_poly2_from_other_nets(target, clearance, faulty):
    router = router_with(target, poly_u(100) + [('poly', 'B', db.Box(150, 1000 + clearance, 250, 1400))])
    tree = nx.Graph()
    tree.add_edge(('poly', (200, 1400)), ('poly', (200, 1585)))
    print(f'poly of net B {clearance} nm above the notch')
    faults = router.same_net_faults({'A': one_node(), 'B': tree})
    print(faults, router.fills)
    assert bool(faults) == faulty


@pytest.mark.parametrize('licon_y, conflict', [(1500, True), (1750, False)])
def test_gate_contacts_whose_npc_bridge_covers_a_licon_conflict(target, licon_y, conflict):
    # contacts at (1000, 1000) and (1480, 1370) meet near a corner; their bridge reaches y = 1555
    box = db.Box(915, licon_y, 1085, licon_y + 170)
    router = router_with(target, [('ndiff_contact', 'X', box)])
    first, second = ('poly_contact', (1000, 1000)), ('poly_contact', (1480, 1370))
    print(f'diffusion licon from y = {licon_y} nm')
    assert router.npc_corner(first, second) == conflict
    assert router.npc_corner(second, first) == conflict
    found, _ = router.clashing_pairs([first, second], 800)
    assert (len(found) == 1) == conflict


def test_gate_contacts_in_a_row_never_conflict_on_npc(target):
    router = router_with(target, [('ndiff_contact', 'X', db.Box(1155, 1300, 1325, 1470))])
    print('contacts 0.48 um apart on one row, a diffusion licon above the gap')
    assert not router.npc_corner(('poly_contact', (1000, 1000)), ('poly_contact', (1480, 1000)))


def test_paired_candidate_puts_each_input_beside_its_complement():
    found = list(place.candidates(os.path.join(ROOT, 'templates', 'hs333.py'), 'icor_hs__dvmaj3_1',
                                  built('dvmaj3_1/lclayout.sp'), count=0))
    assert [label for label, _ in found] == ['paired']
    row = [device.gate_net if device else '0' for device in found[0][1].lower]
    print(f'paired n row: {"-".join(row)}')
    beside = {frozenset(pair) for pair in zip(row, row[1:])}
    for net in ('A', 'B', 'C'):
        assert frozenset((net, net + 'B')) in beside


def row_of(channel, nets, prefix):
    """Devices in a row from the nets along it: a, g1, b, g2, c ..."""
    from lclayout.data_types import ChannelType, Transistor
    kind = ChannelType.NMOS if channel == 'n' else ChannelType.PMOS
    return [Transistor(kind, nets[index], nets[index + 1], nets[index + 2], 420, 150, f'{prefix}{index}')
            for index in range(0, len(nets) - 2, 2)]


@pytest.mark.parametrize('shared, shift', [('d', 3), ('b', 1)])
def test_shorter_row_slides_over_the_net_it_shares(shared, shift):
    from lclayout.place import euler_placer
    lower = row_of('n', ['a', 'G1', 'b', 'G2', 'c', 'G3', 'd', 'G4', 'e', 'G5', 'f'], 'N')
    upper = row_of('p', [shared, 'H', 'VPWR'], 'P')
    cell = place.aligned(euler_placer._assemble_cell(lower, upper))
    placed = [device.name if device else '0' for device in cell.upper]
    print(f'p row sharing {shared}: {placed}')
    assert placed[:shift] == ['0'] * shift and placed[shift] == 'P0'


def names(row):
    return '-'.join(device.name if device else '0' for device in row)


@pytest.mark.parametrize('n_gates, p_gates, lower, upper', [
    # p gates over two different n gates: slide the n row right by one
    (['A', 'X', 'X', 'B'], ['Y', 'X', 'X', 'X'], '0-N0-N2-N4-N6', 'P0-P2-P4-P6-0'),
    # the same with the rows swapped: slide the p row right by one
    (['Y', 'X', 'X', 'X'], ['A', 'X', 'X', 'B'], 'N0-N2-N4-N6-0', '0-P0-P2-P4-P6'),
    # two loads beside a longer tree: a column wider leaves no gate of one net over another's
    (['A', 'B', 'C', 'D'], ['D', 'E'], 'N0-N2-N4-N6-0', '0-0-0-P0-P2'),
])
def test_rows_slide_apart_to_part_different_gates(n_gates, p_gates, lower, upper):
    from lclayout.place import euler_placer

    def row(channel, gates, prefix):
        nets = [f'{prefix.lower()}0']
        for index, gate in enumerate(gates):
            nets += [gate, f'{prefix.lower()}{index + 1}']
        return row_of(channel, nets, prefix)

    cell = place.apart(euler_placer._assemble_cell(row('n', n_gates, 'N'), row('p', p_gates, 'P')))
    print(f'n {names(cell.lower)}, p {names(cell.upper)}')
    assert (names(cell.lower), names(cell.upper)) == (lower, upper)


@pytest.mark.parametrize('overlap, lower, upper', [(True, 'N0', 'P0'), (False, '0-N0', 'P0-0')])
def test_rows_stand_side_by_side_only_without_overlap(overlap, lower, upper):
    from lclayout.place import euler_placer
    cell = place.apart(euler_placer._assemble_cell(row_of('n', ['LO', 'HI', 'VGND'], 'N'),
                                                   row_of('p', ['VPWR', 'LO', 'HI'], 'P')), overlap=overlap)
    print(f'overlap {overlap}: n {names(cell.lower)}, p {names(cell.upper)}')
    assert (names(cell.lower), names(cell.upper)) == (lower, upper)


def test_grid_pieces_without_a_terminal_are_dropped(target):
    import networkx as nx
    graph = nx.Graph()
    for x in (0, 120, 240):
        graph.add_edge(('poly', (x, 1000)), ('poly', (x + 120, 1000)), weight=1)
        graph.add_edge(('poly', (x, 185)), ('poly', (x + 120, 185)), weight=1)
        graph.add_edge(('poly', (x, 185)), ('poly', (x, 185)), weight=1)
    route.create_virtual_terminal_nodes(graph, [('A', [('poly', (0, 1000)), ('poly', (360, 1000))])], [], target)
    pieces = sorted(len(piece) for piece in nx.connected_components(graph))
    print(f'pieces left: {pieces}')
    assert pieces == [5]
    assert ('poly', (0, 185)) not in graph


@pytest.mark.parametrize('template, dx, crowds', [
    ('hd272.py', 376, True), ('hd272.py', 377, False), ('hs333.py', 0, False),
])
def test_mcon_pad_on_the_neighbouring_track_crowds_a_landing(template, dx, crowds):
    from icor import template as templates
    tech = templates.load(os.path.join(ROOT, 'templates', template))
    router = router_with(tech)
    pitch = tech.met1_track[0]
    landing = (route.l_metal1_pin, (1000, 1190))
    mcon = (route.l_via1, (1000 + dx, 1190 + pitch))
    print(f'{template}: mcon {dx} nm along and one {pitch} nm track up from a landing')
    assert router.crowds_landing(landing, mcon) == crowds
    assert router.crowds_landing(landing, (route.l_via1, (1000 - dx, 1190 - pitch))) == crowds


def test_other_met1_on_the_pin_track_crowds_a_landing(target):
    router = router_with(target)
    landing = (route.l_metal1_pin, (1000, 1295))
    print('met1 of another net on the pin track, 0.40 and 0.41 um from the pin')
    assert router.crowds_landing(landing, (route.l_metal2, (1400, 1295)))
    assert not router.crowds_landing(landing, (route.l_metal2, (1410, 1295)))


def looped_row(channel, devices, gate):
    """A row of devices that all start and end on net a, so that its wire length grows with its size."""
    from lclayout.data_types import ChannelType, Transistor
    kind = ChannelType.NMOS if channel == 'n' else ChannelType.PMOS
    return [Transistor(kind, 'a', f'{gate}{index}', 'a', 420, 150, f'{channel}{gate}{devices}_{index}')
            for index in range(devices)]


def pair_sizes(pairs):
    return {(len(lower), len(upper)) for lower, upper in pairs}


@pytest.mark.parametrize('reverse', [False, True])
def test_row_pairs_keep_the_shortest_rows_past_the_limit(reverse):
    lower = [looped_row('n', size, 'G') for size in (1, 2, 3, 4)]
    upper = [looped_row('p', size, 'H') for size in (1, 2, 3, 4)]
    if reverse:
        lower, upper = lower[::-1], upper[::-1]
    pairs = place.row_pairs(lower, upper, set(), limit=4)
    print(f'rows given {"longest" if reverse else "shortest"} first: pairs of sizes {sorted(pair_sizes(pairs))}')
    assert pair_sizes(pairs) == {(1, 1), (1, 2), (2, 1), (2, 2)}
    assert len(pairs) == 4


def test_row_pairs_rank_every_pair_up_to_the_limit():
    lower = [looped_row('n', size, 'G') for size in (1, 2)]
    upper = [looped_row('p', size, 'H') for size in (1, 2)]
    assert len(place.row_pairs(lower, upper, set(), limit=4)) == 4
    assert len(place.row_pairs(lower, upper, set(), limit=3)) == 1


def test_row_pairs_add_the_row_with_the_same_gates():
    # the p row with the gates of an n row is no shorter than the kept ones
    lower = [looped_row('n', size, 'G') for size in (1, 2, 3)]
    matched = looped_row('p', 2, 'G')
    upper = [looped_row('p', size, 'H') for size in (1, 2, 3)] + [matched]
    pairs = place.row_pairs(lower, upper, set(), limit=4)
    print(f'{len(pairs)} pairs, n gates {place.gate_order(lower[1])} beside p gates {place.gate_order(matched)}')
    assert len(pairs) == 5
    assert any(n_row is lower[1] and p_row is matched for n_row, p_row in pairs)


def test_a_static_adder_of_28_devices_reaches_the_router(tmp_path, capsys):
    template = os.path.join(ROOT, 'templates', 'hs333.py')
    view = os.path.join(ROOT, 'tests', 'cases', 'mirror_adder_view.sp')
    name = 'icor_hs__mirror_adder'
    found = place.candidates(template, name, view, count=1)
    label, cell = next(found)
    devices = [device for device in cell.lower + cell.upper if device is not None]
    kinds = sorted(device.channel_type.name for device in devices)
    assert kinds.count('NMOS') == 14 and kinds.count('PMOS') == 14
    placement = tmp_path / 'placement.json'
    place.write_placement(str(placement), name, cell)
    result, _ = place.route(template, name, view, str(placement), 1)
    list(found)
    said = capsys.readouterr().out
    with capsys.disabled():
        print(f'\n{said.strip()}\nfirst candidate {label}: {result["reason"] or "routed"}, '
              f'PathFinder iterations {result["iterations"]}')
    assert result['iterations'] == [1]
    ranked = [int(count) for count in re.findall(r'(\d+) pairs ranked', said)]
    assert ranked and ranked[0] <= place.PAIRS + 2 * math.isqrt(place.PAIRS)


@pytest.mark.parametrize('overlap, fault', [(30, True), (160, False)])
def test_same_net_pads_meeting_at_a_corner(target, overlap, fault):
    # poly pads of gate contacts are 0.27 x 0.33 um
    x, y = 270 - overlap, 330 - overlap
    tree = nx.Graph()
    for spot in ((0, 0), (x, y)):
        tree.add_edge(('poly_contact', spot), ('metal1', spot))
    tree.add_edge(('metal1', (0, 0)), ('metal1', (x, 0)))
    tree.add_edge(('metal1', (x, 0)), ('metal1', (x, y)))
    faults = router_with(target).same_net_faults({'A': tree})
    necks = [text for text, _ in faults if 'poly neck' in text]
    print(f'pads overlapping {overlap} nm at a corner: {necks}')
    assert bool(necks) == fault


@pytest.mark.parametrize('along, outcome', [(150, 'filled'), (90, 'fault')])
def test_poly_fill_shorter_than_the_poly_width_is_a_fault(target, along, outcome):
    # a gate of net A and the pad of a contact of net A, 0.1 um apart, side by side for `along` nm
    drawn = [('poly', 'A', db.Box(-75, 0, 75, 1000))]
    tree = nx.Graph()
    x, y = 75 + 100 + 135, 1000 - along + 165
    tree.add_edge(('poly_contact', (x, y)), ('metal1', (x, y)))
    router = router_with(target, drawn)
    faults = router.same_net_faults({'A': tree})
    print(f'pad beside the gate for {along} nm: faults {[text for text, _ in faults]}, fills {router.fills}')
    assert (outcome == 'filled') == bool(router.fills)
    assert (outcome == 'fault') == any('poly' in text for text, _ in faults)


@pytest.mark.parametrize('frame, offset', [(1, 240), (2, 0)])
def test_pins_sit_between_the_gates_of_a_one_site_frame(target, frame, offset):
    print(f'first pin track of a target cell in columns plus {frame}: {template.pin_offset(target, frame)} nm')
    assert template.pin_offset(target, frame) == offset


def test_source_pins_sit_on_the_gate_columns():
    source = template.load(os.path.join(ROOT, 'templates', 'hd272.py'))
    print(f'source frames {source.frames}, first pin track {template.pin_offset(source, 2)} nm')
    assert source.frames == (2,)
    assert template.pin_offset(source, 2) == 0


# least x of each node kind that keeps its edge margin inside the side of a one-site frame:
# li1 0.085 + 0.085, met1 pad 0.145 + 0.07, npc of a gate contact 0.185 + 0.135
@pytest.mark.parametrize('layer, least', [('metal1', 170), ('via1', 215), ('poly_contact', 320)])
@pytest.mark.parametrize('side', ['left', 'right'])
def test_nodes_keep_their_margins_inside_a_one_site_frame(target, layer, least, side):
    router = route.ExactRouter(target)
    router.set_frame(1, 960)
    for x, outside in ((least, False), (least - 5, True)):
        spot = x if side == 'left' else 960 - x
        print(f'{layer} node at x = {spot} nm in a 960 nm cell')
        assert router.leaves_frame((layer, (spot, 1500))) == outside


# In two sites each side lies half a site outside lclayout's: 240 nm on the
# target, 230 nm on the source.
@pytest.mark.parametrize('template_name, half', [('hs333.py', 240), ('hd272.py', 230)])
@pytest.mark.parametrize('layer, least', [('metal1', 170), ('poly_contact', 320)])
@pytest.mark.parametrize('side', ['left', 'right'])
def test_nodes_keep_their_margins_inside_a_two_site_frame(template_name, half, layer, least, side):
    tech = template.load(os.path.join(ROOT, 'templates', template_name))
    router = route.ExactRouter(tech)
    router.set_frame(2, 960)
    least += tech.edge_margins['npc'] - 135 if layer == 'poly_contact' else 0
    for x, outside in ((least - half, False), (least - half - 5, True)):
        spot = x if side == 'left' else 960 - x
        print(f'{layer} node at x = {spot} nm in a 960 nm cell of {template_name} in two sites')
        assert router.leaves_frame((layer, (spot, 1500))) == outside


@pytest.mark.parametrize('frame, x, span', [
    (1, 265, (155, 350)), (1, 695, (610, 805)), (1, 720, (635, 805)), (2, 695, (610, 780)), (2, 720, (635, 805)),
])
def test_inward_strips_take_their_li1_over_the_pin_track(target, frame, x, span):
    found = place.strip_span(target, frame, x)
    print(f'contact column at x = {x} nm in columns plus {frame}: li1 from {found[0]} to {found[1]} nm')
    assert found == span


@pytest.mark.parametrize('overlap, fault', [(45, True), (159, True), (160, False), (170, False)])
def test_pin_pad_over_the_end_of_a_contact_strip(target, overlap, fault):
    # A drain strip of net Y ends at y = 1000, and an mcon pad of Y (0.17 x 0.33 um)
    # overlaps its end by 0.06 um and its side by `overlap` nm. The corners of the
    # two meet closer than li.1's 0.17 um while overlap squared plus 60 squared is under 170 squared.
    drawn = [('metal1', 'Y', db.Box(0, 400, 170, 1000))]
    x = 170 - overlap + 85
    tree = nx.Graph()
    tree.add_edge(('via1', (x, 1000 - 60 + 165)), ('metal1', (x, 1000 - 60 + 165)))
    tree.add_edge(('via1', (x, 1000 - 60 + 165)), ('metal2', (x, 1000 - 60 + 165)))
    faults = router_with(target, drawn).same_net_faults({'Y': tree})
    necks = [text for text, _ in faults if 'metal1 neck' in text]
    print(f'pad over the strip end by 60 nm and its side by {overlap} nm: {necks}')
    assert bool(necks) == fault


# The fills of separate poly gaps of one net can ring a hole that none of
# them covers, so every built cell is held to poly.2 within its own poly.
@pytest.mark.parametrize('library', ['icor_hd', 'icor_hs'])
@pytest.mark.parametrize('cell', TRANSISTOR_CELLS)
def test_built_poly_keeps_its_spacing(library, cell):
    gds = os.path.join(ROOT, 'build', library, 'gds', f'{library}__{cell}.gds')
    if not os.path.exists(gds):
        pytest.fail(f'{gds} is missing: run make first')
    layout = db.Layout()
    layout.read(gds)
    poly = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(66, 20))).merged()
    gaps = [str(pair.bbox().center()) for pair in poly.space_check(210).each()]
    print(f'{library}__{cell}: poly gaps under 0.21 um at {gaps or "none"}')
    assert not gaps
