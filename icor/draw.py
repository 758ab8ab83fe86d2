# Cells drawn with gdstk
import argparse
import datetime
import sys

import gdstk

from icor import template as templates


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


# Drawings use lclayout's frame, with a pin track at x = 0, so finish treats them alike.
DRAWINGS = {'tap_1': tap}


def main(argv=None):
    parser = argparse.ArgumentParser(prog='icor.draw')
    parser.add_argument('--template', required=True)
    parser.add_argument('--cell', required=True)
    parser.add_argument('output')
    args = parser.parse_args(argv)
    try:
        tech = templates.load(args.template)
    except templates.TemplateError as error:
        print(f'icor.draw: {error}', file=sys.stderr)
        return 1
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
