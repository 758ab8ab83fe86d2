# Cells drawn with gdstk
import argparse
import datetime
import itertools
import json
import os
import re
import sys
from dataclasses import dataclass

import gdstk
import klayout.db as db
from lclayout.place.euler_placer import _trim_none

from icor import template as templates

STEPS = 200000


def _layer(tech, name):
    return {'layer': tech.gds[name][0], 'datatype': tech.gds[name][1]}


def _rect(cell, tech, name, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), **_layer(tech, name)))


def contact_rows(low, high, tech):
    """y of each licon in a column from low to high, at the contact pitch."""
    size = tech.via_size['ndiff_contact']
    pitch = tech.diff_contact_pitch
    count = (high - low + pitch - size) // pitch
    if count < 1:
        raise ValueError(f'no room for a licon between {low} and {high} nm')
    span = count * pitch - (pitch - size)
    start = (low + (high - low - span) // 2) // 5 * 5
    return [start + index * pitch for index in range(count)]


def contact_column(tech, bottom, top, rail_below, rail_above):
    """y of each licon over a diffusion from bottom to top, and the li1 strip over them.

    A strip that does not run to its rail keeps li.3 from it, extension
    included. Raises ValueError where no licon fits.
    """
    size = tech.via_size['ndiff_contact']
    extension = tech.li1_contact_extension
    height = tech.unit_cell_height
    clearance = tech.power_rail_width // 2 + tech.min_spacing[('metal1', 'metal1')] + extension
    low = bottom + tech.diff_contact_enclosure
    high = top - tech.diff_contact_enclosure
    if not rail_below:
        low = max(low, clearance)
    if not rail_above:
        high = min(high, height - clearance)
    ys = contact_rows(low, high, tech)
    strip_low = 0 if rail_below else ys[0] - extension
    strip_high = height if rail_above else ys[-1] + size + extension
    return ys, strip_low, strip_high


def tap(tech, name):
    """Well and substrate ties on one track, strapped to the rails on li1."""
    cell = gdstk.Cell(name)
    height = tech.unit_cell_height
    centre = 0
    half = tech.tap['width'] // 2
    size = tech.via_size['ndiff_contact']
    enclosure = tech.tap_contact_enclosure
    extension = tech.li1_contact_extension

    for (low, high), rail in ((tech.tap['ptap'], 0), (tech.tap['ntap'], height)):
        _rect(cell, tech, 'tap', centre - half, low, centre + half, high)
        rows = contact_rows(low + enclosure, high - enclosure, tech)
        for y in rows:
            _rect(cell, tech, 'licon', centre - size // 2, y, centre + size // 2, y + size)
        if rail == 0:
            _rect(cell, tech, 'li1', centre - size // 2, 0, centre + size // 2, rows[-1] + size + extension)
        else:
            _rect(cell, tech, 'li1', centre - size // 2, rows[0] - extension, centre + size // 2, height)
    return cell


class DrawError(Exception):
    pass


@dataclass
class Device:
    name: str
    channel: str
    drain: str
    gate: str
    source: str
    width: int


@dataclass
class Shape:
    layer: str
    net: str
    box: tuple
    owners: frozenset = frozenset()


# the writer's layers as the template's spacing rules name them
RULE_LAYERS = {'li1': 'metal1', 'poly': 'poly', 'met1': 'metal2', 'mcon': 'via1', 'licon': 'ndiff_contact',
               'gate_licon': 'poly_contact', 'diff_n': 'ndiffusion', 'diff_p': 'pdiffusion'}
SUPPLIES = {'n': 'VGND', 'p': 'VPWR'}


def read_view(path):
    """Name, ports and devices of an lclayout view, with nets in upper case as lclayout reads them."""
    name, ports, devices = None, [], {}
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise DrawError(f'cannot read the netlist {path}: {error.strerror}') from error
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith('*'):
            continue
        head = words[0].upper()
        if head == '.SUBCKT' and len(words) > 1:
            name, ports = words[1], [word.upper() for word in words[2:]]
        elif head == '.ENDS':
            continue
        elif head.startswith('M') and len(words) >= 6 and words[5].upper() in ('NMOS', 'PMOS'):
            width = re.search(r'\bW=([0-9.]+)u\b', line, re.IGNORECASE)
            if not width:
                raise DrawError(f'{path}:{number}: {words[0]} has no width in um')
            drain, gate, source = (word.upper() for word in words[1:4])
            channel = 'n' if words[5].upper() == 'NMOS' else 'p'
            devices[words[0][1:].upper()] = Device(words[0][1:].upper(), channel, drain, gate, source,
                                                   round(float(width.group(1)) * 1000))
        else:
            raise DrawError(f'{path}:{number}: cannot read this line as a device')
    if name is None or not devices:
        raise DrawError(f'{path}: no subcircuit with devices')
    return name, ports, devices


def read_rows(path, devices):
    """Rows of an lclayout placement file: each slot a device with its left and right nets, or None."""
    try:
        with open(path) as handle:
            data = json.load(handle)
        locations = {name: (int(x), int(y)) for name, (x, y) in data['transistor_locations'].items()}
        nets = {name: tuple(net.upper() for net in triple) for name, triple in data['transistor_nets'].items()}
        nets = {name: nets[name] for name in locations}
        if not locations or any(len(triple) != 3 for triple in nets.values()) or \
                any(x < 0 or y not in (0, 1) for x, y in locations.values()):
            raise ValueError('no transistors, or a location or net list out of form')
    except OSError as error:
        raise DrawError(f'cannot read the placement {path}: {error.strerror}') from error
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise DrawError(f'{path}: not a placement file ({error})') from error

    known = {net for device in devices.values() for net in (device.drain, device.gate, device.source)}
    for name, triple in sorted(nets.items()):
        for net in triple:
            if net not in known:
                raise DrawError(f'{path}: {name} names net {net}, which no device has')
    missing = sorted(set(devices) - set(locations))
    unknown = sorted(set(locations) - set(devices))
    if missing or unknown:
        raise DrawError(f'{path}: devices missing ({", ".join(missing) or "none"}), '
                        f'devices not in the netlist ({", ".join(unknown) or "none"})')

    width = max(x for x, _ in locations.values()) + 1
    rows = {'n': [None] * width, 'p': [None] * width}
    for name, (x, y) in sorted(locations.items()):
        device = devices[name]
        source, gate, drain = nets[name]
        if gate != device.gate or {source, drain} != {device.source, device.drain}:
            raise DrawError(f'{path}: {name} is placed with nets {source} {gate} {drain}, '
                            f'and the netlist gives {device.source} {device.gate} {device.drain}')
        row = 'p' if y else 'n'
        if device.channel != row:
            raise DrawError(f'{path}: {name} is an {device.channel}fet in the {row} row')
        if rows[row][x] is not None:
            raise DrawError(f'{path}: {name} and {rows[row][x][0].name} share column {x}')
        rows[row][x] = (device, source, drain)
    check_rows(rows)
    return rows


def check_rows(rows):
    """Neighbours with no empty column between them must share their facing net."""
    for row, slots in sorted(rows.items()):
        for left, right in zip(slots, slots[1:]):
            if left is not None and right is not None and left[2] != right[1]:
                raise DrawError(f'{left[0].name} and {right[0].name} are neighbours in the {row} row '
                                f'and share no diffusion net ({left[2]} against {right[1]}): '
                                f'a diffusion break is missing')


def arrangements(rows):
    """The rows as placed, then the p row beside the n row, with no gap and with one empty column."""
    yield 'placed', rows
    lower = _trim_none(rows['n'])
    upper = _trim_none(rows['p'])
    for gap in (0, 1):
        yield f'beside-{gap}', {'n': lower + [None] * (gap + len(upper)),
                                'p': [None] * (len(lower) + gap) + upper}


def _gap(first, second):
    """Gaps in x and y between two boxes, 0 where they overlap or touch."""
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return dx, dy


def _box(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


class Writer:
    """A transistor cell drawn from its rows by a fixed recipe.

    Each transistor takes one column, with contacts as icor.place draws them.
    Every net that joins two or more terminals takes one met1 track. Its
    diffusion contacts reach the track in li1, its gates reach it in poly and
    contact it there. A contact in the outermost column may instead reach its
    track through li1 up the cell side. The tracks are chosen by a search that
    tries every assignment in turn, up to STEPS steps.
    """

    def __init__(self, tech, ports, devices, rows, steps=STEPS):
        self.tech = tech
        self.ports = [port for port in ports if port not in ('VGND', 'VPWR')]
        self.devices = devices
        self.rows = rows
        self.steps = steps
        self.pitch = tech.unit_cell_width
        self.height = tech.unit_cell_height
        self.columns = max(len(rows['n']), len(rows['p']))
        self.edge = (self.columns + 1) * self.pitch
        self.tracks = templates.met1_tracks(tech)
        self.shapes = []
        self.count = 0
        self._draw_devices()
        self._collect_terminals()

    # fixed drawing
    def _span(self, row, width):
        offset = self.tech.transistor_offset_y
        if row == 'n':
            return offset, offset + width
        return self.height - offset - width, self.height - offset

    def _slot(self, row, column):
        slots = self.rows[row]
        return slots[column] if 0 <= column < len(slots) else None

    def _draw_devices(self):
        tech = self.tech
        pitch = self.pitch
        size = tech.via_size['ndiff_contact']
        enclosure = tech.diff_contact_enclosure
        half_gate = tech.gate_length // 2
        step = pitch - half_gate - tech.min_spacing[('poly', 'ndiffusion')]
        self.contacts = {}
        self.gates = []
        for row, slots in self.rows.items():
            for column, slot in enumerate(slots):
                if slot is None:
                    continue
                device, left_net, right_net = slot
                centre = (column + 1) * pitch
                bottom, top = self._span(row, device.width)
                reach = {}
                for side, net in ((-1, left_net), (1, right_net)):
                    neighbour = self._slot(row, column + side)
                    beyond = self._slot(row, column + 2 * side)
                    if neighbour is None and beyond is not None:
                        reach[side] = tech.break_reach
                        x = centre + side * tech.break_contact
                    elif neighbour is not None and neighbour[0].width < device.width:
                        reach[side] = step
                        x = centre + side * pitch // 2
                    else:
                        reach[side] = pitch // 2 + size // 2 + enclosure
                        x = centre + side * pitch // 2
                    if (row, x) in self.contacts:
                        _, low, high = self.contacts[(row, x)]
                        self.contacts[(row, x)] = (net, max(low, bottom), min(high, top))
                    else:
                        self.contacts[(row, x)] = (net, bottom, top)
                self.shapes.append(Shape(f'diff_{row}', None, (centre - reach[-1], bottom, centre + reach[1], top),
                                         frozenset([device.name])))
                self.gates.append((row, centre, device, bottom, top))

        # contacts as icor.place draws them, on nets that need one
        places = {}
        for (row, x), (net, _, _) in self.contacts.items():
            places[net] = places.get(net, 0) + 1
        gate_nets = {device.gate for device in self.devices.values()}
        self.contacted = gate_nets | set(SUPPLIES.values()) | set(self.ports) | {
            net for net, count in places.items() if count > 1}
        self.strips = {}
        for (row, x), (net, bottom, top) in sorted(self.contacts.items()):
            if net not in self.contacted:
                continue
            if net in SUPPLIES.values() and net != SUPPLIES[row]:
                raise DrawError(f'{net} has a contact in the {row} row, away from its rail')
            self.strips[(row, x)] = (net,) + self._contact_column(row, x, bottom, top, net)

        for row, centre, device, bottom, top in self.gates:
            extension = tech.gate_extension
            self.shapes.append(Shape('poly', device.gate, (centre - half_gate, bottom - extension,
                                                          centre + half_gate, top + extension),
                                     frozenset([device.name])))

    def _contact_column(self, row, x, bottom, top, net):
        size = self.tech.via_size['ndiff_contact']
        to_rail = net == SUPPLIES[row]
        try:
            ys, strip_low, strip_high = contact_column(self.tech, bottom, top, to_rail and row == 'n',
                                                       to_rail and row == 'p')
        except ValueError as error:
            raise DrawError(f'{net} at x={x} nm: {error}') from error
        for y in ys:
            self.shapes.append(Shape('licon', net, (x - size // 2, y, x + size // 2, y + size)))
        self.shapes.append(Shape('li1', net, (x - size // 2, strip_low, x + size // 2, strip_high)))
        return strip_low, strip_high

    # terminals of each net
    def _collect_terminals(self):
        terminals = {}
        for (row, x), (net, low, high) in sorted(self.strips.items()):
            if net in SUPPLIES.values():
                continue
            terminals.setdefault(net, []).append(('contact', row, x, low, high))
        for row, centre, device, bottom, top in self.gates:
            terminals.setdefault(device.gate, []).append(('gate', row, centre, bottom, top, device.name))

        self.terminals = terminals
        for net in self.ports:
            if net not in terminals:
                raise DrawError(f'port {net} reaches no device')
            if len(terminals[net]) == 1 and terminals[net][0][0] != 'gate':
                raise DrawError(f'port {net} has one terminal, a diffusion contact, and no pin lane')
        self.routed = sorted((net for net, found in terminals.items() if len(found) > 1),
                             key=lambda net: (-len(terminals[net]), net))
        self.singles = sorted(net for net, found in terminals.items() if len(found) == 1 and net in self.ports)

    # shapes that join one terminal to a track
    def _pad(self, net, x, y, row, bottom, top, owners, via):
        tech = self.tech
        size = tech.via_size['poly_contact']
        poly_x, poly_y = tech.via_pads['poly_contact']['poly']
        li1_y = tech.via_pads['poly_contact']['metal1'][1]
        half = size // 2
        owners = frozenset(owners)
        reach_up, reach_down = y + half + poly_y, y - half - poly_y
        if row == 'n':
            poly = (x - tech.gate_length // 2, top, x + tech.gate_length // 2, max(top, reach_up))
        else:
            poly = (x - tech.gate_length // 2, min(bottom, reach_down), x + tech.gate_length // 2, bottom)
        shapes = [Shape('poly', net, poly, owners),
                  Shape('poly', net, _box(x, y, half + poly_x, half + poly_y), owners),
                  Shape('gate_licon', net, _box(x, y, half, half)),
                  Shape('li1', net, _box(x, y, half, half + li1_y))]
        if via:
            shapes += self._via(net, x, y)
        return shapes

    def _via(self, net, x, y):
        tech = self.tech
        half = tech.via_size['via1'] // 2
        pad_x, pad_y = tech.via_pads['via1']['metal2']
        return [Shape('mcon', net, _box(x, y, half, half)),
                Shape('met1', net, _box(x, y, half + pad_x, half + pad_y))]

    def _reach(self, net, term, y):
        """The ways a terminal can reach its net's track at y, each a list of shapes and the x of its mcon."""
        tech = self.tech
        half = tech.via_size['via1'] // 2
        extension = tech.via_pads['via1']['metal1'][1]
        kind, row, x = term[0], term[1], term[2]
        if kind == 'gate':
            _, _, _, bottom, top, owner = term
            extension_y = tech.gate_extension
            return [(self._pad(net, x, y, row, bottom - extension_y, top + extension_y, [owner], True), x)]
        low, high = term[3], term[4]
        reach_low, reach_high = y - half - extension, y + half + extension
        ways = []
        stub = (x - half, min(low, reach_low), x + half, max(high, reach_high))
        ways.append(([Shape('li1', net, stub)] + self._via(net, x, y), x))

        # up the cell side from the outermost column
        for side_x in (0, self.edge):
            if abs(side_x - x) != self.pitch // 2:
                continue
            block = (min(x, side_x) - half, low, max(x, side_x) + half, high)
            riser = (side_x - half, min(low, reach_low), side_x + half, max(high, reach_high))
            ways.append(([Shape('li1', net, block), Shape('li1', net, riser)] + self._via(net, side_x, y), side_x))
        return ways

    # checks
    def _rule(self, first, second):
        """The template's spacing between two of the writer's layers, or None."""
        rules = self.tech.min_spacing
        pair = (RULE_LAYERS[first], RULE_LAYERS[second])
        return rules.get(pair, rules.get(pair[::-1]))

    def _clash(self, shape, other):
        """Two shapes closer than their rule; shapes of one net on one layer are left to _notches."""
        if shape.layer == other.layer and (shape.layer.startswith('diff') or
                                           (shape.net == other.net and shape.net is not None)):
            return False
        rule = self._rule(shape.layer, other.layer)
        if rule is None:
            return False
        if shape.owners & other.owners and {shape.layer, other.layer} <= {'poly', 'diff_n', 'diff_p'}:
            return False
        dx, dy = _gap(shape.box, other.box)
        if shape.layer != other.layer and (dx, dy) == (0, 0):
            return True
        return max(dx, dy) < rule

    def _notches(self, shapes):
        """Gaps and notches within one net's shapes on a layer, merged as DRC sees them."""
        for layer in {shape.layer for shape in shapes}:
            rule = self._rule(layer, layer)
            if rule is None:
                continue
            for net in {shape.net for shape in shapes if shape.layer == layer}:
                region = db.Region()
                for shape in self.shapes + shapes:
                    if shape.layer == layer and shape.net == net:
                        region.insert(db.Box(*shape.box))
                if not region.merged().space_check(rule, False, db.Metrics.Projection).is_empty():
                    return True
        return False

    def _fits(self, shapes):
        for shape in shapes:
            for other in self.shapes:
                if self._clash(shape, other):
                    return False
        for first, second in itertools.combinations(shapes, 2):
            if self._clash(first, second):
                return False
        return not self._notches(shapes)

    def _wire(self, net, y, xs):
        half = self.tech.wire_width['metal2'] // 2
        return Shape('met1', net, (min(xs), y - half, max(xs), y + half))

    def _ordered_tracks(self, net):
        rows = [term[1] for term in self.terminals[net]]
        target = sum({'n': 0, 'p': self.height}.get(row, self.height // 2) for row in rows) / len(rows)
        return sorted(self.tracks, key=lambda y: (abs(y - target), y))

    # search
    def _step(self):
        self.count += 1
        if self.count > self.steps:
            raise DrawError(f'no track assignment within {self.steps} search steps')

    def _try(self, net, y, shapes, going_on):
        """Place a net's shapes and go on with the search, or take them away again."""
        if not self._fits(shapes):
            return False
        self.shapes += shapes
        self.assigned[net] = y
        if going_on():
            return True
        del self.shapes[-len(shapes):]
        del self.assigned[net]
        return False

    def _route(self, index):
        self._step()
        if index == len(self.routed):
            return self._place_singles(0)
        net = self.routed[index]
        terms = self.terminals[net]
        for y in self._ordered_tracks(net):
            options = [self._reach(net, term, y) for term in terms]
            if not all(options):
                continue
            for choice in itertools.product(*options):
                shapes = [shape for ways, _ in choice for shape in ways]
                shapes.append(self._wire(net, y, [x for _, x in choice]))
                if self._try(net, y, shapes, lambda: self._route(index + 1)):
                    return True
        return False

    def _place_singles(self, index):
        self._step()
        if index == len(self.singles):
            return self._finish()
        net = self.singles[index]
        _, row, x, bottom, top, owner = self.terminals[net][0]
        extension = self.tech.gate_extension
        for y in self._ordered_tracks(net):
            shapes = self._pad(net, x, y, row, bottom - extension, top + extension, [owner], False)
            if self._try(net, y, shapes, lambda: self._place_singles(index + 1)):
                return True
        return False

    def _finish(self):
        """Pins that land and npc that finish can draw, or the search goes on."""
        from icor import finish
        landings = {}
        for net in self.ports:
            spot = self._landing(net)
            if spot is None:
                return False
            landings[net] = spot
        poly, licon = db.Region(), db.Region()
        for shape in self.shapes:
            if shape.layer == 'poly':
                poly.insert(db.Box(*shape.box))
            elif shape.layer in ('licon', 'gate_licon'):
                licon.insert(db.Box(*shape.box))
        try:
            finish.npc_of(poly, licon, self.tech)
        except finish.FinishError:
            return False
        self.landings = landings
        return True

    def _landing(self, net):
        tech = self.tech
        cut = tech.landing_via['cut'] // 2
        pad_x, pad_y = (size // 2 for size in tech.landing_via['met1'])
        own = [shape.box for shape in self.shapes if shape.layer == 'li1' and shape.net == net]
        others = [shape.box for shape in self.shapes if shape.layer == 'met1' and shape.net != net]
        for y in self.tracks:
            for x in range(0, self.edge + 1, self.pitch):
                hole = _box(x, y, cut, cut)
                if not any(box[0] <= hole[0] and box[1] <= hole[1] and box[2] >= hole[2] and box[3] >= hole[3]
                           for box in own):
                    continue
                pad = _box(x, y, pad_x, pad_y)
                if all(max(_gap(pad, box)) >= tech.landing_clearance for box in others):
                    return x, y
        return None

    def draw(self):
        self.assigned = {}
        if not self._route(0):
            raise DrawError(f'no track assignment fits ({self.count} search steps)')
        return self.shapes, self.landings, dict(self.assigned)


def layout_of(tech, name, shapes, landings):
    """The drawing in the kit's GDS layers, as a KLayout layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    names = {'diff_n': 'diff', 'diff_p': 'diff', 'gate_licon': 'licon'}
    for shape in shapes:
        layer = layout.layer(*tech.gds[names.get(shape.layer, shape.layer)])
        cell.shapes(layer).insert(db.Box(*shape.box))
    label = layout.layer(*tech.gds['li1_label'])
    for net, (x, y) in sorted(landings.items()):
        cell.shapes(label).insert(db.Text(net, x, y))
    return layout, cell


def extracted(tech, shapes, landings, name):
    """The drawing's transistor netlist, extracted as lclayout extracts its own layouts."""
    from lclayout.layout import layers
    from lclayout.lvs import lvs

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    names = {'diff_n': layers.l_ndiffusion, 'diff_p': layers.l_pdiffusion, 'poly': layers.l_poly,
             'gate_licon': layers.l_poly_contact, 'li1': layers.l_metal1, 'mcon': layers.l_via1,
             'met1': layers.l_metal2}
    nwell = tech.nwell_y
    for shape in shapes:
        layer = names.get(shape.layer)
        if shape.layer == 'licon':
            layer = layers.l_ndiff_contact if shape.box[1] < nwell else layers.l_pdiff_contact
        cell.shapes(layout.layer(*layers.layermap[layer])).insert(db.Box(*shape.box))
    cell.shapes(layout.layer(*layers.layermap[layers.l_nwell])).insert(db.Box(-10 ** 5, nwell, 10 ** 6, 10 ** 5))

    # the rails that finish draws
    label = layout.layer(*layers.layermap[layers.l_metal1_label])
    rail = tech.power_rail_width // 2
    for net, y in (('VGND', 0), ('VPWR', tech.unit_cell_height)):
        cell.shapes(layout.layer(*layers.layermap[layers.l_metal1])).insert(db.Box(-10 ** 5, y - rail, 10 ** 6, y + rail))
        cell.shapes(label).insert(db.Text(net, 0, y))
    for net, (x, y) in sorted(landings.items()):
        cell.shapes(label).insert(db.Text(net, x, y))
    return lvs.extract_netlist(layout, cell)


def same_circuit(extracted_netlist, reference):
    """lclayout's LVS without its removal of extra pins, which crashes KLayout 0.29."""
    reference.simplify()
    extracted_netlist.simplify()
    comparer = db.NetlistComparer()
    comparer.dont_consider_net_names = True
    return comparer.compare(extracted_netlist, reference)


def transistor_cell(tech, view, placement, steps=STEPS):
    """Draw a transistor cell from its placement; the layout, its cell and what was chosen."""
    from lclayout.lvs import lvs

    name, ports, devices = read_view(view)
    rows = read_rows(placement, devices)
    reasons = []
    for label, arranged in arrangements(rows):
        writer = Writer(tech, ports, devices, arranged, steps)
        try:
            shapes, landings, tracks = writer.draw()
        except DrawError as error:
            reasons.append(f'{label}: {error}')
            continue
        reference = lvs.read_netlist_mos4_to_mos3(view)
        if not same_circuit(extracted(tech, shapes, landings, name), reference):
            raise DrawError(f'{name}: the drawing ({label}) does not match {view}')
        layout, cell = layout_of(tech, name, shapes, landings)
        summary = {'cell': name, 'arrangement': label, 'columns': writer.columns, 'tracks': tracks,
                   'landings': landings, 'steps': writer.count,
                   'rows': {row: ['0' if slot is None else slot[0].gate for slot in slots]
                            for row, slots in arranged.items()}}
        return layout, cell, summary
    raise DrawError(f'{name}: no arrangement could be drawn ({"; ".join(reasons)})')


# Drawings use lclayout's frame, with a pin track at x = 0, so finish treats them alike.
DRAWINGS = {'tap_1': tap}


def write_drawn(tech, view, placement, out_dir, steps=STEPS):
    """Draw a transistor cell into out_dir/raw.gds, with draw.json beside it."""
    layout, _, summary = transistor_cell(tech, view, placement, steps)
    os.makedirs(out_dir, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(os.path.join(out_dir, 'raw.gds'), options)
    summary['placement'] = placement
    with open(os.path.join(out_dir, 'draw.json'), 'w') as handle:
        json.dump(summary, handle, indent=1, sort_keys=True)
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog='icor.draw')
    parser.add_argument('--template', required=True)
    parser.add_argument('--cell', required=True)
    parser.add_argument('--placement', help='lclayout placement file of a transistor cell')
    parser.add_argument('--netlist', help='lclayout view of a transistor cell')
    parser.add_argument('output', help='raw GDS of a drawn cell, or the folder of a transistor cell')
    args = parser.parse_args(argv)
    try:
        tech = templates.load(args.template)
    except templates.TemplateError as error:
        print(f'icor.draw: {error}', file=sys.stderr)
        return 1

    # transistor cells from their placement
    if args.placement or args.netlist:
        if not (args.placement and args.netlist):
            print('icor.draw: a transistor cell needs both --placement and --netlist', file=sys.stderr)
            return 1
        try:
            summary = write_drawn(tech, args.netlist, args.placement, args.output)
        except DrawError as error:
            print(f'icor.draw: {error}', file=sys.stderr)
            return 1
        print(f'icor.draw: {summary["cell"]}: drawn in {summary["columns"]} columns '
              f'({summary["arrangement"]}), {summary["steps"]} search steps')
        return 0

    if args.cell not in DRAWINGS:
        print(f'icor.draw: no drawing for {args.cell}', file=sys.stderr)
        return 1
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(DRAWINGS[args.cell](tech, f'{tech.library}__{args.cell}'))
    library.write_gds(args.output, timestamp=datetime.datetime(2000, 1, 1))
    print(f'icor.draw: {args.output}: {tech.library}__{args.cell}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
