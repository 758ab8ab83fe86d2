# Transistor placement and routing through lclayout
import argparse
import dataclasses
import glob
import itertools
import json
import logging
import os
import shutil
import sys
import time
from collections import Counter, defaultdict

import klayout.db as db
import networkx as nx
from lclayout.graphrouter.graphrouter import GraphRouter
from lclayout.graphrouter.hv_router import HVGraphRouter
from lclayout.graphrouter.pathfinder import PathFinderGraphRouter
from lclayout.graphrouter.signal_router import DijkstraRouter
from lclayout.layout.layers import (
    l_abutment_box, l_metal1, l_metal1_pin, l_metal2, l_ndiff_contact, l_ndiffusion, l_pdiff_contact, l_pdiffusion, l_poly,
    l_poly_contact, l_via1)
from lclayout.layout.transistor import DefaultTransistorLayout
from lclayout.lvs import lvs
from lclayout.data_types import Transistor
from lccommon import net_util
from lclayout.place import euler_placer, eulertours, meta_placer
from lclayout.standalone import LcLayout
from lclayout.writer.writer import remap_layers

from icor import euler
from icor import finish
from icor import netlist as netlists
from icor import template as templates
from icor import draw
from icor.draw import contact_column, same_circuit

ROUTE_ITERATIONS = 100
HISTORY_GROWTH = 0.25
CANDIDATES = 3
TOURS = 200
REPAIR_ROUNDS = 6
PIN_WEIGHT = 10 ** 13
SUPPLIES = ('VGND', 'VPWR')
logger = logging.getLogger('icor.place')


class PlaceError(Exception):
    pass


class RouteError(PlaceError):
    """Every candidate placement failed to route."""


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
            raise PlaceError("lclayout's PathFinder has no history_cost_weight to raise")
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
        except PlaceError:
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


class CellLayout(LcLayout):
    """lclayout with Icor's diffusion fitting, contacts, pads and no well taps."""

    def _04_draw_transistors(self):
        tech = self.tech
        locations = sorted(self._abstract_cell.get_transistor_locations(), key=lambda item: item[1])
        self._transistor_layouts = {transistor: DefaultTransistorLayout(transistor, spot, tech)
                                    for transistor, spot in locations}
        inward = self._fit_diffusions()
        for shape in self._transistor_layouts.values():
            shape.draw(self.shapes)

        # Add a grid row where a gate contact first clears each diffusion height,
        # because the 0.185 um grid alone can waste most of a track.
        for shape in self._transistor_layouts.values():
            active = shape._active_box
            reach = tech.min_spacing[(shape.l_diffusion, l_poly_contact)] + tech.via_size[l_poly_contact] // 2
            y = active.top + reach if shape.l_diffusion == l_ndiffusion else active.bottom - reach
            if y not in tech.grid_ys:
                tech.grid_ys.append(y)
        tech.grid_ys.sort()

        # S/D contacts are drawn here, so lclayout routes from li1 only
        for layer in (l_ndiffusion, l_pdiffusion):
            for shape in self.shapes[layer].each():
                shape.delete_property('net')

        # one contact column per diffusion, over the narrower device where two share it
        spots = {}
        for transistor, shape in self._transistor_layouts.items():
            active = shape._active_box
            centre = shape._gate_path.bbox().center().x
            for side, net in ((-1, transistor.source_net), (1, transistor.drain_net)):
                reach = tech.break_contact if (transistor, side) in inward else tech.unit_cell_width // 2
                x = centre + side * reach
                if (shape.l_diffusion, x) in spots:
                    _, bottom, top = spots[(shape.l_diffusion, x)]
                    spots[(shape.l_diffusion, x)] = (net, max(bottom, active.bottom), min(top, active.top))
                else:
                    spots[(shape.l_diffusion, x)] = (net, active.bottom, active.top)
        gates = {transistor.gate_net for transistor in self._transistors_abstract}
        supplies = {self.GND_NET, self.SUPPLY_VOLTAGE_NET}
        places = Counter(net for net, _, _ in spots.values())
        contacted = gates | supplies | set(self.io_pins) | {net for net, count in places.items() if count > 1}

        self.contact_columns = []
        for (layer, x), (net, bottom, top) in sorted(spots.items(), key=lambda item: (item[0][0], item[0][1])):
            if net not in contacted:
                continue
            self._draw_contacts(layer, x, bottom, top, net)

    def _fit_diffusions(self):
        """Trim diffusions at a one-column break and at a width step.

        Two diffusions one empty column apart are 0.19 um apart where difftap.3
        asks 0.27 um, so each side facing the break moves its contacts inwards
        and ends 0.04 um past them. Where a wider device shares a diffusion with
        a narrower one, the wider diffusion steps back to 0.075 um from the
        narrower gate (poly.4).
        """
        tech = self.tech
        shapes = {shape.location: shape for shape in self._transistor_layouts.values()}
        pitch = tech.unit_cell_width
        gate = tech.gate_length
        inward = set()
        for (column, row), shape in shapes.items():
            active = shape._active_box
            centre = shape._gate_path.bbox().center().x
            left, right = active.left, active.right
            for side in (-1, 1):
                neighbour = shapes.get((column + side, row))
                beyond = shapes.get((column + 2 * side, row))
                if neighbour is None and beyond is not None:
                    edge = centre + side * tech.break_reach
                    inward.add((shape.abstract_transistor, side))
                elif neighbour is not None and neighbour.abstract_transistor.channel_width < shape.abstract_transistor.channel_width:
                    edge = centre + side * (pitch - gate // 2 - tech.min_spacing[(l_poly, shape.l_diffusion)])
                else:
                    continue
                if side < 0:
                    left = edge
                else:
                    right = edge
            if (left, right) == (active.left, active.right):
                continue
            bottom, top = active.bottom, active.top
            split = centre - gate // 2
            shape._active_box = db.Box(left, bottom, right, top)
            shape._source_box = db.Box(left, bottom, split, top)
            shape._drain_box = db.Box(split, bottom, right, top)
        return inward

    def _draw_contacts(self, layer, x, bottom, top, net):
        size = self.tech.via_size[l_ndiff_contact]
        try:
            rows, strip_low, strip_high = contact_column(
                self.tech, bottom, top, net == self.GND_NET and layer == l_ndiffusion,
                net == self.SUPPLY_VOLTAGE_NET and layer == l_pdiffusion)
        except ValueError as error:
            raise PlaceError(f'{net} at x={x} nm: {error}') from error

        contact_layer = l_ndiff_contact if layer == l_ndiffusion else l_pdiff_contact
        for y in rows:
            self.shapes[contact_layer].insert(db.Box(x - size // 2, y, x + size // 2, y + size)).set_property('net', net)
        self.shapes[l_metal1].insert(db.Box(x - size // 2, strip_low, x + size // 2, strip_high)).set_property('net', net)
        self.contact_columns.append((layer, x, net, len(rows)))

    def _05_draw_cell_template(self):
        super()._05_draw_cell_template()

        # Widen the frame by one grid step so that the router's grid reaches
        # the right side as it reaches the left. Both outer columns lie inside
        # the finished cell, whose width finish rounds up from the diffusion.
        self.shapes[l_abutment_box].insert(db.Box(0, 0, self._cell_width + self.tech.routing_grid_pitch_x,
                                                  self._cell_height))

    def _06_route(self):
        self.router.shapes = self.shapes
        try:
            routed = super()._06_route()
        except PlaceError:
            raise
        except Exception as error:
            self.router.failure = self.router.failure or str(error)
            return False
        if not routed:
            return False

        # poly gaps of one net that the router closed
        for net, box in self.router.fills:
            self.shapes[l_poly].insert(box).set_property('net', net)

        # directional pads of li.5, licon.8a and met1.5, as the router assumed
        for net, tree in self._routing_trees.items():
            for node in tree.nodes:
                if node[0] not in self.tech.via_pads:
                    continue
                x, y = node[1]
                half = self.tech.via_size[node[0]] // 2
                for pad_layer, (extra_x, extra_y) in self.tech.via_pads[node[0]].items():
                    pad = _box(x, y, half + extra_x, half + extra_y)
                    self.shapes[pad_layer].insert(pad).set_property('net', net)
        return True

    def _08_2_insert_well_taps(self, vdd_net, gnd_net):
        """Tapless cells: lclayout would tie the bare nwell to VPWR here."""

    def _08_03_connect_well_taps(self, gnd_net, vdd_net):
        """Tapless cells."""


def transistor_rows(cell_layout):
    """Gate nets of each row in column order, '0' for an empty column."""
    rows = {}
    placement = cell_layout._abstract_cell
    for name, row in (('n', placement.lower), ('p', placement.upper)):
        rows[name] = ['0' if transistor is None else transistor.gate_net for transistor in row]
    return rows


class IterationCount(logging.Handler):
    """PathFinder iterations of each routing round, as lclayout logs them."""

    def __init__(self):
        super().__init__(logging.INFO)
        self.rounds = []

    def emit(self, record):
        if record.msg.startswith('Start global routing'):
            self.rounds.append(0)
        elif record.msg.startswith('Routing iteration') and self.rounds:
            self.rounds[-1] += 1


def check_view(netlist, name):
    """lclayout asserts on a file that holds other subcircuits, so refuse it first."""
    try:
        with open(netlist) as handle:
            found = [line.split()[1] for line in handle if line.lower().startswith('.subckt') and len(line.split()) > 1]
    except OSError as error:
        raise PlaceError(f'{name}: cannot read {netlist}: {error.strerror}') from error
    if found != [name]:
        raise PlaceError(f'{name}: the netlist must hold this one subcircuit, and it holds {", ".join(found) or "none"}')


def complement_pairs(nets):
    """True and complement rails among the inputs (A and AB)."""
    return {frozenset((net, net + 'B')) for net in nets if net + 'B' in nets}


def row_orders(transistors, limit=TOURS):
    """Single-row orders with the fewest breaks, None for a break, from the first Euler tours."""
    if not transistors:
        return [[]]
    graph = euler_placer._transistors2graph(transistors)
    orders = {}
    for even in eulertours.construct_even_degree_graphs(graph):
        for tour in eulertours.find_all_euler_tours(even, limit=limit):
            row = []
            for left, _, device in tour:
                if isinstance(device, Transistor):
                    row.append(device if device.source_net == left else device.flipped())
                else:
                    row.append(None)

            # rotate the tour so that a break falls at the row's end
            row = euler_placer._trim_none(row)
            if row[0].source_net != row[-1].drain_net:
                row.append(None)
            for shift in range(len(row)):
                turned = euler_placer._trim_none(row[shift:] + row[:shift])
                if row[shift] is not None:
                    orders.setdefault(row_key(turned), turned)
    shortest = min(len(row) for row in orders.values())
    return [row for row in orders.values() if len(row) == shortest]


def row_key(row):
    return tuple(None if device is None else (device.name, device.source_net) for device in row)


def cell_key(cell):
    return row_key(euler_placer._trim_none(list(cell.lower))), row_key(euler_placer._trim_none(list(cell.upper)))


class BoundedEulerPlacer:
    """lclayout's Euler placer, ranking only the first TOURS Euler tours of each row.

    lclayout's meta placer counts tours only up to a limit and then lets its
    Euler placer list them all, which did not end within 15 minutes on the 18
    devices of dvmaj3_2. Its hierarchical placer did not end within 2 minutes.
    """

    def place(self, transistors):
        nmos = [device for device in transistors if device.channel_type.name == 'NMOS']
        pmos = [device for device in transistors if device.channel_type.name == 'PMOS']
        cells = [euler_placer._assemble_cell(lower, upper) for lower in row_orders(nmos) for upper in row_orders(pmos)]
        inputs = net_util.get_cell_inputs(transistors)

        def rank(cell):
            order = (euler_placer._row_io_ordering_cost(cell.lower, inputs, {}) +
                     euler_placer._row_io_ordering_cost(cell.upper, inputs, {}))
            return -euler_placer._num_gate_matches(cell), euler_placer.wiring_length_bbox(cell), order

        yield from sorted(cells, key=rank)


def lclayout_placer(transistors):
    """lclayout's meta placer, or the bounded Euler placer for a row with more than TOURS tours."""
    for channel in ('NMOS', 'PMOS'):
        row = [device for device in transistors if device.channel_type.name == channel]
        if not row:
            continue
        graph = euler_placer._transistors2graph(row)
        tours = sum(len(eulertours.find_all_euler_tours(even, limit=TOURS + 1))
                    for even in eulertours.construct_even_degree_graphs(graph))
        if tours > TOURS:
            return BoundedEulerPlacer()
    return meta_placer.MetaTransistorPlacer()


def paired_placement(transistors, inputs):
    """The placement with the most inputs beside their complements in the n row."""
    pairs = complement_pairs(inputs)

    def pairing(row):
        return sum(1 for left, right in zip(row, row[1:])
                   if left is not None and right is not None and frozenset((left.gate_net, right.gate_net)) in pairs)

    nmos = [device for device in transistors if device.channel_type.name == 'NMOS']
    pmos = [device for device in transistors if device.channel_type.name == 'PMOS']
    lower = row_orders(nmos)
    most = max(pairing(row) for row in lower)
    lower = [row for row in lower if pairing(row) == most]
    cells = [euler_placer._assemble_cell(n_row, p_row) for n_row in lower for p_row in row_orders(pmos)]
    return max(cells, key=lambda cell: (euler_placer._num_gate_matches(cell), -euler_placer.wiring_length_bbox(cell)))


def aligned(cell):
    """The cell with its shorter row slid under or over the nets it shares with the longer.

    lclayout puts both rows at the left side, which left the cross-coupled
    loads of dvmaj3_1 far from their trees. The shorter row takes the offset
    with the least sum, over shared nets, of the distance between the mean x
    of the net in one row and in the other, the first such offset on a tie.
    """
    lower = euler_placer._trim_none(list(cell.lower))
    upper = euler_placer._trim_none(list(cell.upper))
    short, long_row = (upper, lower) if len(upper) <= len(lower) else (lower, upper)

    def spots(row, shift):
        found = {}
        for column, device in enumerate(row):
            if device is not None:
                for net, x in ((device.source_net, column), (device.gate_net, column + 0.5),
                               (device.drain_net, column + 1)):
                    found.setdefault(net, []).append(x + shift)
        return {net: sum(xs) / len(xs) for net, xs in found.items()}

    fixed = spots(long_row, 0)

    def cost(shift):
        moved = spots(short, shift)
        return sum(abs(moved[net] - fixed[net]) for net in moved.keys() & fixed.keys())

    shift = min(range(len(long_row) - len(short) + 1), key=lambda offset: (cost(offset), offset))
    if short is upper:
        return euler_placer._assemble_cell(lower, [None] * shift + upper)
    return euler_placer._assemble_cell([None] * shift + lower, upper)


def break_columns(tech):
    """Empty columns that a diffusion break takes, so that difftap.3 holds across it."""
    pitch = tech.unit_cell_width
    spacing = tech.min_spacing[(l_ndiffusion, l_ndiffusion)]
    if 2 * pitch - 2 * tech.break_reach >= spacing:
        return 1
    reach = pitch // 2 + tech.via_size[l_ndiff_contact] // 2 + tech.diff_contact_enclosure
    if 3 * pitch - 2 * reach >= spacing:
        return 2
    raise PlaceError(f'a diffusion break at {pitch} nm pitch needs more than two empty columns')


def widened(cell, columns):
    """The cell with each break inside a row as wide as the template needs."""
    rows = []
    for row in (euler_placer._trim_none(list(cell.lower)), euler_placer._trim_none(list(cell.upper))):
        wide = []
        for device in row:
            if device is None and wide and wide[-1] is None:
                continue
            wide += [None] * columns if device is None else [device]
        rows.append(wide)
    return euler_placer._assemble_cell(*rows)


def split(cell, length):
    """The cell with a break after every length devices of each unbroken run."""
    rows = []
    for row in (euler_placer._trim_none(list(cell.lower)), euler_placer._trim_none(list(cell.upper))):
        cut, run = [], 0
        for device in row:
            if device is not None and run == length:
                cut.append(None)
                run = 0
            cut.append(device)
            run = 0 if device is None else run + 1
        rows.append(cut)
    return euler_placer._assemble_cell(*rows)


def doubled(oriented, names):
    """Rows whose devices the target draws in two fingers: the row and its mirror image on the second fingers.

    A device MN of the recovered path stands for MN1 and MN2 of the target
    netlist, so both fingers of each device meet the same source or drain
    nets. The halves meet at the row's end that is not a supply rail, which
    shares that end's diffusion and leaves the rails at the row's ends. Two
    outputs at the row's ends, the other way round, routed far less often.
    """
    rows = {}
    for channel, row in oriented.items():
        devices = [entry[0] for entry in row if entry is not None]
        split = [device for device in devices if device.name not in names]
        if not split:
            rows[channel] = row
            continue
        lacking = [device.name for device in split if not {device.name + '1', device.name + '2'} <= names]
        if lacking or len(split) != len(devices):
            odd = lacking or [device.name for device in devices if device not in split]
            raise PlaceError(f'{channel} row: the target netlist has neither {", ".join(odd)} nor two fingers '
                             f'of each, so the recovered row cannot be drawn from it')

        def finger(entry, number, mirrored):
            if entry is None:
                return None
            device, left, right = entry
            renamed = dataclasses.replace(device, name=f'{device.name}{number}')
            return (renamed, right, left) if mirrored else (renamed, left, right)

        path = [finger(entry, 1, False) for entry in row]
        mirror = [finger(entry, 2, True) for entry in row[::-1]]
        rails = [net.upper() in SUPPLIES for net in (row[0][1], row[-1][2])]
        rows[channel] = mirror + path if rails == [False, True] else path + mirror
    return rows


def kept_placement(tech, transistors, oriented):
    """The recovered rows in their own order, each device turned to face its neighbours."""
    devices = {device.name: device for device in transistors}
    rows = []
    for channel in ('n', 'p'):
        row = []
        for entry in oriented[channel]:
            if entry is None:
                row.append(None)
                continue
            device, left, _ = entry
            if device.name not in devices:
                raise PlaceError(f'the recovered path names {device.name}, which the target netlist lacks')
            # lclayout reads net names in upper case
            transistor = devices[device.name]
            row.append(transistor if transistor.source_net.upper() == left.upper() else transistor.flipped())
        rows.append(row)
    return widened(euler_placer._assemble_cell(*rows), break_columns(tech))


def write_placement(path, name, cell):
    """A placement file in lclayout's own format."""
    devices = [device for device in cell.lower + cell.upper if device is not None]
    data = {
        'placement_file_version': '0.0',
        'description': f'transistor placement of {name}, written by icor.place',
        'cell_name': name,
        'transistor_locations': {device.name: location for device, location in cell.get_transistor_locations()},
        'transistor_nets': {device.name: (device.source_net, device.gate_net, device.drain_net) for device in devices},
    }
    with open(path, 'w') as handle:
        json.dump(data, handle, indent=None, sort_keys=True)


def load_netlist(template_path, name, netlist):
    """The template and an lclayout run with the cell's transistors loaded."""
    tech = templates.fresh(templates.load(template_path))
    loader = CellLayout(tech=tech, layout=db.Layout(), placer=meta_placer.MetaTransistorPlacer(),
                        router=ExactRouter(tech))
    loader._00_00_check_tech()
    loader._00_01_prepare_tech()
    loader._01_load_netlist(netlist, name)
    return tech, loader


def candidates(template_path, name, netlist, count=CANDIDATES, recovered=None, kept_only=False):
    """Placements to route in turn.

    Without a recovered path these are lclayout's first placements, then
    the first of them split into shorter diffusions where the template gives
    split_runs, then the paired one unless an earlier candidate equals it.
    With one, the kept order comes first, and the others follow less any
    equal to it.
    """
    tech, loader = load_netlist(template_path, name, netlist)
    transistors = loader._transistors_abstract
    columns = break_columns(tech)

    found = {}
    if recovered is not None:
        kept = aligned(kept_placement(tech, transistors, recovered))
        found[cell_key(kept)] = ('kept', kept)
        yield found[cell_key(kept)]
        if kept_only:
            return
    number = 0
    first = None
    for cell in itertools.islice(lclayout_placer(transistors).place(transistors), count):
        if first is None:
            first = cell
        cell = aligned(widened(cell, columns))
        if cell_key(cell) in found:
            continue
        number += 1
        found[cell_key(cell)] = (f'lclayout-{number}', cell)
        yield found[cell_key(cell)]

    # lclayout's first placement in shorter diffusions, where the template asks for it
    for length in getattr(tech, 'split_runs', ()) if first else ():
        cell = aligned(widened(split(first, length), columns))
        if cell_key(cell) not in found:
            found[cell_key(cell)] = (f'split-{length}', cell)
            yield found[cell_key(cell)]
    inputs = set(loader.io_pins) & {device.gate_net for device in transistors}
    paired = aligned(widened(paired_placement(transistors, inputs), columns))
    if cell_key(paired) not in found:
        found[cell_key(paired)] = ('paired', paired)
        yield found[cell_key(paired)]


def recovered_rows(paths_path, source_netlist):
    """The recovered rows, checked against the source netlist before lclayout runs."""
    try:
        circuit = netlists.parse(source_netlist)
        return euler.orient(euler.read_paths(paths_path), circuit)
    except (euler.EulerError, netlists.NetlistError) as error:
        raise PlaceError(str(error)) from error


def view_devices(netlist):
    """Transistor names of an lclayout view as lclayout reads them, without the M of the device line."""
    with open(netlist) as handle:
        return {line.split()[0][1:] for line in handle if line[:1].upper() == 'M' and len(line.split()) > 1}


def chosen_rows(paths, sources, netlist):
    """The recovered rows whose devices the target netlist has, else the first, doubled into two fingers.

    A sized cell is given the path of each drive of its topology, and takes
    the one drawn with the fingers of its widths.
    """
    names = view_devices(netlist)
    found = [(path, recovered_rows(path, source)) for path, source in zip(paths, sources)]
    for path, rows in found:
        if all(entry is None or entry[0].name in names for row in rows.values() for entry in row):
            return path, rows
    path, rows = found[0]
    return path, doubled(rows, names)


def route(template_path, name, netlist, placement_path, iterations):
    """Route one placement; the layout, or None with the router's reason."""
    tech = templates.fresh(templates.load(template_path))
    started = time.monotonic()
    counter = IterationCount()
    pathfinder = logging.getLogger('lclayout.graphrouter.pathfinder')
    pathfinder.setLevel(logging.INFO)
    pathfinder.addHandler(counter)
    layout = db.Layout()
    router = ExactRouter(tech, iterations)
    cell_layout = CellLayout(tech=tech, layout=layout, placer=meta_placer.MetaTransistorPlacer(), router=router)
    result = {'iterations': counter.rounds, 'rows': None, 'routed': False, 'reason': ''}
    try:
        top, _, _ = cell_layout.create_cell_layout(name, netlist, placement_path)
    except PlaceError:
        raise
    except Exception as error:
        result['reason'] = router.failure or str(error)
        top = None
    finally:
        pathfinder.removeHandler(counter)
        result['seconds'] = round(time.monotonic() - started, 1)
    if cell_layout._abstract_cell is not None:
        result['rows'] = transistor_rows(cell_layout)
    if top is None:
        return result, None

    # lclayout's own LVS of the drawing
    reference = lvs.read_netlist_mos4_to_mos3(netlist)
    for circuit in [c for c in reference.each_circuit() if c.name.lower() != name.lower()]:
        reference.remove(circuit)
    if not same_circuit(lvs.extract_netlist(layout, top), reference):
        raise PlaceError(f'{name}: the routed layout does not match {netlist}')
    result['routed'] = True
    return result, (tech, layout, cell_layout)


def place(template_path, cell, netlist, out_dir, iterations=ROUTE_ITERATIONS, count=CANDIDATES, fallback=True,
          every=False, paths=(), sources=(), kept_only=False):
    """Route the candidates in turn until one routes, else draw the first with icor.draw.

    With recovered paths (each checked against its source netlist) the
    outcome is kept, re-placed or drawn. With every, each candidate is
    routed and recorded, and the first that routed is used.
    """
    tech = templates.load(template_path)
    name = f'{tech.library}__{cell}'
    check_view(netlist, name)
    if len(paths) != len(sources):
        raise PlaceError('each paths file needs its source netlist')
    taken, recovered = chosen_rows(paths, sources, netlist) if paths else (None, None)
    os.makedirs(out_dir, exist_ok=True)
    started = time.monotonic()
    stale = [os.path.join(out_dir, stem) for stem in ('placement.json', 'place.json', 'draw.json', 'raw.gds')]
    for path in stale + glob.glob(os.path.join(out_dir, 'placement-*.json')):
        if os.path.exists(path):
            os.remove(path)

    tried = []
    chosen = None
    for label, placement in candidates(template_path, name, netlist, count, recovered, kept_only):
        placement_path = os.path.join(out_dir, f'placement-{label}.json')
        write_placement(placement_path, name, placement)
        result, routed = route(template_path, name, netlist, placement_path, iterations)
        tried.append(dict(result, candidate=label))
        logger.info('%s: %s', label, 'routed' if routed else result['reason'])
        print(f'icor.place: {name}: candidate {label}: {"routed" if routed else "failed"}, '
              f'PathFinder iterations {"+".join(map(str, result["iterations"])) or "none"}, {result["seconds"]} s')
        if routed and chosen is None:
            chosen = (tried[-1], routed)
            shutil.copyfile(placement_path, os.path.join(out_dir, 'placement.json'))
        if chosen and not every:
            break

    summary = {'cell': name, 'candidates': tried, 'seconds': round(time.monotonic() - started, 1)}
    if recovered is not None:
        summary['recovered'] = {channel: ['0' if entry is None else entry[0].gate for entry in row]
                                for channel, row in recovered.items()}
        summary['paths'] = taken
    if chosen is None:
        reasons = '; '.join(f'{result["candidate"]}: {result["reason"]}' for result in tried)
        summary.update({'outcome': 'unrouted', 'reason': f'no candidate routed ({reasons})'})
        # draw from the first candidate that the writer can draw
        for result in tried if fallback else []:
            placement_path = os.path.join(out_dir, f'placement-{result["candidate"]}.json')
            try:
                drawn = draw.write_drawn(tech, netlist, placement_path, out_dir)
            except draw.DrawError as error:
                summary['reason'] += f'; icor.draw from {result["candidate"]}: {error}'
            else:
                print(f'icor.place: {name}: outcome drawn, by icor.draw from {result["candidate"]}')
                summary.update({'outcome': 'drawn', 'drawn': result['candidate'], 'rows': drawn['rows'],
                                'columns': drawn['columns']})
                break
        summary['seconds'] = round(time.monotonic() - started, 1)
        with open(os.path.join(out_dir, 'place.json'), 'w') as handle:
            json.dump(summary, handle, indent=1, sort_keys=True)
        if summary['outcome'] != 'drawn':
            raise RouteError(f'{name}: {summary["reason"]}')
        return summary

    result, (tech, layout, cell_layout) = chosen
    raw = remap_layers(layout, tech.output_map)
    raw.dbu = tech.db_unit * 1e6
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    raw.write(os.path.join(out_dir, 'raw.gds'), options)
    if recovered is None:
        outcome = 'routed'
    else:
        outcome = 'kept' if result['candidate'] == 'kept' else 're-placed'
    print(f'icor.place: {name}: outcome {outcome}')
    summary.update({
        'outcome': outcome,
        'routed': result['candidate'],
        'rows': result['rows'],
        'columns': cell_layout._abstract_cell.width,
        'iterations': result['iterations'],
        'contacts': [{'x': x, 'net': net, 'licons': count, 'row': 'n' if layer == l_ndiffusion else 'p'}
                     for layer, x, net, count in cell_layout.contact_columns],
    })
    with open(os.path.join(out_dir, 'place.json'), 'w') as handle:
        json.dump(summary, handle, indent=1, sort_keys=True)
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog='icor.place')
    parser.add_argument('--template', required=True)
    parser.add_argument('--cell', required=True)
    parser.add_argument('--iterations', type=int, default=ROUTE_ITERATIONS)
    parser.add_argument('--candidates', type=int, default=CANDIDATES, help="lclayout placements to try")
    parser.add_argument('--no-fallback', action='store_true', help='fail rather than draw with icor.draw')
    parser.add_argument('--every', action='store_true', help='route and record every candidate')
    parser.add_argument('--paths', action='append', default=[],
                        help='recovered rows of a source cell (icor.euler); repeat for each drive of a sized cell')
    parser.add_argument('--source', action='append', default=[],
                        help='source netlist that the recovered rows are checked against, one for each --paths')
    parser.add_argument('--kept-only', action='store_true', help='route the recovered order alone')
    parser.add_argument('netlist')
    parser.add_argument('out_dir')
    args = parser.parse_args(argv)
    if len(args.paths) != len(args.source):
        parser.error('--paths and --source go together')
    if args.kept_only and not args.paths:
        parser.error('--kept-only needs --paths')

    # refuse a bad template before anything is written
    try:
        templates.load(args.template)
    except templates.TemplateError as error:
        print(f'icor.place: {error}', file=sys.stderr)
        return 1

    os.makedirs(args.out_dir, exist_ok=True)
    logging.basicConfig(filename=os.path.join(args.out_dir, 'lclayout.log'), filemode='w', level=logging.INFO,
                        format='%(module)s %(levelname)s: %(message)s')
    print(f'icor.place: {args.cell}: placing and routing with lclayout')
    try:
        summary = place(args.template, args.cell, args.netlist, args.out_dir, args.iterations, args.candidates,
                        fallback=not args.no_fallback, every=args.every, paths=args.paths, sources=args.source,
                        kept_only=args.kept_only)
    except (PlaceError, templates.TemplateError) as error:
        print(f'icor.place: {error}', file=sys.stderr)
        return 1
    rows = ' / '.join(f'{row}: {"-".join(nets)}' for row, nets in sorted(summary['rows'].items()))
    if summary['outcome'] == 'drawn':
        print(f'icor.place: {summary["cell"]}: {summary["reason"]}')
        print(f'icor.place: {summary["cell"]}: drawn by icor.draw from candidate {summary["drawn"]} in '
              f'{summary["columns"]} columns ({rows}), '
              f'{summary["seconds"]} s in all')
        return 0
    print(f'icor.place: {summary["cell"]}: routed candidate {summary["routed"]}, {summary["columns"]} columns '
          f'({rows}), {summary["seconds"]} s in all')
    return 0


if __name__ == '__main__':
    sys.exit(main())
