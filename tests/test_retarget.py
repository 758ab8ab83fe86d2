# Recovered paths through icor.place, and the retarget report and count
import csv
import json
import os
import shutil
import subprocess
import sys
import types

import pytest

from conftest import ROOT, TRANSISTOR_CELLS, built
from icor import euler, netlist, place, retarget


def case(name):
    return os.path.join(ROOT, 'tests', 'cases', name)


def recovered(paths):
    return euler.orient(euler.read_paths(case(paths)), netlist.parse(case('retarget_s2d_1.spice')))


def names(row):
    return ['0' if entry is None else entry[0].name for entry in row]


def test_split_row_keeps_its_break_and_faces_each_pair():
    rows = recovered('retarget_s2d_1_split.json')
    print(f'n row {names(rows["n"])}, p row {names(rows["p"])}')
    assert names(rows['n']) == ['MN1', 'MNA', '0', 'MNAN']
    for row in rows.values():
        for left, right in zip(row, row[1:]):
            if left is not None and right is not None:
                assert left[2] == right[1]


@pytest.mark.parametrize('paths, pair', [
    ('retarget_s2d_1_joined.json', 'as between MN1 and MNA'),
    ('retarget_s2d_1_joined_reversed.json', 'as between MNAN and MNA'),
])
def test_run_that_cannot_face_its_shared_net_needs_a_break(paths, pair):
    print(f'{paths}: neighbours share VGND, but the three cannot all face one net')
    with pytest.raises(euler.EulerError, match=f'a diffusion break is missing, {pair}'):
        recovered(paths)


def test_place_stops_on_a_path_without_its_break_before_lclayout(tmp_path):
    out = tmp_path / 's2d_1'
    print('placing s2d_1 on the target from a recovered row without its break')
    result = subprocess.run([sys.executable, '-m', 'icor.place', '--template', 'templates/hs333.py', '--cell', 's2d_1',
                             '--paths', case('retarget_s2d_1_joined.json'), '--source', case('retarget_s2d_1.spice'),
                             built('s2d_1/lclayout.sp'), str(out)], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert 'MN1, MNA and MNAN cannot all face their neighbours on one net' in result.stderr
    assert not (out / 'raw.gds').exists()
    assert not list(out.glob('placement*.json'))


def test_nokit_template_is_refused_by_the_retarget_command(tmp_path):
    out = tmp_path / 's2d_1'
    print('retargeting s2d_1 as make does, with a template that names the kit nokit')
    result = subprocess.run([sys.executable, '-m', 'icor.place', '--template', 'tests/cases/nokit_tech.py',
                             '--cell', 's2d_1', '--paths', case('retarget_s2d_1_split.json'),
                             '--source', case('retarget_s2d_1.spice'), built('s2d_1/lclayout.sp'), str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert 'kit nokit is not a folder under PDK_ROOT' in result.stderr
    assert not out.exists()


@pytest.mark.parametrize('template, row', [
    ('hs333.py', ['MN1', 'MNA', '0', 'MNAN']),
    ('hd272.py', ['MN1', 'MNA', '0', '0', 'MNAN']),
])
def test_kept_placement_gives_each_break_the_columns_of_its_template(template, row):
    print(f'kept placement of s2d_1 from its split row on {template}')
    _, loader = place.load_netlist(os.path.join(ROOT, 'templates', 'hs333.py'), 'icor_hs__s2d_1',
                                   built('s2d_1/lclayout.sp'))
    tech = place.templates.load(os.path.join(ROOT, 'templates', template))
    cell = place.kept_placement(tech, loader._transistors_abstract, recovered('retarget_s2d_1_split.json'))
    placed = ['0' if device is None else device.name for device in cell.lower]
    print(f'n row {placed}')
    assert placed == row


@pytest.mark.parametrize('reach, columns', [(346, 2), (345, 1)])
def test_break_columns_at_the_difftap_limit(target, reach, columns):
    tech = types.SimpleNamespace(unit_cell_width=target.unit_cell_width, min_spacing=target.min_spacing,
                                 break_reach=reach, via_size=target.via_size,
                                 diff_contact_enclosure=target.diff_contact_enclosure)
    gap = 2 * tech.unit_cell_width - 2 * reach
    print(f'break reach {reach} nm leaves {gap} nm across one empty column')
    assert place.break_columns(tech) == columns


def test_source_template_breaks_take_two_columns():
    from icor import template
    tech = template.load(os.path.join(ROOT, 'templates', 'hd272.py'))
    print('one empty column at 0.46 um pitch leaves 0.24 um of diffusion spacing')
    assert place.break_columns(tech) == 2


def write_report(path, rows):
    with open(path, 'w', newline='') as handle:
        handle.write(retarget.HEADER)
        writer = csv.DictWriter(handle, fieldnames=retarget.FIELDS, lineterminator='\n')
        writer.writeheader()
        writer.writerows(rows)


def report_row(cell, outcome, reason=''):
    return {'cell': cell, 'n_path': 'A', 'p_path': 'A', 'outcome': outcome, 'candidate': 'kept', 'closed': 0,
            'columns': 1, 'frame': 1, 'sites': 2, 'source_columns': 1, 'source_sites': 3, 'reason': reason}


def write_signoff(path, drc, lvs):
    checks = {
        'drc': {'items': [{'name': name, 'status': status} for name, status in drc.items()]},
        'lvs': {'items': [{'name': name, 'status': status} for name, status in lvs.items()]},
    }
    with open(path, 'w') as handle:
        json.dump({'checks': checks}, handle)


@pytest.fixture
def counted(tmp_path):
    rows = [report_row('inv_1', 'kept'), report_row('inv_4', 're-placed', 'kept order: no route'),
            report_row('buf_2', 'drawn', 'no candidate routed'), report_row('conb_1', 'kept'),
            report_row('tap_1', 'drawn', 'no transistors')]
    write_report(tmp_path / 'retarget.csv', rows)
    drc = {'icor_hs__inv_1': 'pass', 'icor_hs__inv_4': 'pass', 'icor_hs__buf_2': 'pass', 'icor_hs__conb_1': 'pass',
           'icor_hs__tap_1': 'pass'}
    lvs = {'icor_hs__inv_1': 'pass', 'icor_hs__inv_1/port_order': 'pass', 'icor_hs__inv_4': 'pass',
           'icor_hs__buf_2': 'pass', 'icor_hs__conb_1': 'pass', 'icor_hs__conb_1/port_order': 'fail',
           'icor_hs__tap_1': 'pass'}
    write_signoff(tmp_path / 'report.json', drc, lvs)
    return tmp_path


def test_count_takes_kept_and_replaced_cells_with_a_clean_signoff(counted):
    result = subprocess.run([sys.executable, '-m', 'icor.retarget', 'count', str(counted / 'retarget.csv'),
                             str(counted / 'report.json')], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    assert '2 of 4 transistor cells kept or re-placed and clean in drc and lvs' in result.stdout
    assert 'miss buf_2: drawn: no candidate routed' in result.stdout
    assert 'miss conb_1: kept, but not clean: icor_hs__conb_1/port_order' in result.stdout


def test_count_fails_on_a_cell_that_drc_did_not_judge(counted):
    write_signoff(counted / 'report.json', {'icor_hs__inv_1': 'pass'}, {'icor_hs__inv_1': 'pass'})
    print('count with a sign-off report that lacks inv_4')
    with pytest.raises(retarget.RetargetError, match='the drc check has no item for icor_hs__inv_4'):
        rows = retarget.read_report(str(counted / 'retarget.csv'))
        retarget.count(rows, retarget.verdicts(str(counted / 'report.json'), 'drc'),
                       retarget.verdicts(str(counted / 'report.json'), 'lvs'), 'icor_hs')


def test_count_fails_without_an_lvs_check(counted):
    with open(counted / 'report.json', 'w') as handle:
        json.dump({'checks': {'drc': {'items': []}}}, handle)
    print('count with a sign-off report that has no lvs check')
    with pytest.raises(retarget.RetargetError, match='holds no lvs check with items'):
        retarget.verdicts(str(counted / 'report.json'), 'lvs')


def test_count_fails_on_a_missing_signoff_report(counted):
    os.remove(counted / 'report.json')
    result = subprocess.run([sys.executable, '-m', 'icor.retarget', 'count', str(counted / 'retarget.csv'),
                             str(counted / 'report.json')], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert 'no sign-off report at' in result.stderr


def test_count_fails_on_a_garbled_report(counted):
    with open(counted / 'retarget.csv', 'a') as handle:
        handle.write('dvnand2_1,A-B\n')
    print('count with a report line of two fields')
    with pytest.raises(retarget.RetargetError, match='a line does not have 12 fields'):
        retarget.read_report(str(counted / 'retarget.csv'))


INVERTER = '''* {name}
.subckt {name} A VGND VNB VPB VPWR Y
XMPY Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNY Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ends
'''


def write_cell(folder, cell, width, spice, summary=None):
    """A LEF, a schematic netlist and, if given, a place.json of one cell in a library build folder."""
    name = f'{folder.name}__{cell}'
    for sub in ('lef', 'spice', cell):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    (folder / 'lef' / f'{name}.lef').write_text(f'MACRO {name}\n  SIZE {width:.3f} BY 2.720 ;\nEND {name}\n')
    (folder / 'spice' / f'{name}.spice').write_text(spice.format(name=name))
    if summary is not None:
        (folder / cell / 'place.json').write_text(json.dumps(summary))


@pytest.fixture
def libraries(tmp_path):
    """inv_1 kept in 2 target sites from a source of 1 column plus 2, and tap_1 with no source cell."""
    source, target = tmp_path / 'icor_hd', tmp_path / 'icor_hs'
    write_cell(source, 'inv_1', 1.38, INVERTER, {'columns': 1, 'frame': 2, 'outcome': 'routed', 'routed': 'lclayout-1'})
    kept = {'columns': 1, 'frame': 1, 'outcome': 'kept', 'routed': 'kept', 'closed': 0,
            'recovered': {'n': ['A'], 'p': ['A']}, 'candidates': [{'candidate': 'kept', 'frame': 1, 'reason': ''}]}
    write_cell(target, 'inv_1', 0.96, INVERTER, kept)
    write_cell(target, 'tap_1', 0.48, '* {name}\n.subckt {name} VGND VPWR\n.ends\n')
    return source, target


def retarget_report(libraries, *options):
    source, target = libraries
    out = source.parent / 'retarget.csv'
    argv = ['report', '--source', str(source), '--target', str(target), *options, str(out), 'inv_1', 'tap_1']
    print(f'icor.retarget {" ".join(argv)}')
    assert retarget.main(argv) == 0
    return {row['cell']: row for row in retarget.read_report(str(out))}


def test_report_gives_the_source_width_in_source_sites(libraries, capsys):
    rows = retarget_report(libraries, '--source-site-width', '460')
    print(capsys.readouterr().out)
    assert (rows['inv_1']['source_columns'], rows['inv_1']['source_sites']) == ('1', '3')
    assert (rows['tap_1']['source_columns'], rows['tap_1']['source_sites']) == ('', '')


def test_source_cell_wider_than_its_columns_plus_frame_fails(libraries):
    source, target = libraries
    write_cell(source, 'inv_1', 1.84, INVERTER, {'columns': 1, 'frame': 2, 'outcome': 'routed', 'routed': 'lclayout-1'})
    print('a source inv_1 of 4 sites, routed in 1 gate column plus 2')
    with pytest.raises(retarget.RetargetError,
                       match='source cell .*: 4 sites, where its 1 gate columns and a frame of 2 give 3'):
        retarget.report(str(source), str(target), str(source.parent / 'retarget.csv'), ['inv_1'], 480, 460)


def test_recovered_summary_without_closed_breaks_fails(libraries):
    source, target = libraries
    summary = json.loads((target / 'inv_1' / 'place.json').read_text())
    del summary['closed']
    (target / 'inv_1' / 'place.json').write_text(json.dumps(summary))
    print('a kept inv_1 whose place.json has a recovered path and no closed count')
    with pytest.raises(retarget.RetargetError, match='gives no count of the recovered breaks'):
        retarget.report(str(source), str(target), str(source.parent / 'retarget.csv'), ['inv_1'], 480, 460)


@pytest.mark.parametrize('changes, closed', [
    ({'closed': 2}, '2'),
    ({'closed': None, 'recovered': None, 'outcome': 'routed', 'routed': 'lclayout-1'}, '0'),
])
def test_report_gives_the_closed_breaks(libraries, changes, closed):
    _, target = libraries
    summary = json.loads((target / 'inv_1' / 'place.json').read_text())
    summary.update(changes)
    summary = {key: value for key, value in summary.items() if value is not None}
    (target / 'inv_1' / 'place.json').write_text(json.dumps(summary))
    rows = retarget_report(libraries)
    print(f'inv_1: {rows["inv_1"]["outcome"]}, {rows["inv_1"]["closed"]} breaks closed')
    assert rows['inv_1']['closed'] == closed


def test_built_report_names_every_cell_and_keeps_dvnand2_1():
    rows = retarget.read_report(os.path.join(ROOT, 'build', 'reports', 'retarget.csv'))
    outcomes = {row['cell']: row['outcome'] for row in rows}
    print(outcomes)
    assert outcomes['dvnand2_1'] == 'kept'
    assert outcomes['tap_1'] == 'drawn'
    assert len(rows) == 13


def test_kept_placement_faces_neighbours_on_a_lower_case_net():
    print('kept placement of dvnand2_2, whose internal net m lclayout reads as M')
    _, loader = place.load_netlist(os.path.join(ROOT, 'templates', 'hs333.py'), 'icor_hs__dvnand2_2',
                                   built('dvnand2_2/lclayout.sp'))
    rows = euler.orient(euler.read_paths(case('retarget_dvnand2_2.json')),
                        netlist.parse(case('retarget_dvnand2_2.spice')))
    tech = place.templates.load(os.path.join(ROOT, 'templates', 'hs333.py'))
    cell = place.kept_placement(tech, loader._transistors_abstract, rows)
    row = [(device.source_net, device.drain_net) for device in cell.lower if device is not None]
    print(row)
    for (_, right), (left, _) in zip(row, row[1:]):
        assert right == left


def test_source_netlist_holds_every_finger_to_the_template(tmp_path):
    print('netlisting buf_2 and dvnand2_2 for the source template')
    for cell in ('buf_2', 'dvnand2_2'):
        path = tmp_path / f'{cell}.spice'
        netlist.schematic(os.path.join(ROOT, 'templates', 'hd272.py'), cell,
                          os.path.join(ROOT, 'cells', f'{cell}.sch'), str(path))
        circuit = netlist.parse(str(path))
        print(f'{cell}: {sorted({device.width for device in circuit.devices})}')
        assert {device.width for device in circuit.devices} == {0.42}
        with open(path) as handle:
            assert 'widths set by the template (um):' in handle.readline()


def test_target_netlist_keeps_the_schematic_widths(tmp_path):
    path = tmp_path / 'buf_2.spice'
    netlist.schematic(os.path.join(ROOT, 'templates', 'hs333.py'), 'buf_2',
                      os.path.join(ROOT, 'cells', 'buf_2.sch'), str(path))
    widths = sorted({device.width for device in netlist.parse(str(path)).devices})
    print(f'target buf_2 widths {widths}')
    assert widths == [0.42, 0.57, 0.72, 1.02]


def test_every_drawn_source_cell_reads_back_with_legal_paths():
    source = os.path.join(ROOT, 'build', 'icor_hd')
    rows = {row['cell']: row for row in retarget.read_report(os.path.join(ROOT, 'build', 'reports', 'retarget.csv'))}
    recovered = [cell for cell, row in rows.items() if row['outcome'] in ('kept', 're-placed')]
    assert 'dvnand2_1' in recovered
    for cell in recovered:
        paths = euler.read_paths(os.path.join(source, cell, 'paths.json'))
        circuit = netlist.parse(os.path.join(source, 'spice', f'icor_hd__{cell}.spice'))
        print(f'{cell}: n {rows[cell]["n_path"]}, p {rows[cell]["p_path"]}')
        assert paths['n'] and paths['p']
        euler.check(paths, circuit)


@pytest.mark.parametrize('length, lower, upper', [
    (2, ['a', 'b', '0', 'c', 'd', '0', 'e'], ['f', '0', 'g', 'h', '0', 'i']),
    (3, ['a', 'b', 'c', '0', 'd', 'e'], ['f', '0', 'g', 'h', 'i']),
])
def test_split_breaks_each_run_after_so_many_devices(length, lower, upper):
    from lclayout.place import euler_placer
    cell = euler_placer._assemble_cell(['a', 'b', 'c', 'd', 'e'], ['f', None, 'g', 'h', 'i'])
    cut = place.split(cell, length)
    rows = [['0' if device is None else device for device in row] for row in (cut.lower, cut.upper)]
    print(f'runs of {length}: n {rows[0]}, p {rows[1]}')
    assert rows[0][:len(lower)] == lower and set(rows[0][len(lower):]) <= {'0'}
    assert rows[1][:len(upper)] == upper and set(rows[1][len(upper):]) <= {'0'}


def frame_summary(frames, routed_frame=None):
    """A place.json of a one-column cell that tried the kept order in each frame."""
    tried = [{'candidate': 'kept', 'frame': frame, 'reason': '' if frame == routed_frame else 'no route'}
             for frame in frames]
    summary = {'columns': 1, 'candidates': tried, 'outcome': 'kept', 'routed': 'kept'}
    if routed_frame is not None:
        summary['frame'] = routed_frame
    return summary


@pytest.mark.parametrize('sites, frame, fails', [(2, 1, False), (3, 1, True), (3, 2, False), (2, 2, True)])
def test_width_must_be_the_columns_plus_the_frame(sites, frame, fails):
    summary = frame_summary(range(1, frame + 1), frame)
    row = {'sites': sites, 'columns': 1, 'frame': sites - 1}
    print(f'a one-column cell routed in columns plus {frame}, {sites} sites wide')
    if fails:
        with pytest.raises(retarget.RetargetError, match=f'{sites} sites, where its 1 gate columns and a frame of'):
            retarget.frame_reasons('inv_1', summary, row)
    else:
        retarget.frame_reasons('inv_1', summary, row)


def test_wider_frame_names_why_the_narrower_failed():
    summary = frame_summary([1, 2], 2)
    reasons = retarget.frame_reasons('conb_1', summary, {'sites': 3, 'columns': 1, 'frame': 2})
    print(reasons)
    assert reasons == ['no candidate routed in columns plus 1 (kept: no route)']


def test_routed_cell_without_a_frame_fails():
    print('a place.json of a routed cell that gives no frame')
    with pytest.raises(retarget.RetargetError, match='gives no frame for the routed candidate'):
        retarget.frame_reasons('inv_1', frame_summary([1]), {'sites': 2, 'columns': 1, 'frame': 1})


def test_built_cells_in_two_sites_give_the_reason():
    rows = retarget.read_report(os.path.join(ROOT, 'build', 'reports', 'retarget.csv'))
    for row in rows:
        print(f'{row["cell"]}: {row["columns"]} columns plus {row["frame"]}, {row["sites"]} sites; {row["reason"]}')
    wider = [row for row in rows if row['frame'] not in ('', '1') and row['outcome'] in ('kept', 're-placed')]
    assert all('no candidate routed in columns plus 1' in row['reason'] or row['reason'].startswith('sized: ')
               for row in wider)


# Cells that the narrower frame does not serve yet, each a listed miss
WIDER = 'no candidate routes in columns plus one within 100 PathFinder iterations'
NARROWER = ('no candidate routes in columns plus one within 100 PathFinder iterations, and the compacted order '
            'in columns plus two is narrower than the recovered order in columns plus one')
FRAME_MISSES = {
    'd2s_2': NARROWER,
    'conb_1': WIDER,
    'dvxor2_1': NARROWER,
    'dvxor2_2': NARROWER,
    'dvmaj3_1': WIDER + ', and the paired placement in columns plus two is narrower than the recovered order',
    'dvmaj3_2': NARROWER,
    'dvnand2_1': 'no one-finger point of the sweep routes in columns plus one, and the chosen point recorded the '
                 'compacted order in columns plus two',
}


@pytest.mark.parametrize('cell', [pytest.param(cell, marks=pytest.mark.xfail(strict=True, reason=FRAME_MISSES[cell]))
                                  if cell in FRAME_MISSES else cell for cell in TRANSISTOR_CELLS])
def test_cell_takes_its_columns_plus_one_site(cell):
    rows = {row['cell']: row for row in retarget.read_report(os.path.join(ROOT, 'build', 'reports', 'retarget.csv'))}
    row = rows[cell]
    print(f'{cell}: {row["columns"]} gate columns, {row["sites"]} sites')
    assert int(row['sites']) == int(row['columns']) + 1
