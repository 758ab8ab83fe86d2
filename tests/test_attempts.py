# Closed breaks, attempt order and recorded attempts
import json
import os
import subprocess
import sys
import types

import klayout.db as db
import pytest

from conftest import ROOT, built
from icor import euler, netlist, place, size

CASES = os.path.join(ROOT, 'tests', 'cases')
SOURCE = os.path.join(ROOT, 'build', 'icor_hd')
TEMPLATE = os.path.join(ROOT, 'templates', 'hs333.py')


def case(name):
    return os.path.join(CASES, name)


def source(path):
    full = os.path.join(SOURCE, path)
    if not os.path.exists(full):
        pytest.fail(f'{full} is missing: run make first')
    return full


def gates(row):
    return '-'.join(entry if entry == euler.BREAK else entry['gate'] for entry in row)


def device(name, left, right):
    return {'device': name, 'gate': name[2:], 'left': left, 'right': right}


# breaks closed on the target

@pytest.mark.parametrize('paths, closed, rows', [
    ('retarget_s2d_1_split.json', 0, {'n': 'A-A-0-AN', 'p': 'A-Y-0-YB'}),
    ('retarget_dvnand2_1_split.json', 1, {'n': 'A-B-BB-AB', 'p': 'YB-Y'}),
])
def test_break_closes_only_between_one_net(paths, closed, rows):
    joined, count = euler.compacted(euler.read_paths(case(paths)))
    found = {channel: gates(row) for channel, row in joined.items()}
    print(f'{paths}: {count} closed, {found}')
    assert count == closed
    assert found == rows


@pytest.mark.parametrize('cell, closed, n_row', [('s2d_1', 0, 'A-A-0-AN'), ('dvnand2_1', 1, 'A-B-BB-AB')])
def test_built_source_rows_close_as_their_facing_nets_say(cell, closed, n_row):
    rows = euler.read_paths(source(f'{cell}/paths.json'))
    print(f'{cell}: n {gates(rows["n"])}, facing {[(e["left"], e["right"]) for e in rows["n"] if e != "0"]}')
    joined, count = euler.compacted(rows)
    assert count == closed
    assert gates(joined['n']) == n_row


@pytest.mark.parametrize('row, kept', [
    ([device('MNX', 'a', 'm'), '0', device('MNY', 'm', 'q'), '0', device('MNZ', 'r', 's')], 'X-Y-0-Z'),
    ([device('MNX', 'a', 'b'), '0', device('MNY', 'c', 'm'), '0', device('MNZ', 'm', 's')], 'X-0-Y-Z'),
])
def test_device_between_two_breaks_closes_the_side_that_faces_one_net(row, kept):
    print('one break with m on both sides, the other with two different nets')
    joined, count = euler.compacted({'n': row, 'p': []})
    assert count == 1
    assert gates(joined['n']) == kept


def test_compacted_row_that_fails_the_check_is_placed_as_recovered(capsys):
    # MNA's facing nets are written the wrong way round, so VGND meets VGND at the break
    rows, compact, closed = place.recovered_rows(case('retarget_s2d_1_misread.json'), case('retarget_s2d_1.spice'))
    said = capsys.readouterr().out
    print(said)
    assert compact is None and closed == 0
    assert 'the compacted rows fail the path check' in said
    assert [None if entry is None else entry[0].name for entry in rows['n']] == ['MN1', 'MNA', None, 'MNAN']


# facing nets in the paths file

@pytest.mark.parametrize('change, words', [
    (lambda row: row.pop('left'), 'needs the facing nets'),
    (lambda row: row['right'].pop(), 'needs the facing nets'),
    (lambda row: row['left'].__setitem__(1, '0'), 'has a break in only some of its lists'),
    (lambda row: row['right'].__setitem__(0, 7), 'an entry that is not a name'),
])
def test_missing_or_garbled_facing_nets_fail(tmp_path, change, words):
    with open(case('retarget_s2d_1_split.json')) as handle:
        data = json.load(handle)
    change(data['rows']['n'])
    path = tmp_path / 'paths.json'
    path.write_text(json.dumps(data))
    print(f'n row {data["rows"]["n"]}')
    with pytest.raises(euler.EulerError, match=words):
        euler.read_paths(str(path))


def test_facing_nets_other_than_the_terminals_fail_the_check(tmp_path):
    with open(case('retarget_s2d_1_split.json')) as handle:
        data = json.load(handle)
    data['rows']['n']['right'][1] = 'Y'
    path = tmp_path / 'paths.json'
    path.write_text(json.dumps(data))
    print('MNA written as facing VGND and Y, where its terminals are VGND and YB')
    with pytest.raises(euler.EulerError, match='MNA faces VGND and Y, which are not its source and drain'):
        euler.check(euler.read_paths(str(path)), netlist.parse(case('retarget_s2d_1.spice')))


def test_neighbours_that_do_not_face_one_net_fail_the_read_back():
    found = euler.read_records(case('euler_inv_4.json'))
    for record in found:
        if record['name'] == 'D4':
            record['terminals'] = record['terminals'][::-1]
    print('inv_4 with D4 turned round, so it faces Y where D1 faces VGND')
    with pytest.raises(euler.EulerError, match='share a diffusion but do not face one net'):
        euler.paths(found, euler.match(found, netlist.parse(case('euler_inv_4.spice'))))


def test_mirrored_cell_reads_back_with_its_facing_nets_swapped(tmp_path):
    layout = db.Layout()
    layout.read(built('gds/icor_hs__s2d_1.gds'))
    layout.top_cell().transform(db.Trans(db.Trans.M90))
    mirrored = tmp_path / 'icor_hs__s2d_1.gds'
    layout.write(str(mirrored))
    rows = {}
    for label, gds in (('drawn', built('gds/icor_hs__s2d_1.gds')), ('mirrored', str(mirrored))):
        output = tmp_path / label / 'paths.json'
        output.parent.mkdir()
        print(f'reading back s2d_1 {label} with Magic')
        subprocess.run([sys.executable, '-m', 'icor.euler', 'recover', '--template', TEMPLATE, '--cell',
                        'icor_hs__s2d_1', '--netlist', built('spice/icor_hs__s2d_1.spice'), '--gds', gds,
                        str(output)], cwd=ROOT, check=True, capture_output=True)
        rows[label] = euler.read_paths(str(output))
    for channel in euler.CHANNELS:
        turned = [entry if entry == euler.BREAK else dict(entry, left=entry['right'], right=entry['left'])
                  for entry in rows['drawn'][channel][::-1]]
        print(f'{channel}: {gates(rows["drawn"][channel])} and mirrored {gates(rows["mirrored"][channel])}')
        assert rows['mirrored'][channel] == turned


# attempt order

def widths(*pairs):
    return [(label, types.SimpleNamespace(width=columns)) for label, columns in pairs]


@pytest.mark.parametrize('kept_columns, order', [
    (6, ['compacted 1', 'compacted 2', 'kept 1', 'kept 2']),
    (5, ['compacted 1', 'compacted 2', 'kept 1', 'kept 2']),
    (4, ['compacted 1', 'kept 1', 'compacted 2', 'kept 2']),
])
def test_attempts_go_by_width_then_compacted_then_kept(kept_columns, order):
    found = widths(('compacted', 4), ('kept', kept_columns))
    tried = [f'{label} {frame}' for label, _, frame in place.by_width(found, (1, 2))]
    print(f'compacted in 4 columns, kept in {kept_columns}: {tried}')
    assert tried == order


@pytest.mark.parametrize('listed, middle', [
    (1, ['lclayout-1 1', 'paired 2']),
    (-1, ['paired 2', 'lclayout-1 1']),
])
def test_replaced_candidates_follow_the_recovered_orders_on_equal_width(listed, middle):
    recovered = widths(('compacted', 6), ('kept', 7))
    others = widths(('lclayout-1', 6), ('paired', 5))[::listed]
    tried = [f'{label} {frame}' for label, _, frame in place.by_width(recovered + others, (1, 2))]
    print(f're-placed candidates listed as {[label for label, _ in others]}: {tried}')
    assert tried == ['paired 1', 'compacted 1', *middle, 'compacted 2', 'kept 1', 'lclayout-1 2', 'kept 2']


def test_replacement_equal_to_the_compacted_order_is_dropped():
    view = case('dvnand2_1_view.sp')
    name = 'icor_hs__dvnand2_1'
    alone = list(place.candidates(TEMPLATE, name, view))
    rows, compact, _ = place.recovered_rows(case('retarget_dvnand2_1_split.json'), case('euler_dvnand2_1.spice'))
    found = list(place.candidates(TEMPLATE, name, view, recovered=[('compacted', compact), ('kept', rows)]))
    keys = {label: place.order_key(cell) for label, cell in found}
    print(f'without a path: {[label for label, _ in alone]}; with one: {list(keys)}')
    assert [label for label, _ in found[:2]] == ['compacted', 'kept']
    assert any(place.order_key(cell) == keys['compacted'] for label, cell in alone)
    for label, key in keys.items():
        if label not in ('compacted', 'kept'):
            assert key not in (keys['compacted'], keys['kept'])


# recorded attempts of sized cells

@pytest.mark.parametrize('cell', ['dvnand2_1', 'dvnand2_2'])
def test_sized_cell_routes_its_recorded_attempt(cell):
    table = size.read_table(os.path.join(ROOT, 'sizing', f'{cell}.json'), cell)
    attempt = place.recorded_attempt(os.path.join(ROOT, 'sizing', f'{cell}.json'))
    with open(built(f'{cell}/place.json')) as handle:
        summary = json.load(handle)
    print(f'{cell}: {table["choice"]} recorded {attempt}, built {summary["routed"]} in columns plus '
          f'{summary["frame"]}')
    assert [result['candidate'] for result in summary['candidates']] == [attempt['candidate']]
    assert (summary['routed'], summary['frame']) == (attempt['candidate'], attempt['frame'])
    assert summary['devices'] == {'n': attempt['n'], 'p': attempt['p']}


def test_two_drives_are_two_layouts():
    tables = {cell: size.read_table(os.path.join(ROOT, 'sizing', f'{cell}.json'), cell)
              for cell in ('dvnand2_1', 'dvnand2_2')}
    fingers = {cell: size.parse_point(table['choice'])[1] for cell, table in tables.items()}
    print({cell: table['choice'] for cell, table in tables.items()})
    assert fingers == {'dvnand2_1': 1, 'dvnand2_2': 2}
    shapes = {}
    for cell in tables:
        layout = db.Layout()
        layout.read(built(f'gds/icor_hs__{cell}.gds'))
        shapes[cell] = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(65, 20)))
    assert not (shapes['dvnand2_1'] ^ shapes['dvnand2_2']).is_empty()


def attempt_table(tmp_path, attempt):
    table = {'cell': 'dvnand2_2', 'choice': 't2x042_l042', 'points': [{'point': 't2x042_l042', 'attempt': attempt}]}
    path = tmp_path / 'sizing.json'
    path.write_text(json.dumps(table))
    return str(path)


def run_attempt(tmp_path, table, *extra):
    command = [sys.executable, '-m', 'icor.place', '--template', TEMPLATE, '--cell', 'dvnand2_2', '--attempt', table,
               *extra, '--paths', source('dvnand2_2/paths.json'), '--source', source('spice/icor_hd__dvnand2_2.spice'),
               built('dvnand2_2/lclayout.sp'), str(tmp_path / 'out')]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONHASHSEED='0'))
    print((result.stdout + result.stderr).strip())
    return result


def test_recorded_attempt_that_no_longer_routes_fails_by_name(tmp_path):
    attempt = place.recorded_attempt(os.path.join(ROOT, 'sizing', 'dvnand2_2.json'))
    # one PathFinder iteration stands in for a router that lost the route
    result = run_attempt(tmp_path, attempt_table(tmp_path, attempt), '--iterations', '1')
    assert result.returncode != 0
    assert (f'the recorded attempt {attempt["candidate"]} in columns plus {attempt["frame"]} no longer routes'
            in result.stderr)
    assert not (tmp_path / 'out' / 'raw.gds').exists()


@pytest.mark.parametrize('attempt, words', [
    ({'candidate': 'lclayout-9', 'frame': 1, 'n': 'MNA1', 'p': 'MPY'}, 'the recorded attempt lclayout-9 in columns '
                                                                       'plus 1 is not among the candidates'),
    ({'candidate': 'kept', 'frame': 1, 'n': 'MNA1-MNA2', 'p': 'MPY'}, 'the recorded attempt kept in columns plus 1 '
                                                                     'is now the order'),
    ({'candidate': 'kept', 'frame': 1}, 'records no attempt'),
    (None, 'records no attempt'),
])
def test_unknown_or_garbled_recorded_attempt_fails(tmp_path, attempt, words):
    result = run_attempt(tmp_path, attempt_table(tmp_path, attempt))
    assert result.returncode != 0
    assert words in result.stderr
    assert not (tmp_path / 'out' / 'raw.gds').exists()


def test_missing_sizing_table_fails_the_recorded_attempt(tmp_path):
    result = run_attempt(tmp_path, str(tmp_path / 'absent.json'))
    assert result.returncode != 0
    assert 'cannot read the chosen point of the sizing table' in result.stderr
