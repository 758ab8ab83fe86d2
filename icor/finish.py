# Cell finishing: rails, wells, implants, markers and labels
import argparse
import math
import sys

import klayout.db as db

from icor import netlist as netlists
from icor import template as templates

DRAWN_LAYERS = ('diff', 'tap', 'poly', 'licon', 'li1')


class FinishError(Exception):
    pass


def _layer(layout, tech, name):
    return layout.layer(*tech.gds[name])


def _region(layout, cell, tech, name):
    return db.Region(cell.begin_shapes_rec(_layer(layout, tech, name)))


def npc_of(poly, licon, tech):
    """npc around each poly contact, merged across gaps under the npc spacing."""
    npc = (licon & poly).sized(tech.npc['enclosure']).merged()
    reach = tech.npc['space'] // 2
    while True:
        # shapes closer than the spacing become one box, as Magic's bridge does
        clusters = npc.sized(reach).merged()
        bridged = db.Region()
        for cluster in clusters.each():
            bridged.insert((npc & db.Region(cluster)).bbox())
        bridged.merge()
        if bridged.count() == npc.count():
            return bridged
        npc = bridged


def pin_rectangle(shapes, x, y, half):
    """The longer straight li1 run through a pin, as one rectangle that Magic takes as a port."""
    probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
    runs = []
    for band in (db.Box(x - half, -10 ** 6, x + half, 10 ** 6), db.Box(-10 ** 6, y - half, 10 ** 6, y + half)):
        pieces = (shapes & db.Region(band)).merged().interacting(probe)
        runs += [piece.bbox() for piece in pieces.each() if piece.is_box()]
    if not runs:
        raise FinishError(f'no straight li1 run through the pin at ({x}, {y})')
    return max(runs, key=lambda box: (box.area(), box.height()))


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


def placement(left, right, tech):
    """Shift that keeps every margin and puts lclayout's pin tracks on the template's, then the width in whole sites."""
    pitch, track = tech.pin_track
    shift = track % pitch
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
    source.read(raw_path)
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
    shift, width = placement(left, right, tech)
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
    taps = finished['tap']
    if taps.is_empty():
        put('nsdm', db.Box(0, 0, width, tech.implant_y))
        put('psdm', db.Box(0, tech.implant_y, width, height))
        if not (finished['diff'] & db.Region(db.Box(0, 0, width, tech.implant_y))).is_empty():
            put('lvtn', db.Box(0, 0, width, tech.lvtn_y))
    else:
        enclosure = tech.implant_enclosure
        ptaps = taps & db.Region(db.Box(0, 0, width, tech.nwell_y))
        ntaps = taps - ptaps
        put('psdm', db.Box(0, 0, width, ptaps.bbox().top + enclosure))
        put('nsdm', db.Box(0, ntaps.bbox().bottom - enclosure, width, height))

    # pins: signals on li1, supplies on the met1 rails, bodies on the wells
    li1 = finished['li1'].merged()
    found = set()
    for name, x, y in labels:
        x += shift
        probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        shapes = li1.interacting(probe)
        if shapes.is_empty():
            raise FinishError(f'pin {name} at ({x}, {y}) lies on no li1')
        put('li1_pin', pin_rectangle(shapes, x, y, tech.wire_width['metal1'] // 2))
        out.shapes(_layer(layout, tech, 'li1_label')).insert(db.Text(name, x, y))
        found.add(name)
    signals = [port for port in ports if port not in netlists.POWER_USES]
    missing = [port for port in signals if port not in found]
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

    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(out_path, options)
    return {'shift': shift, 'width': width, 'sites': width // tech.site['width']}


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
    return 0


if __name__ == '__main__':
    sys.exit(main())
