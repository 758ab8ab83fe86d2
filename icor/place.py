# Transistor placement through lclayout
import argparse
import dataclasses
import glob
import itertools
import json
import logging
import math
import os
import shutil
import sys
import time
from collections import Counter

import klayout.db as db
from lclayout.layout.layers import (
    l_abutment_box, l_metal1, l_metal1_pin, l_ndiff_contact, l_ndiffusion, l_pdiff_contact, l_pdiffusion, l_poly, l_poly_contact)
from lclayout import router as lclayout_router
from lclayout import routing_graph
from lclayout.layout.transistor import DefaultTransistorLayout
from lclayout.lvs import lvs
from lclayout.data_types import Transistor
from lccommon import net_util
from lclayout.place import euler_placer, eulertours, meta_placer
from lclayout.standalone import LcLayout
from lclayout.writer.writer import remap_layers

from icor import euler
from icor import netlist as netlists
from icor import template as templates
from icor import draw
from icor.draw import contact_column, same_circuit
from icor import route as routes
from icor.route import ROUTE_ITERATIONS, ExactRouter, RouterError, _box

CANDIDATES = 3
TOURS = 200
PAIRS = 10000
SUPPLIES = ('VGND', 'VPWR')
logger = logging.getLogger('icor.place')

# lclayout checks its routing graph against the drawn shapes one point at a
# time; these do the same checks with every point at once
lclayout_router.remove_illegal_routing_edges = routes.remove_illegal_routing_edges
routing_graph.edges_inside = routes.edges_inside
routing_graph.interacting = routes.points_interacting
routing_graph.inside = routes.points_inside
lclayout_router.create_virtual_terminal_nodes = routes.create_virtual_terminal_nodes


class PlaceError(Exception):
    pass


class RouteError(PlaceError):
    """Every candidate placement failed to route."""


class CellLayout(LcLayout):
    """lclayout with Icor's diffusion fitting, contacts, pads and no well taps.

    frame is the number of sites that the cell takes beyond its gate columns.
    In one site the gates sit on site edges, each outer contact strip moves
    in to licon.11 from its gate with licon.5a's enclosure along x, and the
    router keeps every shape half its spacing inside the cell sides. In two
    the drawing is lclayout's own and finish centres the gates in their sites.
    """

    def __init__(self, *args, frame=2, **kwargs):
        super().__init__(*args, **kwargs)
        self.frame = frame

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
        """Trim diffusions at a one-column break, at the row ends of a one-site frame and at a width step.

        Two diffusions one empty column apart are 0.19 um apart where difftap.3
        asks 0.27 um, so each side facing the break moves its contacts inwards
        and ends 0.04 um past them. In a one-site frame every side without a
        neighbour is trimmed the same way, so that each outer gate fits in the
        site between it and the cell side. Where a wider device shares a diffusion with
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
                if neighbour is None and (beyond is not None or self.frame == 1):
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
        left, right = strip_span(self.tech, self.frame, x)
        self.shapes[l_metal1].insert(db.Box(left, strip_low, right, strip_high)).set_property('net', net)
        self.contact_columns.append((layer, x, net, len(rows)))

    def _05_draw_cell_template(self):
        super()._05_draw_cell_template()

        # Widen a two-site frame by one grid step so that the router's grid
        # reaches the right side as it reaches the left. Both outer columns lie
        # inside the finished cell, whose width finish rounds up from the diffusion.
        if self.frame != 1:
            self.shapes[l_abutment_box].insert(db.Box(0, 0, self._cell_width + self.tech.routing_grid_pitch_x,
                                                      self._cell_height))

    def _06_route(self):
        self.router.shapes = self.shapes
        self.router.set_frame(self.frame, self._cell_width)
        try:
            routed = super()._06_route()
        except (PlaceError, RouterError):
            raise
        except Exception as error:
            self.router.failure = self.router.failure or str(error)
            return False
        if not routed:
            return False

        # poly gaps of one net that the router closed
        for net, box in self.router.fills:
            self.shapes[l_poly].insert(box).set_property('net', net)

        # li1 under each pin, which lclayout leaves out where the pin sits on a
        # terminal with no wire, and which the pin's landing cut needs in whole
        half = self.tech.wire_width[l_metal1] // 2
        for net, tree in self._routing_trees.items():
            for node in tree.nodes:
                if node[0] == l_metal1_pin:
                    for other in tree.neighbors(node):
                        if other[0] == l_metal1:
                            self.shapes[l_metal1].insert(_box(*other[1], half, half)).set_property('net', net)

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


def strip_span(tech, frame, x):
    """Left and right side of the li1 over a column of diffusion contacts at x.

    A strip that moved in from a pin track to keep licon.11 takes its li1
    over the track as well, so that a pin there holds its landing cut.
    """
    half = tech.via_size[l_ndiff_contact] // 2
    pitch = tech.pin_track[0]
    offset = templates.pin_offset(tech, frame)
    track = offset + round((x - offset) / pitch) * pitch
    if abs(track - x) < 2 * half:
        return min(x, track) - half, max(x, track) + half
    return x - half, x + half


def transistor_rows(cell_layout):
    """Gate nets of each row in column order, '0' for an empty column."""
    rows = {}
    placement = cell_layout._abstract_cell
    for name, row in (('n', placement.lower), ('p', placement.upper)):
        rows[name] = ['0' if transistor is None else transistor.gate_net for transistor in row]
    return rows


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


def channel_rows(transistors):
    """The n and p devices of a cell, each in its netlist order."""
    nmos = [device for device in transistors if device.channel_type.name == 'NMOS']
    pmos = [device for device in transistors if device.channel_type.name == 'PMOS']
    return nmos, pmos


def row_wiring(row):
    """lclayout's wire length measure over one row alone."""
    spots = [(net, spot) for spot, net in
             enumerate(itertools.chain(*[device.terminals() for device in row if device is not None]))]
    return euler_placer._wiring_length_bbox1(spots)


def gate_order(row):
    return tuple(None if device is None else device.gate_net for device in row)


def row_pairs(lower, upper, inputs, limit=PAIRS):
    """Pairs of n and p rows to rank, at most limit plus one partner for each row kept.

    Up to the limit every pair is ranked. Beyond it each side keeps its best
    rows by their own wire length and input order, as many as the limit
    allows, and every row kept also meets the first row of the other side
    with the same gates in the same order, the pair that a static cell's
    gates line up in.
    """
    if len(lower) * len(upper) <= limit:
        return [(n_row, p_row) for n_row in lower for p_row in upper]

    def best(rows, count):
        return sorted(rows, key=lambda row: (row_wiring(row), euler_placer._row_io_ordering_cost(row, inputs, {})))[:count]

    side = math.isqrt(limit)
    if len(lower) < side:
        kept_lower, kept_upper = lower, best(upper, limit // len(lower))
    elif len(upper) < side:
        kept_lower, kept_upper = best(lower, limit // len(upper)), upper
    else:
        kept_lower, kept_upper = best(lower, side), best(upper, side)
    pairs = [(n_row, p_row) for n_row in kept_lower for p_row in kept_upper]
    seen = {(row_key(n_row), row_key(p_row)) for n_row, p_row in pairs}
    partners = [(kept_lower, upper, False), (kept_upper, lower, True)]
    for rows, others, flipped in partners:
        firsts = {}
        for other in others:
            firsts.setdefault(gate_order(other), other)
        for row in rows:
            other = firsts.get(gate_order(row))
            if other is None:
                continue
            pair = (other, row) if flipped else (row, other)
            key = (row_key(pair[0]), row_key(pair[1]))
            if key not in seen:
                seen.add(key)
                pairs.append(pair)
    return pairs


class BoundedEulerPlacer:
    """lclayout's Euler placer over rows found once and pairs bounded by a count.

    lclayout's meta placer counts tours only up to a limit and then lets its
    Euler placer list them all, which did not end within 15 minutes on the 18
    devices of dvmaj3_2. Its hierarchical placer did not end within 2 minutes.
    """

    def __init__(self, orders, inputs):
        self.orders = orders
        self.inputs = inputs
        self.ranked = 0

    def place(self, transistors):
        pairs = row_pairs(*self.orders, self.inputs)
        self.ranked = len(pairs)
        cells = [euler_placer._assemble_cell(lower, upper) for lower, upper in pairs]

        def rank(cell):
            order = (euler_placer._row_io_ordering_cost(cell.lower, self.inputs, {}) +
                     euler_placer._row_io_ordering_cost(cell.upper, self.inputs, {}))
            return -euler_placer._num_gate_matches(cell), euler_placer.wiring_length_bbox(cell), order

        return iter(sorted(cells, key=rank))


def lclayout_placer(transistors, orders):
    """lclayout's meta placer, or the bounded Euler placer for a row with more than TOURS tours or more than PAIRS pairs."""
    inputs = net_util.get_cell_inputs(transistors)
    if len(orders[0]) * len(orders[1]) > PAIRS:
        return BoundedEulerPlacer(orders, inputs)
    for row in channel_rows(transistors):
        if not row:
            continue
        graph = euler_placer._transistors2graph(row)
        tours = sum(len(eulertours.find_all_euler_tours(even, limit=TOURS + 1))
                    for even in eulertours.construct_even_degree_graphs(graph))
        if tours > TOURS:
            return BoundedEulerPlacer(orders, inputs)
    return meta_placer.MetaTransistorPlacer()


def paired_placement(orders, inputs):
    """The placement with the most inputs beside their complements in the n row, and the count of pairs ranked."""
    pairs = complement_pairs(inputs)

    def pairing(row):
        return sum(1 for left, right in zip(row, row[1:])
                   if left is not None and right is not None and frozenset((left.gate_net, right.gate_net)) in pairs)

    lower, upper = orders
    most = max(pairing(row) for row in lower)
    lower = [row for row in lower if pairing(row) == most]
    cells = [euler_placer._assemble_cell(n_row, p_row) for n_row, p_row in row_pairs(lower, upper, inputs)]
    best = max(cells, key=lambda cell: (euler_placer._num_gate_matches(cell), -euler_placer.wiring_length_bbox(cell)))
    return best, len(cells)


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


def apart(cell, overlap=True):
    """The cell with its rows slid against each other to part the gates of different nets.

    Where an n gate and a p gate of different nets share a column, both gate
    contacts must fit in the channel, which the 2.72 um rows leave too
    narrow for many such columns. The rows take the offset with the fewest
    such columns, then the narrowest cell, then the least shift, the n row
    slid right before the p row on a tie. Without overlap, the offsets
    include those that leave the rows wholly side by side.
    """
    lower = euler_placer._trim_none(list(cell.lower))
    upper = euler_placer._trim_none(list(cell.upper))

    def rows(shift):
        return [None] * max(-shift, 0) + lower, [None] * max(shift, 0) + upper

    def cost(shift):
        low, high = rows(shift)
        parted = sum(1 for first, second in zip(low, high)
                     if first is not None and second is not None and first.gate_net != second.gate_net)
        return parted, max(len(low), len(high)), abs(shift), shift

    reach = 0 if overlap else 1
    shift = min(range(1 - reach - len(upper), len(lower) + reach), key=cost)
    return euler_placer._assemble_cell(*rows(shift))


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


def candidates(template_path, name, netlist, count=CANDIDATES, recovered=()):
    """Placements to route, each with its label.

    Without a recovered path these are lclayout's first placements, then
    the first of them split into shorter diffusions where the template gives
    split_runs, then the paired one unless an earlier candidate equals it.
    Where the template slides the rows by gates, the last is the first
    placement with its rows free to stand side by side.
    With one, the recovered orders come first (compacted, then kept as
    recovered), and the others follow less any with the gate order and
    orientation of either.
    """
    tech, loader = load_netlist(template_path, name, netlist)
    transistors = loader._transistors_abstract
    columns = break_columns(tech)

    found = {}
    recovered_orders = set()
    for label, rows in recovered:
        kept = aligned(kept_placement(tech, transistors, rows))
        recovered_orders.add(order_key(kept))
        found[cell_key(kept)] = (label, kept)
        yield found[cell_key(kept)]

    def fresh(cell):
        return cell_key(cell) not in found and order_key(cell) not in recovered_orders

    slide = apart if getattr(tech, 'slide', 'nets') == 'gates' else aligned

    # each row's orders once, for both placers
    orders = tuple(row_orders(row) for row in channel_rows(transistors))
    placer = lclayout_placer(transistors, orders)
    number = 0
    first = None
    for cell in itertools.islice(placer.place(transistors), count):
        if first is None:
            first = cell
        cell = slide(widened(cell, columns))
        if not fresh(cell):
            continue
        number += 1
        found[cell_key(cell)] = (f'lclayout-{number}', cell)
        yield found[cell_key(cell)]

    # lclayout's first placement in shorter diffusions, where the template asks for it
    for length in getattr(tech, 'split_runs', ()) if first else ():
        cell = slide(widened(split(first, length), columns))
        if fresh(cell):
            found[cell_key(cell)] = (f'split-{length}', cell)
            yield found[cell_key(cell)]
    inputs = set(loader.io_pins) & {device.gate_net for device in transistors}
    if isinstance(placer, BoundedEulerPlacer):
        print(f'icor.place: {name}: {len(orders[0])} n-row and {len(orders[1])} p-row orders, '
              f'{placer.ranked} pairs ranked')
    paired, ranked = paired_placement(orders, inputs)
    print(f'icor.place: {name}: paired candidate from {ranked} pairs')
    paired = slide(widened(paired, columns))
    if fresh(paired):
        found[cell_key(paired)] = ('paired', paired)
        yield found[cell_key(paired)]

    # lclayout's first placement with its rows side by side, where they slide by gates;
    # the rows alone are those of the first candidate, so only the offset tells them apart
    if slide is apart and first:
        cell = apart(widened(first, columns), overlap=False)
        if device_rows(cell) != device_rows(slide(widened(first, columns))):
            yield 'apart', cell


def order_key(cell):
    """Gate order and source side of each device of both rows, whatever the device names."""
    return tuple(tuple(None if device is None else (device.gate_net, device.source_net)
                       for device in euler_placer._trim_none(list(row)))
                 for row in (cell.lower, cell.upper))


def in_frames(name, found, frames):
    """Every candidate in the first frame, then every one again in the next, without a recovered path."""
    placed = []
    for number, frame in enumerate(frames):
        if number:
            print(f'icor.place: {name}: no candidate routed in columns plus {frames[number - 1]}, '
                  f'so each is placed again in columns plus {frame}')
        for label, cell in found if not number else placed:
            if not number:
                placed.append((label, cell))
            yield label, cell, frame


def by_width(found, frames):
    """Each pair of candidate and frame in increasing width in sites.

    On equal width the compacted order comes first, then the order as
    recovered, then the re-placed candidates in their own order.
    """
    rank = {'compacted': 0, 'kept': 1}
    pairs = [(cell.width + frame, rank.get(label, 2), number, frame, label, cell)
             for number, (label, cell) in enumerate(found) for frame in frames]
    for *_, frame, label, cell in sorted(pairs, key=lambda pair: pair[:4]):
        yield label, cell, frame


def recovered_rows(paths_path, source_netlist):
    """The recovered rows, and the rows with each break closed whose facing nets are one net, with the count closed.

    Both are checked against the source netlist before lclayout runs. A
    compacted row that fails the check is logged and left out, so the rows
    are placed as recovered.
    """
    try:
        circuit = netlists.parse(source_netlist)
        rows = euler.read_paths(paths_path)
        oriented = euler.orient(rows, circuit)
    except (euler.EulerError, netlists.NetlistError) as error:
        raise PlaceError(str(error)) from error
    joined, closed = euler.compacted(rows)
    if not closed:
        return oriented, None, 0
    try:
        return oriented, euler.orient(joined, circuit), closed
    except euler.EulerError as error:
        logger.warning('compacted rows of %s fail the path check: %s', paths_path, error)
        print(f'icor.place: {circuit.name}: the compacted rows fail the path check ({error}), '
              f'so the rows are placed as recovered')
        return oriented, None, 0


def view_devices(netlist):
    """Transistor names of an lclayout view as lclayout reads them, without the M of the device line."""
    with open(netlist) as handle:
        return {line.split()[0][1:] for line in handle if line[:1].upper() == 'M' and len(line.split()) > 1}


def chosen_rows(paths, sources, netlist):
    """The recovered rows whose devices the target netlist has, else the first, doubled into two fingers.

    A sized cell is given the path of each drive of its topology, and takes
    the one drawn with the fingers of its widths. The path, the rows, the
    compacted rows or None, and the count of breaks closed.
    """
    names = view_devices(netlist)
    found = [(path, *recovered_rows(path, source)) for path, source in zip(paths, sources)]
    for path, rows, compact, closed in found:
        if all(entry is None or entry[0].name in names for row in rows.values() for entry in row):
            return path, rows, compact, closed
    path, rows, compact, closed = found[0]
    return path, doubled(rows, names), compact and doubled(compact, names), closed


def recorded_attempt(table_path):
    """The candidate and frame in which the chosen point of a sizing table routed."""
    try:
        with open(table_path) as handle:
            table = json.load(handle)
        row = [row for row in table['points'] if row['point'] == table['choice']]
        attempt = row[0]['attempt'] if len(row) == 1 else None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise PlaceError(f'cannot read the chosen point of the sizing table {table_path}: {error}') from error
    if (not isinstance(attempt, dict) or not isinstance(attempt.get('candidate'), str)
            or type(attempt.get('frame')) is not int or not all(isinstance(attempt.get(row), str) for row in 'np')):
        raise PlaceError(f'the sizing table {table_path} records no attempt (candidate, frame and device rows) '
                         f'for its choice {table.get("choice")}')
    return dict(attempt, point=table['choice'])


def route(template_path, name, netlist, placement_path, iterations, frame=2):
    """Route one placement in its gate columns plus frame sites; the layout, or None with the router's reason."""
    tech = templates.fresh(templates.load(template_path))
    started = time.monotonic()
    layout = db.Layout()
    router = ExactRouter(tech, iterations)
    cell_layout = CellLayout(tech=tech, layout=layout, placer=meta_placer.MetaTransistorPlacer(), router=router,
                             frame=frame)
    result = {'rows': None, 'routed': False, 'reason': ''}
    try:
        top, _, _ = cell_layout.create_cell_layout(name, netlist, placement_path)
    except (PlaceError, RouterError):
        raise
    except Exception as error:
        result['reason'] = router.failure or str(error)
        top = None
    finally:
        result['iterations'] = router.iteration_counts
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
          every=False, paths=(), sources=(), attempt=None):
    """Route the candidates in turn until one routes, else draw the first with icor.draw.

    With recovered paths (each checked against its source netlist) the
    outcome is kept, re-placed or drawn, and every pair of candidate and
    frame is tried in increasing width (by_width). Without them each of the
    template's frames is tried in turn, the narrowest first. With every,
    each attempt is routed and recorded, and the first that routed is used.
    With attempt, the recorded candidate is routed in its recorded frame
    alone, and the build fails if it does not route.
    """
    tech = templates.load(template_path)
    name = f'{tech.library}__{cell}'
    check_view(netlist, name)
    if len(paths) != len(sources):
        raise PlaceError('each paths file needs its source netlist')
    if attempt is not None and not paths:
        raise PlaceError(f'{name}: a recorded attempt is placed from a recovered path, and none is given')
    recovered, compact, closed = None, None, 0
    if paths:
        taken, recovered, compact, closed = chosen_rows(paths, sources, netlist)
    os.makedirs(out_dir, exist_ok=True)
    started = time.monotonic()
    stale = [os.path.join(out_dir, stem) for stem in ('placement.json', 'place.json', 'draw.json', 'raw.gds')]
    for path in stale + glob.glob(os.path.join(out_dir, 'placement-*.json')):
        if os.path.exists(path):
            os.remove(path)

    orders = [('compacted', compact)] if compact else []
    orders += [('kept', recovered)] if recovered else []
    found = candidates(template_path, name, netlist, count, orders)
    if recovered is None:
        tries = in_frames(name, found, tech.frames)
    else:
        found = list(found)
        tries = by_width(found, tech.frames)
    if attempt is not None:
        tries = [(label, placement, frame) for label, placement, frame in tries
                 if (label, frame) == (attempt['candidate'], attempt['frame'])]
        if not tries:
            raise PlaceError(f'{name}: the recorded attempt {attempt["candidate"]} in columns plus '
                             f'{attempt["frame"]} is not among the candidates')
        rows = device_rows(tries[0][1])
        if rows != {channel: attempt[channel] for channel in rows}:
            raise PlaceError(f'{name}: the recorded attempt {attempt["candidate"]} in columns plus {attempt["frame"]} '
                             f'is now the order {rows["n"]} / {rows["p"]}, not the recorded '
                             f'{attempt["n"]} / {attempt["p"]}')
        fallback = False

    tried = []
    chosen = None
    placed = {}
    for label, placement, frame in tries:
        placement_path = os.path.join(out_dir, f'placement-{label}.json')
        if label not in placed:
            placed[label] = placement
            write_placement(placement_path, name, placement)
        result, routed = route(template_path, name, netlist, placement_path, iterations, frame)
        tried.append(dict(result, candidate=label, frame=frame))
        logger.info('%s in columns plus %d: %s', label, frame, 'routed' if routed else result['reason'])
        print(f'icor.place: {name}: candidate {label} in columns plus {frame} ({placement.width + frame} sites): '
              f'{"routed" if routed else "failed"}, '
              f'PathFinder iterations {"+".join(map(str, result["iterations"])) or "none"}, {result["seconds"]} s')
        if routed and chosen is None:
            chosen = (tried[-1], routed)
            shutil.copyfile(placement_path, os.path.join(out_dir, 'placement.json'))
        if chosen and not every:
            break

    summary = {'cell': name, 'candidates': tried, 'seconds': round(time.monotonic() - started, 1)}
    if recovered is not None:
        summary['recovered'] = gate_rows(recovered)
        summary['paths'] = taken
        summary['compacted'] = gate_rows(compact) if compact else None
    if attempt is not None:
        summary['attempt'] = attempt
    if chosen is None:
        if attempt is not None:
            summary.update({'outcome': 'unrouted', 'reason': f'the recorded attempt {attempt["candidate"]} in columns '
                            f'plus {attempt["frame"]} no longer routes ({tried[0]["reason"]})'})
        else:
            reasons = '; '.join(f'{result["candidate"]} in columns plus {result["frame"]}: {result["reason"]}'
                                for result in tried)
            summary.update({'outcome': 'unrouted', 'reason': f'no candidate routed ({reasons})'})
        # draw from the first candidate that the writer can draw
        for label in placed if fallback else []:
            placement_path = os.path.join(out_dir, f'placement-{label}.json')
            try:
                drawn = draw.write_drawn(tech, netlist, placement_path, out_dir)
            except draw.DrawError as error:
                summary['reason'] += f'; icor.draw from {label}: {error}'
            else:
                print(f'icor.place: {name}: outcome drawn, by icor.draw from {label}')
                summary.update({'outcome': 'drawn', 'drawn': label, 'rows': drawn['rows'],
                                'columns': drawn['columns']})
                if recovered is not None:
                    summary['closed'] = closed if label == 'compacted' else 0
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
        outcome = 'kept' if result['candidate'] in ('compacted', 'kept') else 're-placed'
        summary['closed'] = closed if result['candidate'] == 'compacted' else 0
    print(f'icor.place: {name}: outcome {outcome}')
    summary.update({
        'outcome': outcome,
        'routed': result['candidate'],
        'frame': result['frame'],
        'rows': result['rows'],
        'devices': device_rows(placed[result['candidate']]),
        'columns': cell_layout._abstract_cell.width,
        'iterations': result['iterations'],
        'contacts': [{'x': x, 'net': net, 'licons': count, 'row': 'n' if layer == l_ndiffusion else 'p'}
                     for layer, x, net, count in cell_layout.contact_columns],
    })
    with open(os.path.join(out_dir, 'place.json'), 'w') as handle:
        json.dump(summary, handle, indent=1, sort_keys=True)
    return summary


def device_rows(cell):
    """Device names of each row of a placement in column order, '0' for an empty column."""
    return {channel: '-'.join('0' if device is None else device.name for device in row)
            for channel, row in (('n', cell.lower), ('p', cell.upper))}


def gate_rows(oriented):
    return {channel: ['0' if entry is None else entry[0].gate for entry in row] for channel, row in oriented.items()}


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
    parser.add_argument('--attempt', help='sizing table whose chosen point\'s candidate and frame are routed alone')
    parser.add_argument('netlist')
    parser.add_argument('out_dir')
    args = parser.parse_args(argv)
    if len(args.paths) != len(args.source):
        parser.error('--paths and --source go together')
    if args.attempt and not args.paths:
        parser.error('--attempt needs --paths')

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
        attempt = recorded_attempt(args.attempt) if args.attempt else None
        summary = place(args.template, args.cell, args.netlist, args.out_dir, args.iterations, args.candidates,
                        fallback=not args.no_fallback, every=args.every, paths=args.paths, sources=args.source,
                        attempt=attempt)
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
          f'plus {summary["frame"]} sites ({rows}), {summary["seconds"]} s in all')
    return 0


if __name__ == '__main__':
    sys.exit(main())
