# Template loading and checks
import argparse
import copy
import os
import sys

REQUIRED = (
    'kit', 'library', 'site', 'unit_cell_width', 'unit_cell_height', 'routing_grid_pitch_x',
    'routing_grid_pitch_y', 'grid_offset_x', 'grid_offset_y', 'grid_ys', 'transistor_offset_y',
    'frames', 'pin_track', 'met1_track', 'widths', 'min_channel', 'sizing_band', 'edge_margins', 'nwell_y', 'nwell_overhang', 'implant_y', 'lvtn_y',
    'rails', 'tap',
)


class TemplateError(Exception):
    pass


def load(path):
    """Load a template and refuse one that is incomplete or names a kit this machine lacks."""
    from lclayout import tech_util

    if not os.path.isfile(path):
        raise TemplateError(f'no template at {path}')
    try:
        tech = tech_util.load_tech_file(path)
    except Exception as error:
        raise TemplateError(f'{path}: {error}') from error
    missing = [name for name in REQUIRED if not hasattr(tech, name)]
    if missing:
        raise TemplateError(f'{path}: template lacks {", ".join(missing)}')
    check_min_channel(path, tech.min_channel)

    pdk_root = os.environ.get('PDK_ROOT')
    if not pdk_root:
        raise TemplateError('PDK_ROOT is not set')
    if not os.path.isdir(os.path.join(pdk_root, tech.kit)):
        raise TemplateError(f'{path}: kit {tech.kit} is not a folder under PDK_ROOT ({pdk_root})')

    # lclayout appends to grid_ys while routing, so every run gets its own copy
    tech.base_grid_ys = list(tech.grid_ys)
    return tech


def fresh(tech):
    tech.grid_ys = list(tech.base_grid_ys)
    tech.min_spacing = copy.copy(tech.min_spacing)
    return tech


def pin_offset(tech, frame):
    """x of the first pin track in lclayout's drawing of a cell in its gate columns plus frame sites.

    finish centres the gates of a two-site frame in their sites, so there
    the pins sit on the gate columns. In a one-site frame the gates sit on
    site edges and the pins between them.
    """
    pitch, offset = tech.pin_track
    return (offset - (frame - 1) * (pitch // 2)) % pitch


def met1_tracks(tech):
    """y of each met1 track whose via pad keeps its spacing from both rails."""
    pitch, offset = tech.met1_track
    pad = tech.landing_via['met1'][1] // 2
    low = tech.rails['met1'] // 2 + tech.min_spacing[('metal2', 'metal2')] + pad
    high = tech.unit_cell_height - low
    return [y for y in range(offset, tech.unit_cell_height, pitch) if low <= y <= high]


def channel(tech, tree, load):
    """Space in nm between the n and p diffusions of one-finger devices of these widths."""
    return tech.unit_cell_height - 2 * tech.transistor_offset_y - tree - load


def finger_words(fingers):
    return {1: 'one-finger', 2: 'two-finger'}.get(fingers, f'{fingers}-finger')


def check_min_channel(path, limits):
    """min_channel gives the least channel in nm for each finger count, one and two at least."""
    def positive(value):
        return isinstance(value, int) and not isinstance(value, bool) and value > 0

    if not isinstance(limits, dict) or not all(positive(key) and positive(value) for key, value in limits.items()):
        raise TemplateError(f'{path}: min_channel must map each finger count to a channel in nm, both positive '
                            f'integers, and is {limits!r}')
    lacking = [fingers for fingers in (1, 2) if fingers not in limits]
    if lacking:
        raise TemplateError(f'{path}: min_channel gives no channel for '
                            f'{" or ".join(finger_words(fingers) for fingers in lacking)} points')


def channel_allows(tech, tree, load, fingers):
    """Whether the channel of the point leaves at least the template's least channel for its finger count."""
    limits = tech.min_channel
    if not isinstance(limits, dict) or fingers not in limits:
        raise TemplateError(f'the template\'s min_channel gives no channel for {finger_words(fingers)} points')
    return channel(tech, tree, load) >= limits[fingers]


def check_width(tech, width_um, name='device'):
    """A device width must have ngspice models and lie on the manufacturing grid."""
    nanometres = round(width_um * 1000)
    if abs(width_um * 1000 - nanometres) > 1e-6 or nanometres % 5:
        raise TemplateError(f'{name}: width {width_um:g} um is off the 5 nm grid')
    if nanometres < tech.widths['min']:
        raise TemplateError(f'{name}: width {width_um:g} um is below the least width '
                            f'{tech.widths["min"] / 1000:g} um that the models cover')
    return nanometres


def site_lef(tech):
    width = tech.site['width'] / 1000
    height = tech.site['height'] / 1000
    return '\n'.join([
        f'# {tech.site["name"]}: written by icor.template site-lef from the template; make views commits it',
        'VERSION 5.7 ;',
        f'SITE {tech.site["name"]}',
        '  CLASS CORE ;',
        '  SYMMETRY Y ;',
        f'  SIZE {width:.3f} BY {height:.3f} ;',
        f'END {tech.site["name"]}',
        'END LIBRARY',
        '',
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog='icor.template')
    parser.add_argument('command', choices=['check', 'site-lef'])
    parser.add_argument('template')
    parser.add_argument('-o', '--output')
    args = parser.parse_args(argv)
    try:
        tech = load(args.template)
    except TemplateError as error:
        print(f'icor.template: {error}', file=sys.stderr)
        return 1
    if args.command == 'site-lef':
        text = site_lef(tech)
        if args.output:
            with open(args.output, 'w') as handle:
                handle.write(text)
        else:
            sys.stdout.write(text)
    else:
        print(f'icor.template: {args.template}: {tech.library} on {tech.kit}, '
              f'site {tech.site["name"]} {tech.site["width"]} x {tech.site["height"]} nm')
    return 0


if __name__ == '__main__':
    sys.exit(main())
