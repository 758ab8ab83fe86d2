# The router wrapper: footprints, conflicts and a net that cannot pass
from collections import defaultdict

import klayout.db as db
import networkx as nx

from icor import route


def empty_shapes():
    return defaultdict(db.Shapes)


def test_poly_contact_footprint_matches_the_drawn_pads(target):
    router = route.ExactRouter(target)
    prints = router.footprint(('poly_contact', (960, 1200)))
    sizes = {layer: (boxes[0].width(), boxes[0].height()) for layer, boxes in prints.items()}
    print(f'poly contact footprint: {sizes}')
    assert sizes == {'poly_contact': (170, 170), 'poly': (270, 330), 'metal1': (170, 330)}


def test_neighbouring_poly_contacts_fit_but_close_ones_clash(target):
    router = route.ExactRouter(target)
    first = router.footprint(('poly_contact', (960, 1200)))
    assert not router.clash(first, router.footprint(('poly_contact', (1440, 1200))))
    assert router.clash(first, router.footprint(('poly_contact', (1320, 1200))))
    # li1 pad ends 0.165 um above the contact, so a li1 node needs 0.165 + 0.17 + 0.085 um
    assert router.clash(first, router.footprint(('metal1', (960, 1619))))
    assert not router.clash(first, router.footprint(('metal1', (960, 1620))))


def test_two_nets_on_one_node_fail_instead_of_shorting(target):
    # net A must pass through the only node that net B needs
    graph = nx.Graph()
    column = [('metal1', (0, y)) for y in (0, 185, 370, 555)]
    for a, b in zip(column, column[1:]):
        graph.add_edge(a, b, weight=18500, orientation='v', layer='metal1')
    signals = {'A': [('virtual', 'A', 0), ('virtual', 'A', 1)], 'B': [('virtual', 'B', 2), ('virtual', 'B', 3)]}
    graph.add_edge(signals['A'][0], column[0], weight=1000)
    graph.add_edge(signals['A'][1], column[3], weight=1000)
    graph.add_edge(signals['B'][0], column[1], weight=1000)
    graph.add_edge(signals['B'][1], column[2], weight=1000)
    router = route.ExactRouter(target, iterations=20)
    router.shapes = empty_shapes()
    print('routing two nets that cross on one wire')
    assert router.route(graph, signals, is_virtual_node_fn=lambda node: node[0].startswith('virtual')) is None
    print(f'router says: {router.failure}')
    assert 'iterations' in router.failure
