# Cell finishing: rails, wells, implants, markers and labels
import argparse
import itertools
import math
import sys

import klayout.db as db

from icor import netlist as netlists
from icor import template as templates

DRAWN_LAYERS = ('diff', 'tap', 'poly', 'licon', 'li1', 'mcon', 'met1')


class FinishError(Exception):
    pass


def _layer(layout, tech, name):
    return layout.layer(*tech.gds[name])


def _region(layout, cell, tech, name):
    return db.Region(cell.begin_shapes_rec(_layer(layout, tech, name)))


def span(value, low):
    """A template's (low, high) pair, or (low, value) where it gives one y."""
    return tuple(value) if isinstance(value, (tuple, list)) else (low, value)


def npc_awkward(tech, dx, dy):
    """Two npc squares this far apart that a closing would leave too close or too thin.

    They must keep npc.2 apart or join with a neck of at least npc.1, which a
    closing does not give where they meet near a corner or overlap a little.
    """
    size = tech.via_size['poly_contact'] + 2 * tech.npc['enclosure']
    rule = tech.npc['space']
    gap_x, gap_y = abs(dx) - size, abs(dy) - size
    if gap_x >= rule or gap_y >= rule:
        return False
    if (gap_x >= 0) != (gap_y >= 0):
        return -min(gap_x, gap_y) < rule
    return gap_x * gap_x + gap_y * gap_y < rule * rule


def npc_bridge(tech, first, second):
    """The box over the npc squares of two gate contacts at these centres."""
    half = tech.via_size['poly_contact'] // 2 + tech.npc['enclosure']
    return db.Box(min(first[0], second[0]) - half, min(first[1], second[1]) - half,
                  max(first[0], second[0]) + half, max(first[1], second[1]) + half)


def grown_bridge(tech, bridge, squares):
    """A bridge grown over every npc square that it comes within npc.2 of.

    A bridge that only touches a third square leaves a neck under npc.1
    (dvxor2_1), so the box takes that square in whole.
    """
    rule = tech.npc['space']
    grown = True
    while grown:
        grown = False
        for square in squares:
            if bridge.contains(square.p1) and bridge.contains(square.p2):
                continue
            dx = max(0, square.left - bridge.right, bridge.left - square.right)
            dy = max(0, square.bottom - bridge.top, bridge.bottom - square.top)
            if dx * dx + dy * dy < rule * rule:
                bridge = bridge + square
                grown = True
    return bridge


def on_grid(tech, box):
    """The box grown out to the manufacturing grid.

    A width or space check marks corners with points off the grid, so a
    patch grown from its marker must be snapped before it is drawn.
    """
    step = tech.manufacturing_grid
    return db.Box(box.left // step * step, box.bottom // step * step,
                  -(-box.right // step) * step, -(-box.top // step) * step)


def npc_patch(tech, box):
    """A fault marker snapped out to the grid, then grown by whole grid steps, at least one, to npc.1 each way."""
    step = tech.manufacturing_grid
    rule = tech.npc['space']
    snapped = on_grid(tech, box)
    grow = [max(1, -(-(rule - size) // (2 * step))) * step for size in (snapped.width(), snapped.height())]
    return snapped.enlarged(*grow)


def npc_of(poly, licon, tech):
    """npc around each poly contact, joined where two come closer than npc.2.

    Straight gaps are closed, and an awkward pair gets the box over both
    squares, grown over every square it comes near. A grown box once reached
    a diffusion licon across a row of gate contacts (icor_hd dvnand2_1), and
    another came within licon.4 of the load contacts of dvnand2_1 at two
    fingers of 0.72 um, so where the grown boxes fail the plain ones are
    tried, and then the plain ones with each remaining fault covered by a
    box of npc.1 each way.
    """
    contacts = [polygon.bbox().center() for polygon in (licon & poly).each()]
    diffusion = (licon - poly).sized(tech.npc['licon_space'] - 1)
    squares = [polygon.bbox() for polygon in (licon & poly).sized(tech.npc['enclosure']).each()]
    rule = tech.npc['space']
    faults = []
    for way in ('grown', 'plain', 'patched'):
        npc = (licon & poly).sized(tech.npc['enclosure'])
        for first, second in itertools.combinations(contacts, 2):
            if npc_awkward(tech, second.x - first.x, second.y - first.y):
                bridge = npc_bridge(tech, (first.x, first.y), (second.x, second.y))
                npc.insert(grown_bridge(tech, bridge, squares) if way == 'grown' else bridge)
        reach = rule // 2
        npc = npc.merged().sized(reach).sized(-reach).merged()

        # Cover each remaining fault with a box of npc.1 on both sides, a few times over.
        for _ in range(4 if way == 'patched' else 0):
            pairs = list(npc.width_check(rule).each()) + list(npc.space_check(rule).each())
            if not pairs:
                break
            for pair in pairs:
                npc.insert(npc_patch(tech, pair.bbox()))
            npc = npc.merged().sized(reach).sized(-reach).merged()
        count = npc.width_check(rule).count() + npc.space_check(rule).count()
        if count:
            faults.append(f'npc around the gate contacts has {count} width or spacing faults')
        elif not (npc & diffusion).is_empty():
            faults.append(f'npc around the gate contacts comes within {tech.npc["licon_space"]} nm of a diffusion '
                          'licon (licon.4)')
        else:
            return npc
    raise FinishError(faults[0])


def pin_rectangle(shapes, x, y, half):
    """The longer straight li1 run through a pin, as one rectangle that Magic takes as a port.

    The run must hold the whole landing cut around the pin. Where the li1
    jogs within the band (s2d_1's YB), the run is the largest rectangle of
    the band's pieces, cut in x or in y, that holds the cut.
    """
    probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
    cut = db.Box(x - half, y - half, x + half, y + half)
    runs = []
    for band in (db.Box(x - half, -10 ** 6, x + half, 10 ** 6), db.Box(-10 ** 6, y - half, 10 ** 6, y + half)):
        pieces = (shapes & db.Region(band)).merged().interacting(probe)
        for piece in pieces.each():
            if piece.is_box():
                runs.append(piece.bbox())
                continue
            for mode in (db.Polygon.TD_htrapezoids, db.Polygon.TD_vtrapezoids):
                runs += [part.bbox() for part in piece.decompose_trapezoids(mode) if part.is_box()]

        # the band's full width along it, where the li1 jogs inside the band
        gaps = db.Region(band) - shapes
        horizontal = band.width() > band.height()
        low, high = (band.left, band.right) if horizontal else (band.bottom, band.top)
        for gap in gaps.each():
            box = gap.bbox()
            start, end = (box.left, box.right) if horizontal else (box.bottom, box.top)
            centre = x if horizontal else y
            if end <= centre:
                low = max(low, end)
            elif start >= centre:
                high = min(high, start)
            else:
                low, high = centre, centre
        if high > low:
            runs.append(db.Box(low, band.bottom, high, band.top) if horizontal
                        else db.Box(band.left, low, band.right, high))
    runs = [run for run in runs if run.contains(cut.p1) and run.contains(cut.p2)]
    if not runs:
        raise FinishError(f'no straight li1 run through the pin at ({x}, {y}) holds its landing cut')
    return max(runs, key=lambda box: (box.area(), box.height()))


def connectivity(layout, cell, tech):
    """Nets of a finished cell through diffusion, poly, li1 and met1."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(_layer(layout, tech, name), name)
              for name in ('diff', 'poly', 'licon', 'li1', 'mcon', 'met1')}
    source_drain = layers['diff'] - layers['poly']
    l2n.register(source_drain, 'source_drain')
    for name in ('poly', 'licon', 'li1', 'mcon', 'met1'):
        l2n.connect(layers[name])
    l2n.connect(source_drain)
    for lower, cut, upper in ((source_drain, 'licon', 'li1'), (layers['poly'], 'licon', 'li1'), (layers['li1'], 'mcon', 'met1')):
        l2n.connect(lower, layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def landing_spots(pin_li1, other_met1, x, tech):
    """met1 tracks where the kit's L1M1_PR lands inside a pin at x and clear of other nets' met1."""
    cut = tech.landing_via['cut'] // 2
    pad_x, pad_y = (size // 2 for size in tech.landing_via['met1'])
    spots = []
    for y in templates.met1_tracks(tech):
        if not (db.Region(db.Box(x - cut, y - cut, x + cut, y + cut)) - pin_li1).is_empty():
            continue
        pad = db.Region(db.Box(x - pad_x, y - pad_y, x + pad_x, y + pad_y))
        if not pad.interacting(other_met1).is_empty():
            continue
        if not pad.separation_check(other_met1, tech.landing_clearance).is_empty():
            continue
        spots.append(y)
    return spots


def check_landings(layout, cell, tech, pins):
    """Each signal pin needs an L1M1 landing on a met1 track, on its own pin track."""
    l2n, layers = connectivity(layout, cell, tech)
    met1 = db.Region(cell.begin_shapes_rec(_layer(layout, tech, 'met1')))
    pitch, offset = tech.pin_track
    found = {}
    for name, x, y in pins:
        if (x - offset) % pitch:
            raise FinishError(f'pin {name} at x={x} nm is off the pin tracks')
        net = l2n.probe_net(layers['li1'], db.Point(x, y))
        if net is None:
            raise FinishError(f'pin {name} at ({x}, {y}) lies on no li1')
        own_li1 = l2n.shapes_of_net(net, layers['li1'], True)
        other_met1 = met1 - l2n.shapes_of_net(net, layers['met1'], True)
        found[name] = landing_spots(own_li1, other_met1, x, tech)
        if not found[name]:
            raise FinishError(f'pin {name} has no L1M1 landing on a met1 track at x={x} nm '
                              f'{tech.landing_clearance} nm clear of other nets\' met1')
    return found


def side_extents(regions, tech, height):
    """Leftmost and rightmost reach of the drawing, each with its half spacing."""
    rails = db.Region()
    rail = tech.power_rail_width // 2
    for y in (0, height):
        rails.insert(db.Box(-10 ** 6, y - rail, 10 ** 6, y + rail))
    left, right = None, None
    for name, region in regions.items():
        if name not in tech.edge_margins:
            continue
        shapes = region - rails if name == 'li1' else region
        if shapes.is_empty():
            continue
        margin = tech.edge_margins[name]
        box = shapes.bbox()
        left = box.left - margin if left is None else min(left, box.left - margin)
        right = box.right + margin if right is None else max(right, box.right + margin)
    if left is None:
        raise FinishError('the drawing holds no shapes')
    return left, right


def placement(left, right, tech, pins=()):
    """Shift that keeps every margin and puts the pins on the template's pin tracks, then the width in whole sites.

    The pins of a drawing lie on one track of the pin pitch, on its gate
    columns or between them, and the shift takes that track onto the
    template's. A drawing without pins takes its x = 0 onto a track.
    """
    pitch, track = tech.pin_track
    residues = sorted({x % pitch for x in pins})
    if len(residues) > 1:
        raise FinishError(f'the pins lie at {", ".join(map(str, residues))} nm on the {pitch} nm pitch, '
                          f'more than one pin track')
    shift = (track - (residues[0] if residues else 0)) % pitch
    while left + shift < 0:
        shift += pitch
    site = tech.site['width']
    width = math.ceil((right + shift) / site) * site
    return shift, max(width, site)


def check_margins(regions, tech, width, height):
    """Every outer shape keeps its half spacing inside the cell sides."""
    left, right = side_extents(regions, tech, height)
    if left < 0 or right > width:
        raise FinishError(f'a shape comes closer to the cell side than its half spacing '
                          f'(reach {left} nm on the left, {right - width} nm past the right)')


def finish(tech, raw_path, out_path, cell, ports):
    source = db.Layout()
    try:
        source.read(raw_path)
    except RuntimeError as error:
        raise FinishError(f'cannot read {raw_path}: {error}') from error
    top = source.top_cell()
    height = tech.unit_cell_height
    regions = {name: _region(source, top, tech, name) for name in DRAWN_LAYERS}
    regions['npc'] = npc_of(regions['poly'], regions['licon'], tech)

    # lclayout's pin labels
    labels = []
    label_layer = _layer(source, tech, 'li1_label')
    for shape in top.shapes(label_layer).each():
        if shape.is_text() and shape.text.string not in ('VPWR', 'VGND'):
            labels.append((shape.text.string, shape.text.x, shape.text.y))

    left, right = side_extents(regions, tech, height)
    shift, width = placement(left, right, tech, [x for _, x, _ in labels])
    move = db.Trans(shift, 0)

    layout = db.Layout()
    layout.dbu = source.dbu
    out = layout.create_cell(cell)

    def put(name, shapes):
        out.shapes(_layer(layout, tech, name)).insert(shapes)

    finished = {name: region.transformed(move) for name, region in regions.items()}
    for name in DRAWN_LAYERS:
        put(name, finished[name])
    put('npc', finished['npc'])
    check_margins(finished, tech, width, height)

    # boundary and marker
    outline = db.Box(0, 0, width, height)
    put('boundary', outline)
    put('standardc', outline)

    # rails with mcons on the site centres
    rails = tech.rails
    for y in (0, height):
        put('met1', db.Box(0, y - rails['met1'] // 2, width, y + rails['met1'] // 2))
        put('li1', db.Box(0, y - rails['li1'] // 2, width, y + rails['li1'] // 2))
        half = tech.via_size['via1'] // 2
        for x in range(rails['mcon_offset'], width, rails['mcon_pitch']):
            put('mcon', db.Box(x - half, y - half, x + half, y + half))

    # wells and implants
    overhang = tech.nwell_overhang
    put('nwell', db.Box(-overhang, tech.nwell_y, width + overhang, height + overhang))
    # Draw lvtn in every cell, with an nfet or not. Two cells without it, placed
    # diagonally across VGND, would leave lvtn corners touching.
    lvtn_low, lvtn_high = span(tech.lvtn_y, 0)
    put('lvtn', db.Box(0, lvtn_low, width, lvtn_high))
    taps = finished['tap']
    outside, band = span(tech.tap_rail_implant, 0)
    if taps.is_empty():
        nsdm_top, psdm_bottom = span(tech.implant_y, tech.implant_y)
        put('nsdm', db.Box(0, -outside, width, nsdm_top))
        put('psdm', db.Box(0, psdm_bottom, width, height + outside))
    else:
        # Keep the logic implant along both rails. Without it, two taps placed
        # diagonally across a shared rail leave implant corners touching.
        enclosure = tech.implant_enclosure
        ptaps = (taps & db.Region(db.Box(0, 0, width, tech.nwell_y))).bbox()
        ntaps = (taps - db.Region(db.Box(0, 0, width, tech.nwell_y))).bbox()
        if ptaps.bottom - enclosure < band or ntaps.top + enclosure > height - band:
            raise FinishError(f'a tap comes closer than {band + enclosure} nm to its rail')
        put('nsdm', db.Box(0, -outside, width, band))
        put('psdm', db.Box(0, band, width, ptaps.top + enclosure))
        put('nsdm', db.Box(0, ntaps.bottom - enclosure, width, height - band))
        put('psdm', db.Box(0, height - band, width, height + outside))
    if getattr(tech, 'hvtp_band', None):
        put('hvtp', db.Box(0, tech.hvtp_band[0], width, tech.hvtp_band[1]))

    # pins: signals on li1, supplies on the met1 rails, bodies on the wells
    li1 = finished['li1'].merged()
    pins = []
    for name, x, y in labels:
        x += shift
        probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        shapes = li1.interacting(probe)
        if shapes.is_empty():
            raise FinishError(f'pin {name} at ({x}, {y}) lies on no li1')
        put('li1_pin', pin_rectangle(shapes, x, y, tech.wire_width['metal1'] // 2))
        out.shapes(_layer(layout, tech, 'li1_label')).insert(db.Text(name, x, y))
        pins.append((name, x, y))
    signals = [port for port in ports if port not in netlists.POWER_USES]
    missing = [port for port in signals if port not in {name for name, _, _ in pins}]
    if missing:
        raise FinishError(f'{cell}: no pin for {", ".join(missing)}')

    middle = width // 2
    for name, y in (('VGND', 0), ('VPWR', height)):
        put('met1_pin', db.Box(0, y - rails['met1'] // 2, width, y + rails['met1'] // 2))
        out.shapes(_layer(layout, tech, 'met1_label')).insert(db.Text(name, middle, y))
    body = tech.body_pin // 2
    spot = tech.pin_track[1]
    if 'VPB' in ports:
        y = height - tech.rails['met1']
        put('nwell_pin', db.Box(spot - body, y - body, spot + body, y + body))
        out.shapes(_layer(layout, tech, 'nwell_label')).insert(db.Text('VPB', spot, y))
    if 'VNB' in ports:
        y = tech.rails['met1']
        put('pwell_pin', db.Box(spot - body, y - body, spot + body, y + body))
        out.shapes(_layer(layout, tech, 'pwell_label')).insert(db.Text('VNB', spot, y))

    try:
        landings = check_landings(layout, out, tech, pins)
    except FinishError as error:
        raise FinishError(f'{cell}: {error}') from error

    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(out_path, options)
    return {'shift': shift, 'width': width, 'sites': width // tech.site['width'], 'landings': landings}


def main(argv=None):
    parser = argparse.ArgumentParser(prog='icor.finish')
    parser.add_argument('--template', required=True)
    parser.add_argument('--cell', required=True, help='full cell name')
    parser.add_argument('--schematic', required=True, help='LVS netlist, for the port list')
    parser.add_argument('raw')
    parser.add_argument('output')
    args = parser.parse_args(argv)
    try:
        tech = templates.load(args.template)
        ports = netlists.parse(args.schematic).ports
        result = finish(tech, args.raw, args.output, args.cell, ports)
    except (FinishError, templates.TemplateError, netlists.NetlistError) as error:
        print(f'icor.finish: {error}', file=sys.stderr)
        return 1
    print(f'icor.finish: {args.output}: {result["sites"]} sites, drawing shifted by {result["shift"]} nm')
    for name, tracks in sorted(result['landings'].items()):
        print(f'icor.finish: pin {name} lands at y = {", ".join(map(str, tracks))} nm')
    return 0


if __name__ == '__main__':
    sys.exit(main())
