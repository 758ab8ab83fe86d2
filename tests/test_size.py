# The sizing sweep: netlists of a point, the bench and the choice
import json
import os
import shutil

import numpy as np
import pytest

from conftest import ROOT, template_with
from icor import bench, cells, netlist, place, size

CASES = os.path.join(ROOT, 'tests', 'cases')
SWEEP = os.path.join(ROOT, 'build', 'sizing', 'dvnand2')
LIMITS = os.path.join(ROOT, 'signoff', 'icor_hs.limits.toml')


def row(point, delay, skew, sites=6, width=3360, status='works'):
    return {'point': point, 'worst_delay_ps': delay, 'worst_skew_ps': skew, 'sites': sites,
            'total_width_nm': width, 'status': status}


def swept(name):
    path = os.path.join(SWEEP, name, 'extracted', f'icor_hs__dvnand2__{name}.spice')
    if not os.path.isfile(path):
        pytest.fail(f'{path} is missing: run make size first')
    return path


@pytest.mark.parametrize('order', [1, -1])
def test_least_delay_wins_in_either_order(order):
    rows = [row('t1x072_l042', 130.0, 170.0), row('t1x042_l042', 190.0, 20.0)][::order]
    print(f'choosing from {[one["point"] for one in rows]}')
    assert size.choose(rows, 0.05)['point'] == 't1x072_l042'


@pytest.mark.parametrize('order', [1, -1])
def test_least_skew_wins_inside_the_band(order):
    rows = [row('t1x072_l042', 100.0, 170.0), row('t2x057_l057', 104.9, 60.0), row('t2x072_l057', 105.1, 10.0)][::order]
    print('100 ps with 170 ps of skew, 104.9 ps with 60 ps, 105.1 ps with 10 ps, in a 5% band')
    assert size.choose(rows, 0.05)['point'] == 't2x057_l057'


@pytest.mark.parametrize('order', [1, -1])
def test_sites_then_width_break_ties(order):
    wide = row('t2x042_l042', 100.0, 50.0, sites=10)
    narrow = row('t1x042_l042', 101.0, 50.0, sites=6, width=4000)
    thin = row('t1x042_l057', 102.0, 50.0, sites=6, width=3600)
    print('equal skews: 10 sites, then 6 sites of 4.0 um and 6 sites of 3.6 um of devices')
    assert size.choose([wide, narrow][::order], 0.05)['point'] == 't1x042_l042'
    assert size.choose([wide, narrow, thin][::order], 0.05)['point'] == 't1x042_l057'


def test_rejected_and_unroutable_points_are_never_chosen():
    rows = [row('t1x072_l102', None, None, status='unroutable'), row('t1x042_l102', 90.0, 1.0, status='rejected'),
            row('t1x042_l042', 190.0, 180.0)]
    print('an unroutable point, a rejected one with the best figures, and one that works')
    assert size.choose(rows, 0.05)['point'] == 't1x042_l042'
    with pytest.raises(size.SizeError, match='no candidate routes and switches'):
        size.choose(rows[:2], 0.05)


def test_a_point_that_fails_at_one_corner_is_rejected_with_the_reason():
    records = [{'point': 't1x042_l042', 'tree_nm': 420, 'fingers': 1, 'load_nm': 420, 'channel_nm': 2020,
                'total_width_nm': 2520, 'sites': 6, 'status': 'routed', 'reason': ''},
               {'point': 't1x072_l102', 'tree_nm': 720, 'fingers': 1, 'load_nm': 1020, 'channel_nm': 1120,
                'total_width_nm': 4920, 'status': 'unroutable', 'reason': 'no route within 100 PathFinder iterations'}]
    results = {'tt_025C_1v80': {'results': {'t1x042_l042': {'works': True, 'delay_ps': 190.0, 'skew_ps': 180.0}}},
               'ss_100C_1v60': {'results': {'t1x042_l042': {'works': False, 'reason': 'Y has not settled at 1'}}}}
    rows = size.table_rows(records, results)
    print(json.dumps(rows, indent=1))
    assert rows[0]['status'] == 'rejected' and 'fails to switch at ss_100C_1v60' in rows[0]['reason']
    assert rows[1]['status'] == 'unroutable' and 'PathFinder' in rows[1]['reason']


def test_a_bench_without_a_point_fails():
    records = [{'point': 't1x042_l042', 'tree_nm': 420, 'fingers': 1, 'load_nm': 420, 'channel_nm': 2020,
                'total_width_nm': 2520, 'sites': 6, 'status': 'routed', 'reason': ''}]
    print('a corner whose results lack the routed point')
    with pytest.raises(size.SizeError, match='has no result for t1x042_l042'):
        size.table_rows(records, {'tt_025C_1v80': {'results': {}}})


@pytest.mark.parametrize('name', ['tx042_l042', 't1x42_l042', '', None])
def test_garbled_point_names_fail(name):
    print(f'reading the point {name!r}')
    with pytest.raises(size.SizeError, match='is not a point name'):
        size.parse_point(name)


def test_point_off_the_grid_is_not_laid_out(tmp_path):
    print('laying out three fingers of 0.42 um, which the grid does not hold')
    with pytest.raises(size.SizeError, match='t3x042_l042 is not on the width grid'):
        size.lay_out(os.path.join(ROOT, 'templates', 'hs333.py'), LIMITS, 'dvnand2_1', 't3x042_l042',
                     os.path.join(ROOT, 'cells', 'dvnand2_1.sch'), [], [], str(tmp_path / 'point'))
    assert not (tmp_path / 'point').exists()


@pytest.mark.parametrize('case, words', [
    ('absent.json', 'no sizing table'),
    ('garbled.spice', 'cannot read the sizing table'),
    ('sizing_no_stage.json', 'does not name the tree and load devices'),
    ('sizing_other_cell.json', 'is not the sizing table of dvnand2_1'),
])
def test_missing_or_garbled_sizing_table_fails(case, words):
    print(f'reading {case} as the sizing table of dvnand2_1')
    with pytest.raises(size.SizeError, match=words):
        size.read_table(os.path.join(CASES, case), 'dvnand2_1')


def test_netlist_of_a_sizing_table_without_its_stage_fails(tmp_path, capsys):
    print('icor.size schematic with a sizing table that names no stage')
    status = size.main(['schematic', '--template', os.path.join(ROOT, 'templates', 'hs333.py'), '--cell',
                        'dvnand2_1', '--sizing', os.path.join(CASES, 'sizing_no_stage.json'),
                        os.path.join(ROOT, 'cells', 'dvnand2_1.sch'), str(tmp_path / 'out.spice')])
    said = capsys.readouterr().err
    print(said)
    assert status == 1 and 'does not name the tree and load devices of its stage' in said
    assert not (tmp_path / 'out.spice').exists()


def test_two_finger_point_splits_every_tree_device():
    circuit = netlist.parse(os.path.join(CASES, 'euler_dvnand2_1.spice'))
    wide = netlist.sized(circuit, 570, 2, 870)
    print('\n'.join(f'{device.name} {device.width}' for device in wide.devices))
    assert sorted(device.name for device in wide.devices if device.channel == 'n') == \
        ['MNA1', 'MNA2', 'MNAB1', 'MNAB2', 'MNB1', 'MNB2', 'MNBB1', 'MNBB2']
    assert {device.width for device in wide.devices if device.channel == 'n'} == {0.57}
    assert {device.width for device in wide.devices if device.channel == 'p'} == {0.87}
    assert wide.stage == {'tree': ['MNA', 'MNB', 'MNAB', 'MNBB'], 'loads': ['MPY', 'MPYB']}


def test_named_stage_sizes_loads_that_are_no_longer_cross_coupled():
    circuit = netlist.parse(os.path.join(CASES, 'euler_dvnand2_1.spice'))
    for device in circuit.devices:
        if device.channel == 'p':
            device.gate = device.drain
    print('loads tied to their own drains: no cross-coupled pair is left to find')
    with pytest.raises(netlist.NetlistError, match='no DCVSL stage'):
        netlist.sized(circuit, 720, 1, 420)
    named = netlist.sized(circuit, 720, 1, 420, {'tree': ['MNA', 'MNB', 'MNAB', 'MNBB'], 'loads': ['MPY', 'MPYB']})
    assert {device.width for device in named.devices} == {0.72, 0.42}
    with pytest.raises(netlist.NetlistError, match='no device MPX'):
        netlist.sized(circuit, 720, 1, 420, {'tree': ['MNA'], 'loads': ['MPX']})


def test_recovered_row_doubles_around_its_output():
    circuit = netlist.parse(os.path.join(CASES, 'euler_dvnand2_1.spice'))
    rows, _, _ = place.recovered_rows(os.path.join(CASES, 'size_dvnand2_1_paths.json'), os.path.join(CASES, 'euler_dvnand2_1.spice'))
    names = {f'{device.name}{finger}' for device in circuit.devices if device.channel == 'n' for finger in (1, 2)}
    names |= {device.name for device in circuit.devices if device.channel == 'p'}
    twice = place.doubled(rows, names)
    nets = [twice['n'][0][1]] + [entry[2] for entry in twice['n'] if entry is not None]
    print('n row:', '-'.join(nets))
    assert nets[0] == nets[-1] == 'VGND'
    assert nets.count('Y') == 1 and nets[len(nets) // 2] == 'Y'
    assert twice['p'] == rows['p']
    with pytest.raises(place.PlaceError, match='two fingers'):
        place.doubled(rows, names - {'MNB2'})


def test_sizing_candidates_route_from_the_path_with_their_fingers():
    one = json.load(open(os.path.join(SWEEP, 't1x042_l042', 'candidate.json')))
    two = json.load(open(os.path.join(SWEEP, 't2x042_l042', 'candidate.json')))
    print(one.get('rows'), two.get('rows'))
    paths = {}
    for cell in ('dvnand2_1', 'dvnand2_2'):
        with open(os.path.join(ROOT, 'build', 'icor_hd', cell, 'paths.json')) as handle:
            paths[cell] = '-'.join(json.load(handle)['rows']['n']['path'])
    print(f'recovered n paths: {paths}')
    assert one['rows']['n'] == paths['dvnand2_1']
    assert two['rows']['n'] == paths['dvnand2_2']


def test_channel_rule_makes_a_point_unroutable_without_routing(tmp_path):
    template = template_with(tmp_path, {1: 1900, 2: 1900})
    print('t1x042_l057 leaves 1.87 um between the rows, under a rule of 1.9 um')
    record = size.lay_out(template, LIMITS, 'dvnand2_1', 't1x042_l057', os.path.join(ROOT, 'cells', 'dvnand2_1.sch'),
                          [], [], str(tmp_path / 'point'))
    print(record['reason'])
    assert record['status'] == 'unroutable'
    assert 'channel rule: 1870 nm' in record['reason']
    assert 'min_channel of 1900 nm for one-finger points' in record['reason']
    assert not (tmp_path / 'point' / 'raw.gds').exists()


@pytest.mark.parametrize('limits, forbidden, allowed', [
    ({1: 1300, 2: 1120}, 't1x057_l102', 't2x072_l102'),
    ({1: 1120, 2: 1300}, 't2x057_l102', 't1x072_l102'),
])
def test_channel_rule_takes_the_limit_of_the_point_fingers(tmp_path, limits, forbidden, allowed):
    template = template_with(tmp_path, limits)
    schematic = os.path.join(ROOT, 'cells', 'dvnand2_1.sch')
    print(f'min_channel {limits}: {forbidden} at 1270 nm, {allowed} at 1120 nm')
    record = size.lay_out(template, LIMITS, 'dvnand2_1', forbidden, schematic, [], [], str(tmp_path / forbidden))
    print(record['reason'])
    words = 'one-finger' if forbidden.startswith('t1') else 'two-finger'
    assert record['status'] == 'unroutable'
    assert record['reason'].startswith('channel rule: 1270 nm')
    assert f'min_channel of 1300 nm for {words} points' in record['reason']

    # pass the rule, then stop for want of a recovered path
    with pytest.raises(size.SizeError, match='a sizing point is placed from a recovered path, and none is given'):
        size.lay_out(template, LIMITS, 'dvnand2_1', allowed, schematic, [], [], str(tmp_path / allowed))


def test_missing_or_garbled_wave_table_fails(tmp_path):
    print('reading a wave table that is absent, then one with a word among the numbers')
    with pytest.raises(bench.BenchError, match='ngspice wrote no'):
        bench.read_table(str(tmp_path / 'absent.txt'), ['v(y)'])
    with pytest.raises(bench.BenchError, match='is not all numbers'):
        bench.read_table(os.path.join(CASES, 'waves_garbled.txt'), ['v(c0_y)'])
    with pytest.raises(bench.BenchError, match='has no column v\\(c1_y\\)'):
        bench.read_table(os.path.join(CASES, 'waves_short.txt'), ['v(c1_y)'])


def test_failing_deck_fails(tmp_path):
    print('a deck that names a subcircuit it does not define')
    with pytest.raises(bench.BenchError, match='unknown subckt|unable to find definition|error'):
        bench.run('* a broken deck\nx1 a b nothere\n.control\ntran 1p 1n\nquit\n.endc\n.end\n', str(tmp_path), 'broken')


def test_output_that_never_switches_rejects_the_candidate():
    inputs, functions = cells.logic('dvnand2_1')
    events = cells.events(inputs, 3e-9, 1e-9)
    time = np.linspace(0, 25e-9, 2501)
    columns = {'time': time, 'v(c0_y)': np.full_like(time, 1.8), 'v(c0_yb)': np.zeros_like(time)}
    found = size.measure(columns, 'c0', functions, events, 1.8, 3e-9)
    print(found)
    assert not found['works'] and 'has not settled at 0' in found['reason']


def test_two_candidates_give_two_delays(target, tmp_path):
    corner = bench.corner(LIMITS, 'tt_025C_1v80')
    inputs, functions = cells.logic('dvnand2_1')
    netlists = {'c0': swept('t1x042_l042'), 'c1': swept('t1x072_l042')}
    table = str(tmp_path / 'waves.txt')
    text, events = size.deck('dvnand2_1', corner, netlists, inputs, functions, 4, 0.6, 50, table)
    print('simulating t1x042_l042 and t1x072_l042 side by side at tt')
    bench.run(text, str(tmp_path), 'two')
    columns = bench.read_table(table, [f'v({label}_{name.lower()})' for label in netlists for name in functions])
    found = {label: size.measure(columns, label, functions, events, corner.vdd, size.STEP_NS * 1e-9)
             for label in netlists}
    print(found)
    assert found['c0']['works'] and found['c1']['works']
    assert found['c0']['delay_ps'] > 1.2 * found['c1']['delay_ps']


def test_one_subcircuit_twice_fails_on_its_redefinition(tmp_path):
    corner = bench.corner(LIMITS, 'tt_025C_1v80')
    inputs, functions = cells.logic('dvnand2_1')
    copy = tmp_path / 'copy.spice'
    shutil.copyfile(swept('t1x042_l042'), copy)
    text, _ = size.deck('dvnand2_1', corner, {'c0': swept('t1x042_l042'), 'c1': str(copy)}, inputs, functions, 4,
                        0.6, 50, str(tmp_path / 'waves.txt'))
    print('one candidate included twice under one subcircuit name')
    with pytest.raises(bench.BenchError, match='redefinition'):
        bench.run(text, str(tmp_path), 'twice')


def shapes(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        region = db.Region(top.begin_shapes_rec(index))
        if not region.is_empty():
            info = layout.get_info(index)
            found[(info.layer, info.datatype)] = region
    return found


@pytest.mark.parametrize('cell', ['dvnand2_1', 'dvnand2_2'])
def test_sized_cell_is_its_chosen_candidate(cell):
    table = size.read_table(os.path.join(ROOT, 'sizing', f'{cell}.json'), cell)
    candidate = os.path.join(SWEEP, table['choice'], f'icor_hs__dvnand2__{table["choice"]}.gds')
    library = os.path.join(ROOT, 'build', 'icor_hs', 'gds', f'icor_hs__{cell}.gds')
    for path in (candidate, library):
        if not os.path.isfile(path):
            pytest.fail(f'{path} is missing: run make and make size first')
    print(f'{cell} against the candidate {table["choice"]}, layer by layer')
    built, swept_shapes = shapes(library), shapes(candidate)
    assert sorted(built) == sorted(swept_shapes)
    assert all((built[layer] ^ swept_shapes[layer]).is_empty() for layer in built)


def test_order_of_a_placement_keeps_its_breaks(tmp_path):
    print('rows of a placement with an empty column between MNB and MNBB')
    rows = size.order(os.path.join(CASES, 'size_placement_gap.json'), str(tmp_path / 'order.json'))
    assert rows['n']['path'] == ['A', 'B', '0', 'BB', 'AB']
    assert rows['n']['devices'] == ['MNA', 'MNB', '0', 'MNBB', 'MNAB']
    assert rows['p']['path'] == ['YB', 'Y']


@pytest.mark.parametrize('case, words', [('absent.json', 'no placement at'), ('garbled.spice', 'cannot read the placement'),
                                         ('sizing_no_stage.json', 'is not a placement file')])
def test_order_of_a_missing_or_garbled_placement_fails(tmp_path, case, words):
    print(f'rows of {case}')
    with pytest.raises(size.SizeError, match=words):
        size.order(os.path.join(CASES, case), str(tmp_path / 'order.json'))
    assert not (tmp_path / 'order.json').exists()


CASE_SWEEP = os.path.join(CASES, 'sweep_dvnand2')
CASE_POINTS = ['t1x042_l042', 't1x072_l072', 't1x072_l102', 't2x042_l042', 't2x072_l087', 't2x072_l102']
TEMPLATE = os.path.join(ROOT, 'templates', 'hs333.py')


def case_bench(cell):
    return [os.path.join(CASES, f'bench_{cell}_{corner}.json') for corner in ('tt', 'ss')]


def test_grid_splits_into_one_range_a_drive(target):
    ranges = {cell: size.drive_range(size.grid(target), cell) for cell in ('dvnand2_1', 'dvnand2_2')}
    print({cell: len(points) for cell, points in ranges.items()})
    assert len(ranges['dvnand2_1']) == len(ranges['dvnand2_2']) == 15
    assert all(point.startswith('t1x') for point in ranges['dvnand2_1'])
    assert all(point.startswith('t2x') for point in ranges['dvnand2_2'])
    with pytest.raises(size.SizeError, match='takes the 4-finger points, and the grid has none'):
        size.drive_range(size.grid(target), 'dvnand2_4')


def test_each_drive_table_holds_its_own_range(tmp_path):
    print('choosing dvnand2_1 from a sweep of one- and two-finger points')
    first = size.write_table(TEMPLATE, 'dvnand2_1', 'dvnand2_1', CASE_SWEEP, CASE_POINTS, case_bench('dvnand2_1'),
                             str(tmp_path / 'dvnand2_1.json'))
    print(json.dumps(first['bench']), first['choice'])
    assert [row['point'] for row in first['points']] == ['t1x042_l042', 't1x072_l072', 't1x072_l102']
    assert first['fingers'] == 1 and first['choice'] == 't1x072_l072'
    assert first['bench']['loaded_by'] == 'own input'
    assert (first['bench']['fanout'], first['bench']['wire_ff'], first['bench']['slew_ps']) == (4, 0.6, 50)

    # load dvnand2_2 with the table just written
    print('choosing dvnand2_2, loaded by that choice')
    second = size.write_table(TEMPLATE, 'dvnand2_2', 'dvnand2_1', CASE_SWEEP, CASE_POINTS, case_bench('dvnand2_2'),
                              str(tmp_path / 'dvnand2_2.json'), str(tmp_path / 'dvnand2_1.json'))
    print(json.dumps(second['bench']), second['choice'])
    assert [row['point'] for row in second['points']] == ['t2x042_l042', 't2x072_l087', 't2x072_l102']
    assert second['fingers'] == 2 and second['choice'] == 't2x072_l087'
    assert second['bench']['loaded_by'] == {'cell': 'dvnand2_1', 'point': 't1x072_l072'}
    assert (second['bench']['fanout'], second['bench']['wire_ff']) == (8, 1.2)
    rows = {row['point']: row for row in second['points']}
    assert rows['t2x042_l042']['attempt']['frame'] == 2
    assert 'attempt' not in rows['t2x072_l087']


def test_bench_under_another_load_is_not_taken(tmp_path):
    print('a dvnand2_2 bench at tt that ran loaded by t1x042_l042, against a table that chooses t1x072_l072')
    with pytest.raises(size.SizeError, match='ran with .* and the table of dvnand2_2 takes'):
        size.write_table(TEMPLATE, 'dvnand2_2', 'dvnand2_1', CASE_SWEEP, CASE_POINTS,
                         [os.path.join(CASES, 'bench_dvnand2_2_stale.json')], str(tmp_path / 'out.json'),
                         os.path.join(CASES, 'loading_table.json'))
    assert not (tmp_path / 'out.json').exists()


@pytest.mark.parametrize('command', ['bench', 'choose'])
def test_drive_2_without_its_load_fails(tmp_path, capsys, command):
    arguments = {'bench': ['--limits', LIMITS, '--corner', 'tt_025C_1v80', '--cell', 'dvnand2_2', CASE_SWEEP,
                           str(tmp_path / 'out.json')],
                 'choose': ['--cell', 'dvnand2_2', '--circuit', 'dvnand2_1', CASE_SWEEP, *case_bench('dvnand2_2'),
                            '-o', str(tmp_path / 'out.json')]}[command]
    print(f'icor.size {command} of dvnand2_2 without --loaded-by')
    status = size.main([command, '--template', TEMPLATE, *arguments])
    said = capsys.readouterr().err
    print(said)
    assert status == 1 and 'drives copies of the chosen dvnand2_1, and no --loaded-by table names it' in said
    assert not (tmp_path / 'out.json').exists()


@pytest.mark.parametrize('cell, case, words', [
    ('dvnand2_2', 'loading_two_finger_choice.json', 'chooses t2x072_l087, which is not a one-finger point'),
    ('dvnand2_2', 'loading_other_topology.json', 'sizes dvxor2_1, and dvnand2_2 is loaded by dvnand2_1'),
    ('dvnand2_2', 'loading_unrouted_choice.json', 'has no extracted netlist in'),
    ('dvnand2_1', 'loading_table.json', 'drives copies of its own input pair, so it takes no --loaded-by'),
])
def test_wrong_load_table_fails(target, cell, case, words):
    print(f'loading {cell} by {case}')
    with pytest.raises(size.SizeError, match=words):
        size.bench_load(target, cell, CASE_SWEEP, os.path.join(CASES, case))


def instances(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(f'x{prefix}')]


def test_drive_2_deck_loads_each_output_with_the_drive_1_choice(tmp_path):
    prepared = size.prepare_bench(TEMPLATE, LIMITS, 'tt_025C_1v80', 'dvnand2_2', CASE_SWEEP, CASE_POINTS,
                                  str(tmp_path), os.path.join(CASES, 'loading_table.json'))
    text, labels = prepared['deck'], prepared['labels']
    print(text)
    assert sorted(labels.values()) == ['t2x042_l042', 't2x072_l087']

    # include every netlist once, the load's as well
    included = [line.split()[1] for line in text.splitlines() if line.startswith('.include ')]
    assert len(included) == len(set(included)) == 3
    assert sum(path.endswith('icor_hs__dvnand2__t1x072_l072.spice') for path in included) == 1

    # check eight copies and 1.2 fF on each output
    for label in labels:
        copies = instances(text, f'{label}_load')
        assert len(copies) == 8
        assert {words[-1] for words in copies} == {'icor_hs__dvnand2__t1x072_l072'}
        for output in ('y', 'yb'):
            assert sum(f'{label}_{output}' in words[1:-1] for words in copies) == 8
            assert f'cwire_{label}_{output} {label}_{output} 0 1.2f' in text.splitlines()
    assert prepared['loaded_by'] == {'cell': 'dvnand2_1', 'point': 't1x072_l072'}


def test_drive_1_deck_loads_each_output_with_the_candidate_itself(tmp_path):
    prepared = size.prepare_bench(TEMPLATE, LIMITS, 'tt_025C_1v80', 'dvnand2_1', CASE_SWEEP, CASE_POINTS,
                                  str(tmp_path))
    text, labels = prepared['deck'], prepared['labels']
    print(text)
    assert sorted(labels.values()) == ['t1x042_l042', 't1x072_l072']
    for label, point in labels.items():
        copies = instances(text, f'{label}_load')
        assert len(copies) == 4
        assert {words[-1] for words in copies} == {f'icor_hs__dvnand2__{point}'}
        assert f'cwire_{label}_y {label}_y 0 0.6f' in text.splitlines()


def test_load_among_the_candidates_is_included_once(tmp_path):
    corner = bench.corner(LIMITS, 'tt_025C_1v80')
    inputs, functions = cells.logic('dvnand2_2')
    netlist = os.path.join(CASE_SWEEP, 't1x072_l072', 'extracted', 'icor_hs__dvnand2__t1x072_l072.spice')
    print('a candidate that is also the load of every output')
    text, _ = size.deck('dvnand2_2', corner, {'c0': netlist}, inputs, functions, 8, 1.2, 50,
                        str(tmp_path / 'waves.txt'), netlist)
    assert [line for line in text.splitlines() if line.startswith('.include ')] == [f'.include {netlist}']
    assert len(instances(text, 'c0_load')) == 8
