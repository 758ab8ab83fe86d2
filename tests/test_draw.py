# The fallback writer and the path check
import json
import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, TRANSISTOR_CELLS, built
from icor import draw, place
from lclayout.lvs import lvs

CASES = os.path.join(ROOT, 'tests', 'cases')


def drawn_from(cell):
    """The placement a built cell was drawn from, routed or written."""
    with open(built(f'{cell}/place.json')) as handle:
        summary = json.load(handle)
    if summary['outcome'] in ('routed', 'kept', 're-placed'):
        return summary, built(f'{cell}/placement.json')
    with open(built(f'{cell}/draw.json')) as handle:
        return summary, json.load(handle)['placement']


@pytest.mark.parametrize('cell', TRANSISTOR_CELLS)
def test_path_check_accepts_each_cells_placement(cell):
    summary, path = drawn_from(cell)
    _, _, devices = draw.read_view(built(f'{cell}/lclayout.sp'))
    rows = draw.read_rows(path, devices)
    print(f'{cell} ({summary["outcome"]}): ' +
          ' / '.join(f'{row}: {"-".join("0" if slot is None else slot[0].gate for slot in slots)}'
                     for row, slots in sorted(rows.items())))
    assert sum(slot is not None for slots in rows.values() for slot in slots) == len(devices)


def extract_finished(target, path):
    """Transistors and nets of a finished cell, from the kit's layers alone."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {name: l2n.make_layer(layout.layer(*target.gds[name]), name)
             for name in ('diff', 'poly', 'licon', 'li1', 'mcon', 'met1', 'nwell')}
    labels = l2n.make_text_layer(layout.layer(*target.gds['li1_label']), 'labels')
    pdiff = layer['diff'] & layer['nwell']
    ndiff = layer['diff'] - layer['nwell']
    gates = {'PMOS': pdiff & layer['poly'], 'NMOS': ndiff & layer['poly']}
    sd = {'PMOS': pdiff - layer['poly'], 'NMOS': ndiff - layer['poly']}
    for kind in ('PMOS', 'NMOS'):
        l2n.register(gates[kind], f'gate_{kind}')
        l2n.register(sd[kind], f'sd_{kind}')
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind), {'SD': sd[kind], 'G': gates[kind],
                                                                    'tS': sd[kind], 'tD': sd[kind],
                                                                    'tG': layer['poly']})
    for name in ('poly', 'licon', 'li1', 'mcon', 'met1'):
        l2n.connect(layer[name])
    for kind in ('PMOS', 'NMOS'):
        l2n.connect(sd[kind])
        l2n.connect(sd[kind], layer['licon'])
    l2n.connect(layer['poly'], layer['licon'])
    l2n.connect(layer['licon'], layer['li1'])
    l2n.connect(layer['li1'], layer['mcon'])
    l2n.connect(layer['mcon'], layer['met1'])
    l2n.connect(layer['li1'], labels)
    l2n.extract_netlist()
    return l2n.netlist().dup()


def test_writer_draws_dvnand2_1_with_the_devices_and_nets_of_its_schematic(target):
    path = os.path.join(ROOT, 'build', 'icor_hs_drawn', 'gds', 'icor_hs__dvnand2_1.gds')
    if not os.path.exists(path):
        pytest.fail(f'{path} is missing: run make drawn first')
    found = extract_finished(target, path)
    reference = lvs.read_netlist_mos4_to_mos3(built('dvnand2_1/lclayout.sp'))
    print(found)
    devices = sum(1 for circuit in reference.each_circuit() if circuit.name.lower() == 'icor_hs__dvnand2_1'
                  for _ in circuit.each_device())
    assert devices in (6, 10)
    assert sum(1 for _ in next(found.each_circuit()).each_device()) == devices
    assert draw.same_circuit(found, reference)


def test_writer_check_sees_a_load_tied_as_a_diode(target, tmp_path):
    # the comparison above must tell a wrong netlist: MPY's gate on its own drain
    view = open(built('dvnand2_1/lclayout.sp')).read().replace('MMPY Y YB VPWR', 'MMPY Y Y VPWR')
    diode = tmp_path / 'diode.sp'
    diode.write_text(view)
    found = extract_finished(target, os.path.join(ROOT, 'build', 'icor_hs_drawn', 'gds', 'icor_hs__dvnand2_1.gds'))
    assert not draw.same_circuit(found, lvs.read_netlist_mos4_to_mos3(str(diode)))


@pytest.mark.parametrize('cell', [
    'dvnand2_1', 'dvxor2_1', 'dvmaj3_1', 'dvnand2_2', 'dvxor2_2',
    pytest.param('dvmaj3_2', marks=pytest.mark.xfail(strict=True, raises=draw.DrawError,
                                                      reason='no track assignment fits the 16 nfets of dvmaj3_2')),
])
def test_writer_draws_each_dcvsl_cell(target, cell):
    layout, _, summary = draw.transistor_cell(target, built(f'{cell}/lclayout.sp'), built(f'{cell}/placement.json'))
    print(f'{cell}: {summary["arrangement"]}, {summary["columns"]} columns, {summary["steps"]} search steps')
    assert summary['columns'] >= len(summary['rows']['n']) - summary['rows']['n'].count('0')


def test_placement_naming_a_net_no_device_has_fails(target):
    print('drawing dvnand2_1 from a placement that gives MNB the net Q')
    with pytest.raises(draw.DrawError, match='MNB names net Q, which no device has'):
        draw.transistor_cell(target, os.path.join(CASES, 'dvnand2_1_view.sp'), os.path.join(CASES, 'dvnand2_1_unknown_net.json'))


def test_neighbours_sharing_no_net_fail_naming_both(target):
    print('drawing dvnand2_1 with MNA beside MNAB and no break')
    with pytest.raises(draw.DrawError, match='MNA and MNAB are neighbours in the n row.*a diffusion break is missing'):
        draw.transistor_cell(target, os.path.join(CASES, 'dvnand2_1_view.sp'), os.path.join(CASES, 'dvnand2_1_no_break.json'))


@pytest.mark.parametrize('name, words', [('garbled_placement.json', 'not a placement file'),
                                         ('absent_placement.json', 'cannot read the placement')])
def test_unreadable_placement_fails(target, name, words):
    with pytest.raises(draw.DrawError, match=words):
        draw.transistor_cell(target, os.path.join(CASES, 'dvnand2_1_view.sp'), os.path.join(CASES, name))


@pytest.mark.parametrize('change', [('"MNB": [2, 0]', '"MNB": [2, 2]'), ('"MNB": [2, 0]', '"MNB": [2]'),
                                    ('["M", "B", "VGND"]', '["M", "B"]'), ('"MNB": [2, 0]', '"MNB": [-1, 0]')])
def test_placement_out_of_form_fails(target, tmp_path, change):
    text = open(os.path.join(CASES, 'dvnand2_1_no_break.json')).read()
    assert change[0] in text
    path = tmp_path / 'placement.json'
    path.write_text(text.replace(*change))
    print(f'placement with {change[1]}')
    with pytest.raises(draw.DrawError, match='not a placement file'):
        draw.transistor_cell(target, os.path.join(CASES, 'dvnand2_1_view.sp'), str(path))


def test_search_is_bounded_by_a_count(target):
    print('drawing dvnand2_1 with one search step')
    with pytest.raises(draw.DrawError, match='within 1 search steps'):
        draw.transistor_cell(target, built('dvnand2_1/lclayout.sp'), built('dvnand2_1/placement.json'), steps=1)


def bare_writer(target):
    """A writer over dvnand2_1's rows, for its spacing checks."""
    _, ports, devices = draw.read_view(built('dvnand2_1/lclayout.sp'))
    return draw.Writer(target, ports, devices, draw.read_rows(built('dvnand2_1/placement.json'), devices))


@pytest.mark.parametrize('gap, clash', [(169, True), (170, False)])
def test_li1_of_two_nets_keeps_li3(target, gap, clash):
    writer = bare_writer(target)
    first = draw.Shape('li1', 'A', (0, 0, 170, 500))
    second = draw.Shape('li1', 'B', (170 + gap, 0, 340 + gap, 500))
    print(f'li1 of A and B {gap} nm apart')
    assert writer._clash(first, second) == clash
    assert writer._clash(second, first) == clash


@pytest.mark.parametrize('gap, notch', [(169, True), (170, False), (0, False)])
def test_li1_of_one_net_keeps_li3_or_joins(target, gap, notch):
    writer = bare_writer(target)
    writer.shapes = [draw.Shape('li1', 'A', (0, 0, 170, 500))]
    print(f'two li1 strips of A {gap} nm apart')
    assert writer._notches([draw.Shape('li1', 'A', (170 + gap, 0, 340 + gap, 500))]) == notch


@pytest.mark.parametrize('gap, clash', [(189, True), (190, False)])
def test_gate_contact_keeps_licon14_from_n_diffusion(target, gap, clash):
    writer = bare_writer(target)
    diffusion = draw.Shape('diff_n', None, (0, 0, 1000, 420), frozenset(['MX']))
    contact = draw.Shape('gate_licon', 'A', (400, 420 + gap, 570, 590 + gap))
    print(f'a gate contact {gap} nm above n diffusion')
    assert writer._clash(contact, diffusion) == clash


@pytest.mark.parametrize('name, words', [('absent', 'cannot read'), ('garbled', 'not a place.json'),
                                         ('unnamed', 'not a place.json')])
def test_candidate_report_of_a_bad_place_json_fails(tmp_path, name, words):
    from icor import record
    (tmp_path / 'garbled').mkdir()
    (tmp_path / 'garbled' / 'place.json').write_text('{"cell": "x", "candidates": [')
    (tmp_path / 'unnamed').mkdir()
    (tmp_path / 'unnamed' / 'place.json').write_text('{"outcome": "routed", "candidates": [{"routed": true}]}')
    with pytest.raises(record.RecordError, match=words):
        record.rows_of(str(tmp_path), name)


RECORD_INPUTS = {
    'absent': (None, 'cannot read'),
    'empty': ('{"outcome": "drawn", "candidates": []}', 'lists no candidates'),
    'listed': ('[{"outcome": "routed"}]', 'not a place.json of icor.place'),
    'worded': ('{"outcome": "routed", "candidates": ["A-B", "B-A"]}', 'not a place.json of icor.place'),
    'flat_rows': ('{"outcome": "routed", "candidates": [{"candidate": 0, "rows": ["A", "B"], "routed": true, '
                  '"iterations": [3], "seconds": 1.0, "reason": ""}]}', 'not a place.json of icor.place'),
}


@pytest.mark.parametrize('name', RECORD_INPUTS)
def test_record_of_a_cell_without_candidates_fails(tmp_path, name):
    text, words = RECORD_INPUTS[name]
    if text is None:
        print('icor.record on a folder without the cell')
    else:
        (tmp_path / name).mkdir()
        (tmp_path / name / 'place.json').write_text(text)
        print(f'icor.record on a place.json of {text}')
    result = subprocess.run([sys.executable, '-m', 'icor.record', '--run', 'x', str(tmp_path),
                             str(tmp_path / 'report.csv'), name], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert result.stderr.startswith('icor.record: ') and words in result.stderr
    assert 'Traceback' not in result.stderr
    assert not (tmp_path / 'report.csv').exists()


def test_candidate_report_lists_every_candidate():
    from icor import record
    rows = record.rows_of(os.path.join(ROOT, 'build', 'icor_hs'), 'dvmaj3_1')
    for row in rows:
        print(row)
    assert rows and rows[-1]['routed'] == (rows[-1]['outcome'] in ('routed', 'kept', 're-placed'))
