# Signal routing of a placed cell
import itertools
import logging
from collections import Counter, defaultdict

import klayout.db as db
import networkx as nx
from lclayout.graphrouter.graphrouter import GraphRouter
from lclayout.graphrouter.hv_router import HVGraphRouter
from lclayout.graphrouter.pathfinder import PathFinderGraphRouter
from lclayout.graphrouter.signal_router import DijkstraRouter
from lclayout.layout.layers import (
    l_metal1, l_metal1_pin, l_metal2, l_ndiff_contact, l_ndiffusion, l_pdiff_contact, l_pdiffusion, l_poly,
    l_poly_contact, l_via1)

from icor import finish
from icor import template as templates

ROUTE_ITERATIONS = 100
HISTORY_GROWTH = 0.25
REPAIR_ROUNDS = 6
PIN_WEIGHT = 10 ** 13
logger = logging.getLogger('icor.route')


class RouterError(Exception):
    """A fault of the router itself, never a placement that does not route."""


def _virtual(node):
    return isinstance(node[0], str) and node[0].startswith('virtual')


def _box(x, y, half_x, half_y):
    return db.Box(x - half_x, y - half_y, x + half_x, y + half_y)


def _gap(a, b):
    dx = max(b.left - a.right, a.left - b.right, 0)
    dy = max(b.bottom - a.top, a.bottom - b.top, 0)
    return (dx * dx + dy * dy) ** 0.5


class GrowingHistory(DijkstraRouter):
    """lclayout's detail router, with PathFinder's history weight raised every iteration.

    lclayout holds the weight of a node's congestion history at 1, and on the
    dual-rail trees the negotiation circles without settling. Here the weight
    grows by HISTORY_GROWTH each iteration. The weight lives in the closure of
    the cost function that PathFinder hands over, so a PathFinder without it
    stops the run.
    """

    def __init__(self, growth=HISTORY_GROWTH):
        super().__init__()
        self.growth = growth
        self.signals = 1
        self.calls = 0

    def start(self, signals):
        self.signals = max(1, signals)
        self.calls = 0

    def route(self, graph, terminals, node_cost_fn, edge_cost_fn):
        names = node_cost_fn.__code__.co_freevars
        if 'history_cost_weight' in names:
            weight = node_cost_fn.__closure__[names.index('history_cost_weight')]
            weight.cell_contents = 1 + self.growth * (self.calls // self.signals)
        elif self.calls == 0:
            raise RouterError("lclayout's PathFinder has no history_cost_weight to raise")
        self.calls += 1
        return super().route(graph, terminals, node_cost_fn, edge_cost_fn)


class ExactRouter(GraphRouter):
    """PathFinder with conflicts taken from the shapes that are really drawn.

    lclayout pairs a node only with nodes on routing layers and draws every via
    enclosure as a square, so it misses via-to-via conflicts and cannot fit the
    directional pads of li.5, licon.8a and met1.5. This wrapper adds those
    conflicts, puts met1 on the template's tracks, lands each pin where a pin
    track crosses a met1 track, and reroutes where two shapes of one net come
    closer than their rule.
    """

    def __init__(self, tech, iterations=ROUTE_ITERATIONS, repairs=REPAIR_ROUNDS):
        self.tech = tech
        self.shapes = None
        self.detail = GrowingHistory()
        self.inner = HVGraphRouter(PathFinderGraphRouter(self.detail, max_iterations=iterations),
                                   orientation_change_penalty=tech.orientation_change_penalty)
        self.iterations = iterations
        self.repairs = repairs
        self.pin_pitch, self.pin_offset = tech.pin_track[0], 0
        self.tracks = set(templates.met1_tracks(tech))
        self.failure = None
        self.rounds = 0
        self.banned = set()
        self.clashes = {}
        self.fills = []

    def footprint(self, node):
        layer, (x, y) = node
        tech = self.tech
        if layer in (l_metal1, l_poly, l_metal2):
            half = tech.wire_width[layer] // 2
            return {layer: [_box(x, y, half, half)]}
        if layer in tech.via_pads:
            half = tech.via_size[layer] // 2
            prints = {layer: [_box(x, y, half, half)]}
            for pad_layer, (extra_x, extra_y) in tech.via_pads[layer].items():
                prints[pad_layer] = [_box(x, y, half + extra_x, half + extra_y)]
            return prints
        return {}

    def spacing(self, first, second):
        rules = self.tech.min_spacing
        return rules.get((first, second), rules.get((second, first)))

    def route(self, graph, signals, reserved_nodes=None, node_conflict=None,
              equivalent_nodes=None, is_virtual_node_fn=None):
        self.failure = None
        self.banned = set()
        for self.rounds in range(1, self.repairs + 2):
            trees = self._route_once(graph, signals, reserved_nodes, node_conflict,
                                     equivalent_nodes, is_virtual_node_fn)
            if trees is None:
                return None

            # reroute without the nodes that brought two shapes of one net too close
            faults = self.same_net_faults(trees)
            if not faults:
                return trees
            culprits = set().union(*(nodes for _, nodes in faults))
            logger.info('round %d: %s', self.rounds, '; '.join(text for text, _ in faults))
            if not culprits - self.banned:
                break
            self.banned |= culprits
        self.failure = f'shapes of one net too close after {self.rounds} rounds: {faults[0][0]}'
        return None

    def _route_once(self, graph, signals, reserved_nodes, node_conflict, equivalent_nodes, is_virtual_node_fn):
        tech = self.tech
        graph = graph.copy()
        graph.remove_nodes_from(self.banned)

        # met1 runs on the free tracks between the rails only
        graph.remove_nodes_from([node for node in list(graph)
                                 if node[0] == l_metal2 and node[1][1] not in self.tracks])

        # pins land where a pin track crosses a met1 track, and a pin is never a shortcut
        landings = []
        for node in list(graph):
            if node[0] != l_metal1:
                continue
            x, y = node[1]
            if (x - self.pin_offset) % self.pin_pitch == 0 and y in self.tracks:
                landings.append((l_metal1_pin, (x, y)))
                graph.add_edge(landings[-1], node, weight=1)
        for terminals in signals.values():
            for virtual in terminals:
                if virtual[0] != 'virtual_pin':
                    continue
                graph.remove_edges_from([(virtual, node) for node in list(graph.neighbors(virtual))])
                for landing in landings:
                    graph.add_edge(virtual, landing, weight=PIN_WEIGHT)
        terminal_nodes = {node for terminals in signals.values() for virtual in terminals
                          for node in graph.neighbors(virtual)}

        nodes = [node for node in graph if not _virtual(node)]
        prints = {node: self.footprint(node) for node in nodes}

        # nodes too close to drawn shapes belong to that shape's net
        self.drawn = defaultdict(lambda: defaultdict(db.Region))
        for layer in (l_metal1, l_poly, l_ndiff_contact, l_pdiff_contact, l_ndiffusion, l_pdiffusion):
            for shape in self.shapes[layer].each():
                if not shape.is_text():
                    self.drawn[layer][shape.property('net')].insert(shape.polygon)
        owners = defaultdict(set)
        for node, prints_of_node in prints.items():
            for layer, boxes in prints_of_node.items():
                for drawn_layer, by_net in self.drawn.items():
                    rule = self.spacing(layer, drawn_layer)
                    if rule is None:
                        continue
                    for net, region in by_net.items():
                        near = region.sized(rule - 1)
                        if any(near.interacting(db.Region(box)).count() for box in boxes):
                            owners[node].add(net)

        # drop every node that two nets claim, unless it is a net's own terminal
        reserved = defaultdict(set)
        for net, members in (reserved_nodes or {}).items():
            reserved[net].update(members)
        dropped = set()
        for node, nets in owners.items():
            if len(nets) == 1 and None not in nets:
                reserved[next(iter(nets))].add(node)
            elif node not in terminal_nodes:
                dropped.add(node)
        claimed = Counter(node for members in reserved.values() for node in members)
        dropped |= {node for node, count in claimed.items() if count > 1 and node not in terminal_nodes}

        graph.remove_nodes_from(dropped)
        self._prune(graph)
        kept = nx.node_connected_component(graph, next(iter(next(iter(signals.values())))))
        lost = [net for net, terminals in signals.items() if any(v not in kept for v in terminals)]
        if lost:
            self.failure = f'no path left for {", ".join(sorted(map(str, lost)))}'
            return None
        graph.remove_nodes_from([node for node in list(graph) if node not in kept])

        # conflicts between footprints, each set holding its own node
        conflicts = {node: {node} for node in graph if not _virtual(node)}
        for node, members in (node_conflict or {}).items():
            if node in conflicts:
                conflicts[node].update(member for member in members if member in graph)
        reach = 800
        buckets = defaultdict(list)
        for node in conflicts:
            buckets[(node[1][0] // reach, node[1][1] // reach)].append(node)
        for node in conflicts:
            column, row = node[1][0] // reach, node[1][1] // reach
            for dx, dy in itertools.product((-1, 0, 1), repeat=2):
                for other in buckets.get((column + dx, row + dy), ()):
                    if other != node and self.conflicting(node, other):
                        conflicts[node].add(other)
                        conflicts[other].add(node)

        # other nets' met1 near each pin landing
        for landing in conflicts:
            if landing[0] != l_metal1_pin:
                continue
            for other in buckets_near(buckets, landing, reach):
                if self.crowds_landing(landing, other):
                    conflicts[landing].add(other)
        for node, members in conflicts.items():
            for member in members:
                conflicts[member].add(node)
        reserved = {net: {node for node in members if node in graph} for net, members in reserved.items()}

        self.detail.start(len(signals))
        try:
            trees = self.inner.route(graph, signals=signals, reserved_nodes=reserved,
                                     node_conflict=conflicts, equivalent_nodes=equivalent_nodes,
                                     is_virtual_node_fn=is_virtual_node_fn)
        except RouterError:
            raise
        except Exception as error:
            self.failure = str(error)
            return None
        if trees is None:
            self.failure = f'no route within {self.iterations} PathFinder iterations'
        self.terminal_nodes = terminal_nodes
        return trees

    def pieces(self, tree):
        """Footprints of a routed tree by layer, each with a node that made it."""
        tech = self.tech
        pieces = defaultdict(list)
        for node in tree.nodes:
            if _virtual(node) or node[0] == l_metal1_pin:
                continue
            for layer, boxes in self.footprint(node).items():
                pieces[layer] += [(box, node) for box in boxes]
        for first, second in tree.edges:
            if _virtual(first) or _virtual(second) or first[0] != second[0] or first[0] not in tech.routing_layers:
                continue
            (x1, y1), (x2, y2) = first[1], second[1]
            half = tech.wire_width[first[0]] // 2
            wire = db.Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
            pieces[first[0]] += [(wire, first), (wire, second)]
        return pieces

    def same_net_faults(self, trees):
        """Pairs of shapes of one net that do not touch and break a spacing rule.

        A poly gap of one net is filled instead where the fill keeps its rules
        to every other shape, and the fills wait in self.fills for drawing.
        """
        tech = self.tech
        pieces = {net: self.pieces(tree) for net, tree in trees.items()}
        poly = {}
        for net in trees:
            poly[net] = self.drawn[l_poly].get(net, db.Region()).dup()
            for box, _ in pieces[net][l_poly]:
                poly[net].insert(box)
        self.fills = []
        faults = []
        for net, tree in trees.items():
            others = db.Region()
            for other, shapes in poly.items():
                if other != net:
                    others += shapes

            # Wires on one layer that do not touch, and notches that lclayout
            # leaves because they are wider than what it fills
            for layer in (l_poly, l_metal1, l_metal2):
                region = self.drawn[layer].get(net, db.Region()).dup()
                for box, _ in pieces[net][layer]:
                    region.insert(box)
                rule = self.spacing(layer, layer)
                region.merge()
                pairs = list(region.isolated_check(rule).each())
                pairs += [pair for pair in region.notch_check(rule).each()
                          if pair.distance() >= tech.minimum_notch.get(layer, 0)]
                for pair in pairs:
                    if layer == l_poly:
                        fill = self.poly_fill(pair, others)
                        if fill is not None:
                            self.fills.append((net, fill))
                            continue
                    spot = pair.bbox().enlarged(1, 1)
                    nodes = {node for box, node in pieces[net][layer] if box.touches(spot)}
                    faults.append((f'{net} {layer} at {pair.bbox().center()}', self._culprits(nodes)))

            # cuts, which must be whole squares
            for group in ((l_poly_contact, l_ndiff_contact, l_pdiff_contact), (l_via1,)):
                cuts = [(box, node) for layer in group for box, node in pieces[net][layer]]
                for layer in group:
                    cuts += [(polygon.bbox(), None) for polygon in self.drawn[layer].get(net, db.Region()).each()]
                rule = self.spacing(group[0], group[0])
                for (box, node), (other, other_node) in itertools.combinations(cuts, 2):
                    if box != other and _gap(box, other) < rule:
                        nodes = {node, other_node} - {None}
                        faults.append((f'{net} {group[0]} at {box.center()}', self._culprits(nodes)))

            # npc of two gate contacts that finish could only bridge over a licon
            contacts = [node for node in tree.nodes if node[0] == l_poly_contact]
            for first, second in itertools.combinations(contacts, 2):
                if self.npc_corner(first, second):
                    faults.append((f'{net} npc corner at {first[1]}', self._culprits({first, second})))
        return faults

    def poly_fill(self, pair, others):
        """The box that closes a poly gap of one net, or None where it would break a rule."""
        first, second = pair.first.bbox(), pair.second.bbox()
        if first.width() == 0 and second.width() == 0:
            box = db.Box(min(first.left, second.left), max(first.bottom, second.bottom),
                         max(first.left, second.left), min(first.top, second.top))
        elif first.height() == 0 and second.height() == 0:
            box = db.Box(max(first.left, second.left), min(first.bottom, second.bottom),
                         min(first.right, second.right), max(first.bottom, second.bottom))
        else:
            return None
        if box.width() <= 0 or box.height() <= 0:
            return None
        fill = db.Region(box)
        keep = [(others, self.spacing(l_poly, l_poly))]
        for layer in (l_ndiffusion, l_pdiffusion, l_ndiff_contact, l_pdiff_contact):
            shapes = db.Region()
            for region in self.drawn[layer].values():
                shapes += region
            keep.append((shapes, self.spacing(l_poly, layer)))
        for shapes, rule in keep:
            if not fill.interacting(shapes).is_empty() or not fill.separation_check(shapes, rule).is_empty():
                return None
        return box

    def _culprits(self, nodes):
        """Vias before wires, and never a terminal."""
        nodes = {node for node in nodes if node not in self.terminal_nodes}
        vias = {node for node in nodes if node[0] in self.tech.via_pads}
        return vias or nodes

    def crowds_landing(self, landing, other):
        """Another net's met1 on a pin's track near the pin, or its mcon pad too near the landing's.

        On the 0.34 um met1 pitch an mcon pad on the neighbouring track comes
        0.11 um from the landing's pad, where met1.2 asks 0.14 um.
        """
        tech = self.tech
        x, y = landing[1]
        if other[0] == l_metal2:
            return other[1][1] == y and abs(other[1][0] - x) <= tech.pin_keepout
        if other[0] == l_via1 and other[1][1] != y:
            pad_x, pad_y = (size // 2 for size in tech.landing_via['met1'])
            return _gap(_box(x, y, pad_x, pad_y), self.footprint(other)[l_metal2][0]) < tech.landing_clearance
        return False

    def conflicting(self, first, second):
        """clash() of two nodes, which depends only on their layers and offset."""
        key = (first[0], second[0], second[1][0] - first[1][0], second[1][1] - first[1][1])
        if key not in self.clashes:
            self.clashes[key] = self.clash(self.footprint(first), self.footprint(second))
        return self.clashes[key] or self.npc_corner(first, second)

    def npc_corner(self, first, second):
        """Two gate contacts whose npc finish can only bridge over a diffusion licon."""
        if first[0] != l_poly_contact or second[0] != l_poly_contact:
            return False
        (x1, y1), (x2, y2) = first[1], second[1]
        if not finish.npc_awkward(self.tech, x2 - x1, y2 - y1):
            return False
        bridge = db.Region(finish.npc_bridge(self.tech, (x1, y1), (x2, y2)))
        return any(not bridge.interacting(region).is_empty()
                   for layer in (l_ndiff_contact, l_pdiff_contact) for region in self.drawn[layer].values())

    def clash(self, first, second):
        for layer, boxes in first.items():
            for other_layer, other_boxes in second.items():
                rule = self.spacing(layer, other_layer)
                if rule is None:
                    continue
                if any(_gap(a, b) < rule for a in boxes for b in other_boxes):
                    return True
        return False

    @staticmethod
    def _prune(graph):
        while True:
            loose = [node for node in graph if graph.degree(node) <= 1 and not _virtual(node)]
            if not loose:
                return
            graph.remove_nodes_from(loose)


def buckets_near(buckets, node, reach):
    column, row = node[1][0] // reach, node[1][1] // reach
    for dx, dy in itertools.product((-1, 0, 1), repeat=2):
        yield from buckets.get((column + dx, row + dy), ())
