# Front-end rules of the kit's KLayout deck on both libraries
import os

import klayout.db as db
import pytest

from icor import frontend
from icor import template as templates

from conftest import ROOT

KIT_GDS = os.path.join(os.environ.get('PDK_ROOT', ''), 'sky130A', 'libs.ref', 'sky130_fd_sc_hd', 'gds',
                       'sky130_fd_sc_hd.gds')
LAYERS = {'diff': (65, 20), 'poly': (66, 20), 'nwell': (64, 20), 'nsdm': (93, 44), 'psdm': (94, 20),
          'lvtn': (125, 44), 'hvtp': (78, 44)}
LIBRARIES = {
    'icor_hd': ('hd272.py', f'{KIT_GDS}:sky130_fd_sc_hd__inv_1', f'{KIT_GDS}:sky130_fd_sc_hd__fill_1'),
    'icor_hs': ('hs333.py', 'build/icor_hs/gds/icor_hs__inv_1.gds:icor_hs__inv_1',
                'build/icor_hs/gds/icor_hs__tap_1.gds:icor_hs__tap_1'),
}
CELLS = ['dvnand2_1', 'dvxor2_1', 'dvmaj3_1', 's2d_1', 'd2s_2', 'inv_1', 'inv_4', 'buf_2', 'conb_1', 'dvnand2_2',
         'dvxor2_2', 'dvmaj3_2', 'tap_1']
ALONE = ('the tap\'s implant bands along the rails are one site wide and 0.38 um high, under the least area, as '
         'in the kit\'s tapvpwrvgnd_1 alone; a neighbour on either side completes them')
MISSES = {
    ('icor_hd', 'tap_1', 'alone'): ALONE + '; its hvtp band is as short (hvtp.5)',
    ('icor_hs', 'tap_1', 'alone'): ALONE,
}
ROW_MISSES = ('lvtn.9: the lvtn of a source cell ends at 1.015 um and the hvtp of a kit cell beside it starts at '
              '1.25 um, 0.235 um against 0.38 um; hvtp.1: in the top row, the hvtp band crosses the VPWR rail where '
              'the kit cell beside it stops, leaving a 0.19 um step')
for cell in CELLS:
    MISSES[('icor_hd', cell, 'rows')] = ROW_MISSES


def gate_cell(layout, name, device, rule_layer, distance):
    """One transistor gate with lvtn around it or hvtp beside it, distance nm from its channel."""
    cell = layout.create_cell(name)

    def put(layer, box):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(box)

    put('diff', db.Box(0, 0, 1000, 420))
    put('poly', db.Box(425, -130, 575, 550))
    if device == 'p':
        put('nwell', db.Box(-180, -180, 1180, 1600))
        put('psdm', db.Box(-125, -125, 1125, 545))
    else:
        put('nsdm', db.Box(-125, -125, 1125, 545))
    if rule_layer == 'lvtn':
        put('lvtn', db.Box(425 - distance, -distance, 575 + distance, 420 + distance))
    else:
        put('hvtp', db.Box(0, 420 + distance, 1000, 1020 + distance))
    return cell


@pytest.fixture(scope='module')
def deck_copy(tmp_path_factory):
    tech = templates.load(os.path.join(ROOT, 'templates', 'hd272.py'))
    return frontend.deck(frontend.kit_root(tech), str(tmp_path_factory.mktemp('deck')))


def test_deck_copy_turns_on_the_front_end_rules(deck_copy):
    text = open(deck_copy).read()
    print(f'front-end deck at {deck_copy}')
    assert 'FEOL    = true' in text and 'FEOL    = false' not in text
    assert 'threads(1)' in text


def test_deck_without_its_switch_fails(tmp_path):
    folder = tmp_path / 'libs.tech' / 'klayout' / 'drc'
    folder.mkdir(parents=True)
    (folder / 'sky130A.lydrc').write_text('FEOL = false\nthreads(4)\n')
    with pytest.raises(frontend.FrontendError, match='expected the line "FEOL    = false" once, found it 0 times'):
        frontend.deck(str(tmp_path), str(tmp_path))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(frontend.FrontendError, match='no KLayout deck at'):
        frontend.deck(str(tmp_path), str(tmp_path))


def test_limits_of_lvtn_and_hvtp_around_gates(deck_copy, tmp_path):
    sheet = frontend.Sheet()
    cases = {('lvtn', 'n', 180): None, ('lvtn', 'n', 175): 'lvtn.4b', ('hvtp', 'p', 180): None,
             ('hvtp', 'p', 175): 'hvtp.4'}
    for (layer, device, distance) in cases:
        label = f'{layer}_{distance}'
        sheet.add(label, gate_cell(sheet.layout, label, device, layer, distance))
    found = sheet.check(deck_copy, str(tmp_path), 'limits')
    for (layer, device, distance), rule in cases.items():
        rules = found[f'{layer}_{distance}']
        print(f'{layer} {distance} nm from a {device}fet gate: {sorted(rules) or "clean"}')
        if rule is None:
            assert not {'lvtn.4b', 'hvtp.4'} & set(rules)
        else:
            assert rule in rules


def test_missing_layout_fails(deck_copy, tmp_path):
    with pytest.raises(frontend.FrontendError, match='no layout'):
        frontend.run(deck_copy, str(tmp_path / 'none.gds'), str(tmp_path / 'none.lyrdb'))


def test_garbled_report_fails(tmp_path):
    report = tmp_path / 'garbled.lyrdb'
    report.write_text('<report-database><categories><category>')
    with pytest.raises(frontend.FrontendError, match='cannot be read'):
        frontend.read_report(str(report))


def test_report_without_front_end_categories_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell('empty')
    gds = tmp_path / 'empty.gds'
    layout.write(str(gds))
    deck_path = tmp_path / 'beol.drc'
    deck_path.write_text('source($input)\nreport("beol only", $report)\npolygons(68, 20).width(0.14).output("m1.1", "m1.1")\n')
    with pytest.raises(frontend.FrontendError, match='so the front-end rules did not run'):
        frontend.run(str(deck_path), str(gds), str(tmp_path / 'beol.lyrdb'))


def test_marker_outside_every_cell_fails():
    sheet = frontend.Sheet()
    cell = sheet.layout.create_cell('box')
    cell.shapes(sheet.layout.layer(68, 20)).insert(db.Box(0, 0, 500, 500))
    sheet.add('box', cell)
    with pytest.raises(frontend.FrontendError, match='lies in no cell of the sheet'):
        sheet.owner((100.0, 100.0))


def test_rows_share_rails_and_end_together():
    sheet = frontend.Sheet()
    layout = sheet.layout
    cells = {}
    for name, sites in (('cell', 3), ('neighbour', 2), ('pad', 1)):
        cells[name] = layout.create_cell(name)
        cells[name].shapes(layout.layer(*frontend.STANDARDC)).insert(db.Box(0, 0, sites * 460, 2720))
    sheet.rows('rows', cells['cell'], cells['neighbour'], cells['pad'], 2720)
    outline = db.Region(sheet.top.begin_shapes_rec(layout.layer(*frontend.STANDARDC)))
    box = outline.bbox()
    print(f'seven rows span {box}')
    assert box.height() == 7 * 2720
    assert (db.Region(box) - outline.merged()).is_empty()
    flipped = [instance.trans.is_mirror() for instance in sheet.top.each_inst() if instance.cell.name == 'cell']
    assert any(flipped) and not all(flipped)


def placed(spec):
    """GDS path, from the project root, and cell name of a GDS:CELL argument."""
    path, name = spec.split(':')
    return os.path.join(ROOT, path), name


@pytest.fixture(scope='module')
def library_markers(tmp_path_factory):
    found = {}
    for library, (template_name, neighbour, pad) in LIBRARIES.items():
        tech = templates.load(os.path.join(ROOT, 'templates', template_name))
        layouts = [os.path.join(ROOT, 'build', library, 'gds', f'{library}__{cell}.gds') for cell in CELLS]
        missing = [path for path in layouts if not os.path.exists(path)]
        if missing:
            pytest.fail(f'{", ".join(missing)} missing: run make first')
        alone, rows = frontend.check_layouts(tech, layouts, str(tmp_path_factory.mktemp(library)),
                                             placed(neighbour), placed(pad))
        for where, markers in (('alone', alone), ('rows', rows)):
            for name, rules in markers.items():
                found[(library, name.split('__')[1], where)] = rules
    return found


CASES = [(library, cell, where) for library in LIBRARIES for cell in CELLS for where in ('alone', 'rows')]


@pytest.mark.parametrize('library, cell, where', [
    pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason=MISSES[case])) if case in MISSES else case
    for case in CASES])
def test_front_end_rules_hold(library_markers, library, cell, where):
    rules = library_markers[(library, cell, where)]
    for line in frontend.summary({f'{library}__{cell} {where}': rules}):
        print(line)
    assert not rules
