# Transistor placement and routing through lclayout
import argparse
import itertools
import json
import logging
import os
import sys
from collections import Counter, defaultdict

import klayout.db as db
import networkx as nx
from lclayout.graphrouter.graphrouter import GraphRouter
from lclayout.graphrouter.hv_router import HVGraphRouter
from lclayout.graphrouter.pathfinder import PathFinderGraphRouter
from lclayout.graphrouter.signal_router import DijkstraRouter
from lclayout.layout.layers import (
    l_metal1, l_ndiff_contact, l_ndiffusion, l_pdiff_contact, l_pdiffusion, l_poly,
    l_poly_contact, l_via1)
from lclayout.lvs import lvs
from lclayout.place import meta_placer
from lclayout.standalone import LcLayout
from lclayout.writer.writer import remap_layers

from icor import template as templates
from icor.draw import contact_rows

ROUTE_ITERATIONS = 100
PIN_WEIGHT = 10 ** 13
logger = logging.getLogger('icor.place')


class PlaceError(Exception):
    pass


def _virtual(node):
    return isinstance(node[0], str) and node[0].startswith('virtual')


def _box(x, y, half_x, half_y):
    return db.Box(x - half_x, y - half_y, x + half_x, y + half_y)


def _gap(a, b):
    dx = max(b.left - a.right, a.left - b.right, 0)
    dy = max(b.bottom - a.top, a.bottom - b.top, 0)
    return (dx * dx + dy * dy) ** 0.5


class ExactRouter(GraphRouter):
    """PathFinder with conflicts taken from the shapes that are really drawn.

    lclayout pairs a node only with nodes on routing layers and draws every via
    enclosure as a square, so it misses via-to-via conflicts and cannot fit the
    directional pads of li.5 and licon.8a. This wrapper adds those conflicts,
    keeps pins on the template's tracks and makes a pin too dear to be used as
    a shortcut between two parts of a net.
    """

    def __init__(self, tech, iterations=ROUTE_ITERATIONS):
        self.tech = tech
        self.shapes = None
        self.inner = HVGraphRouter(PathFinderGraphRouter(DijkstraRouter(), max_iterations=iterations),
                                   orientation_change_penalty=tech.orientation_change_penalty)
        self.iterations = iterations
        self.pin_pitch, self.pin_offset = tech.pin_track[0], 0
        self.failure = None

    def footprint(self, node):
        layer, (x, y) = node
        tech = self.tech
        if layer == l_metal1:
            half = tech.wire_width[l_metal1] // 2
            return {l_metal1: [_box(x, y, half, half)]}
        if layer == l_poly:
            half = tech.wire_width[l_poly] // 2
            return {l_poly: [_box(x, y, half, half)]}
        if layer == l_poly_contact:
            half = tech.via_size[l_poly_contact] // 2
            prints = {l_poly_contact: [_box(x, y, half, half)]}
            for pad_layer, (extra_x, extra_y) in tech.poly_contact_pads.items():
                prints[pad_layer] = [_box(x, y, half + extra_x, half + extra_y)]
            return prints
        return {}

    def spacing(self, first, second):
        rules = self.tech.min_spacing
        return rules.get((first, second), rules.get((second, first)))

    def route(self, graph, signals, reserved_nodes=None, node_conflict=None,
              equivalent_nodes=None, is_virtual_node_fn=None):
        self.failure = None
        graph = graph.copy()

        # pins on tracks only, and never a shortcut
        for terminals in signals.values():
            for virtual in terminals:
                if virtual[0] != 'virtual_pin':
                    continue
                for node in list(graph.neighbors(virtual)):
                    if (node[1][0] - self.pin_offset) % self.pin_pitch:
                        graph.remove_edge(virtual, node)
                    else:
                        graph[virtual][node]['weight'] = PIN_WEIGHT
        terminal_nodes = {node for terminals in signals.values() for virtual in terminals
                          for node in graph.neighbors(virtual)}

        nodes = [node for node in graph if not _virtual(node)]
        prints = {node: self.footprint(node) for node in nodes}

        # nodes too close to drawn shapes belong to that shape's net
        drawn = defaultdict(lambda: defaultdict(db.Region))
        for layer in (l_metal1, l_poly, l_ndiff_contact, l_pdiff_contact, l_ndiffusion, l_pdiffusion):
            for shape in self.shapes[layer].each():
                if not shape.is_text():
                    drawn[layer][shape.property('net')].insert(shape.polygon)
        owners = defaultdict(set)
        for node, prints_of_node in prints.items():
            for layer, boxes in prints_of_node.items():
                for drawn_layer, by_net in drawn.items():
                    rule = self.spacing(layer, drawn_layer)
                    if rule is None:
                        continue
                    for net, region in by_net.items():
                        near = region.sized(rule - 1)
                        if any(near.interacting(db.Region(box)).count() for box in boxes):
                            owners[node].add(net)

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
                    if other != node and self.clash(prints[node], prints[other]):
                        conflicts[node].add(other)
                        conflicts[other].add(node)
        for node, members in conflicts.items():
            for member in members:
                conflicts[member].add(node)
        reserved = {net: {node for node in members if node in graph} for net, members in reserved.items()}

        try:
            trees = self.inner.route(graph, signals=signals, reserved_nodes=reserved,
                                     node_conflict=conflicts, equivalent_nodes=equivalent_nodes,
                                     is_virtual_node_fn=is_virtual_node_fn)
        except Exception as error:
            self.failure = str(error)
            return None
        if trees is None:
            self.failure = f'no route within {self.iterations} PathFinder iterations'
        return trees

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


class CellLayout(LcLayout):
    """lclayout with Icor's diffusion contacts, pads and no well taps."""

    def _04_draw_transistors(self):
        super()._04_draw_transistors()
        tech = self.tech

        # S/D contacts are drawn here, so lclayout routes from li1 only
        for layer in (l_ndiffusion, l_pdiffusion):
            for shape in self.shapes[layer].each():
                shape.delete_property('net')

        spots = {}
        for transistor, shape in self._transistor_layouts.items():
            active = shape._active_box
            centre = active.center().x
            half = tech.unit_cell_width // 2
            for x, net in ((centre - half, transistor.source_net), (centre + half, transistor.drain_net)):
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

    def _draw_contacts(self, layer, x, bottom, top, net):
        tech = self.tech
        height = tech.unit_cell_height
        size = tech.via_size[l_ndiff_contact]
        extension = tech.li1_contact_extension
        rail_clearance = tech.power_rail_width // 2 + tech.min_spacing[(l_metal1, l_metal1)] + extension

        low = bottom + tech.diff_contact_enclosure
        high = top - tech.diff_contact_enclosure
        supply_below = net == self.GND_NET and layer == l_ndiffusion
        supply_above = net == self.SUPPLY_VOLTAGE_NET and layer == l_pdiffusion
        if not supply_below:
            low = max(low, rail_clearance)
        if not supply_above:
            high = min(high, height - rail_clearance)
        try:
            rows = contact_rows(low, high, tech)
        except ValueError as error:
            raise PlaceError(f'{net} at x={x} nm: {error}') from error

        contact_layer = l_ndiff_contact if layer == l_ndiffusion else l_pdiff_contact
        for y in rows:
            self.shapes[contact_layer].insert(db.Box(x - size // 2, y, x + size // 2, y + size)).set_property('net', net)
        strip_low = 0 if supply_below else rows[0] - extension
        strip_high = height if supply_above else rows[-1] + size + extension
        self.shapes[l_metal1].insert(db.Box(x - size // 2, strip_low, x + size // 2, strip_high)).set_property('net', net)
        self.contact_columns.append((layer, x, net, len(rows)))

    def _06_route(self):
        self.router.shapes = self.shapes
        try:
            routed = super()._06_route()
        except Exception as error:
            self.router.failure = self.router.failure or str(error)
            return False
        if not routed:
            return False

        # directional pads of li.5 and licon.8a, as the router assumed
        half = self.tech.via_size[l_poly_contact] // 2
        for net, tree in self._routing_trees.items():
            for node in tree.nodes:
                if node[0] != l_poly_contact:
                    continue
                x, y = node[1]
                for pad_layer, (extra_x, extra_y) in self.tech.poly_contact_pads.items():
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


def place(template_path, cell, netlist, out_dir, iterations=ROUTE_ITERATIONS):
    tech = templates.fresh(templates.load(template_path))
    os.makedirs(out_dir, exist_ok=True)
    name = f'{tech.library}__{cell}'

    layout = db.Layout()
    router = ExactRouter(tech, iterations)
    cell_layout = CellLayout(tech=tech, layout=layout, placer=meta_placer.MetaTransistorPlacer(), router=router)
    placement_path = os.path.join(out_dir, 'placement.json')
    if os.path.exists(placement_path):
        os.remove(placement_path)
    try:
        top, _, _ = cell_layout.create_cell_layout(name, netlist, placement_path)
    except PlaceError:
        raise
    except Exception as error:
        raise PlaceError(f'{name}: lclayout failed: {router.failure or error}') from error

    # lclayout's own LVS of the drawing
    reference = lvs.read_netlist_mos4_to_mos3(netlist)
    for circuit in [c for c in reference.each_circuit() if c.name.lower() != name.lower()]:
        reference.remove(circuit)
    if not lvs.compare_netlist(lvs.extract_netlist(layout, top), reference):
        raise PlaceError(f'{name}: the routed layout does not match {netlist}')

    raw = remap_layers(layout, tech.output_map)
    raw.dbu = tech.db_unit * 1e6
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    raw.write(os.path.join(out_dir, 'raw.gds'), options)
    summary = {
        'cell': name,
        'rows': transistor_rows(cell_layout),
        'columns': cell_layout._abstract_cell.width,
        'contacts': [{'x': x, 'net': net, 'licons': count, 'row': 'n' if layer == l_ndiffusion else 'p'}
                     for layer, x, net, count in cell_layout.contact_columns],
    }
    with open(os.path.join(out_dir, 'place.json'), 'w') as handle:
        json.dump(summary, handle, indent=1, sort_keys=True)
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog='icor.place')
    parser.add_argument('--template', required=True)
    parser.add_argument('--cell', required=True)
    parser.add_argument('--iterations', type=int, default=ROUTE_ITERATIONS)
    parser.add_argument('netlist')
    parser.add_argument('out_dir')
    args = parser.parse_args(argv)

    os.makedirs(args.out_dir, exist_ok=True)
    logging.basicConfig(filename=os.path.join(args.out_dir, 'lclayout.log'), filemode='w', level=logging.INFO,
                        format='%(module)s %(levelname)s: %(message)s')
    print(f'icor.place: {args.cell}: placing and routing with lclayout')
    try:
        summary = place(args.template, args.cell, args.netlist, args.out_dir, args.iterations)
    except (PlaceError, templates.TemplateError) as error:
        print(f'icor.place: {error}', file=sys.stderr)
        return 1
    rows = ' / '.join(f'{row}: {"-".join(nets)}' for row, nets in sorted(summary['rows'].items()))
    print(f'icor.place: {summary["cell"]}: routed, {summary["columns"]} columns ({rows})')
    return 0


if __name__ == '__main__':
    sys.exit(main())
