# The built target cells and their committed abstracts
import glob
import os
import re

import klayout.db as db
import pytest

from conftest import BUILD, ROOT, TRANSISTOR_CELLS, built
from icor import template

CELLS = TRANSISTOR_CELLS + ['tap_1']


def load(cell):
    layout = db.Layout()
    layout.read(built(f'gds/icor_hs__{cell}.gds'))
    return layout, layout.top_cell()


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def test_only_the_tap_cell_has_tap_shapes(target):
    found = sorted(glob.glob(os.path.join(BUILD, 'gds', '*.gds')))
    assert len(found) >= len(CELLS)
    for path in found:
        layout = db.Layout()
        layout.read(path)
        taps = region(layout, layout.top_cell(), target.gds['tap'])
        name = os.path.basename(path)
        print(f'{name}: {taps.count()} tap shapes')
        assert taps.is_empty() == (name != 'icor_hs__tap_1.gds')


@pytest.mark.parametrize('cell', CELLS)
def test_rails_reach_both_sides(target, cell):
    layout, top = load(cell)
    width = top.bbox_per_layer(layout.layer(*target.gds['boundary'])).width()
    for layer in ('li1', 'met1'):
        shapes = region(layout, top, target.gds[layer])
        for y in (0, target.unit_cell_height):
            rail = shapes.interacting(db.Region(db.Box(width // 2 - 1, y - 1, width // 2 + 1, y + 1)))
            print(f'{cell}: {layer} rail at y={y} spans {rail.bbox()}')
            assert rail.bbox().left <= 0 and rail.bbox().right >= width


@pytest.mark.parametrize('cell', CELLS)
def test_signal_pins_lie_on_the_tracks(target, cell):
    layout, top = load(cell)
    pitch, offset = target.pin_track
    for shape in top.shapes(layout.layer(*target.gds['li1_label'])).each():
        print(f'{cell}: pin {shape.text.string} at x={shape.text.x}')
        assert (shape.text.x - offset) % pitch == 0


@pytest.mark.parametrize('cell', CELLS)
def test_signal_pins_lie_on_met1_tracks(target, cell):
    layout, top = load(cell)
    tracks = template.met1_tracks(target)
    for shape in top.shapes(layout.layer(*target.gds['li1_label'])).each():
        print(f'{cell}: pin {shape.text.string} at y={shape.text.y}')
        assert shape.text.y in tracks


@pytest.mark.parametrize('cell', CELLS)
def test_committed_abstract_is_whole_sites(target, cell):
    with open(os.path.join(ROOT, 'lef', f'icor_hs__{cell}.lef')) as handle:
        text = handle.read()
    width, height = map(float, re.search(r'SIZE ([\d.]+) BY ([\d.]+) ;', text).groups())
    sites = width / (target.site['width'] / 1000)
    print(f'{cell}: {width} x {height} um, {sites:g} sites')
    assert f'SITE {target.site["name"]} ;' in text
    assert abs(sites - round(sites)) < 1e-9
    assert height == target.site['height'] / 1000


def test_taps_diagonal_across_both_rails_keep_the_implant_rules(target):
    # rows of sites: each tap of a row sits one site right of a tap in the row below
    rows = [['inv_1', 'tap_1', 'inv_1', 'tap_1', 'buf_2'],
            ['tap_1', 'inv_1', 'tap_1', 'inv_1', 'buf_2'],
            ['inv_1', 'tap_1', 'inv_1', 'tap_1', 'buf_2']]
    layout = db.Layout()
    for cell in {name for row in rows for name in row}:
        layout.read(built(f'gds/icor_hs__{cell}.gds'))
    top = layout.create_cell('array')
    height = target.unit_cell_height
    for index, row in enumerate(rows):
        x = 0
        for name in row:
            cell = layout.cell(f'icor_hs__{name}')
            flipped = index % 2 == 1
            trans = db.Trans(db.Trans.M0, x, (index + 1) * height) if flipped else db.Trans(x, index * height)
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            x += cell.bbox_per_layer(layout.layer(*target.gds['boundary'])).width()
        print(f'row {index}{" flipped" if index % 2 else ""}: {" ".join(row)}, {x} nm')

    # nsdm.1/2, psdm.1/2 and lvtn.1a/2 are all 0.38 um
    for name in ('nsdm', 'psdm', 'lvtn'):
        implant = region(layout, top, target.gds[name])
        faults = implant.width_check(380).count() + implant.space_check(380).count()
        print(f'{name}: {faults} width or spacing faults')
        assert faults == 0
