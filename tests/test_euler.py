# Read-back of diffusion rows
import json
import os
import subprocess
import sys

import gdstk
import pytest

from conftest import ROOT, built
from icor import euler, netlist

CASES = os.path.join(ROOT, 'tests', 'cases')


def case(name):
    return os.path.join(CASES, name)


def recovered(records_name, spice_name):
    found = euler.read_records(case(records_name))
    circuit = netlist.parse(case(spice_name))
    return euler.paths(found, euler.match(found, circuit)), circuit


def gates(row):
    return [entry if entry == euler.BREAK else entry['gate'] for entry in row]


def devices(row):
    return [entry if entry == euler.BREAK else entry['device'] for entry in row]


def diffusion_gds(path, boxes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell('icor_hd__pair_1')
    for left, bottom, right, top in boxes:
        cell.add(gdstk.rectangle((left / 1000, bottom / 1000), (right / 1000, top / 1000), layer=65, datatype=20))
    library.write_gds(str(path))
    return str(path)


# rows

def test_row_with_unrelated_neighbours_gets_a_break():
    print('dvnand2_1 with MNB MNA on one diffusion and MNAB MNBB on another')
    rows, circuit = recovered('euler_dvnand2_1_split.json', 'euler_dvnand2_1.spice')
    print(f'n {gates(rows["n"])}, p {gates(rows["p"])}')
    assert gates(rows['n']) == ['B', 'A', '0', 'AB', 'BB']
    assert devices(rows['n']) == ['MNB', 'MNA', '0', 'MNAB', 'MNBB']
    assert devices(rows['p']) == ['MPY', 'MPYB']
    euler.check(rows, circuit)


def test_row_on_one_diffusion_gets_no_break():
    print('dvnand2_1 with all four n devices on one diffusion')
    rows, circuit = recovered('euler_dvnand2_1_joined.json', 'euler_dvnand2_1.spice')
    print(f'n {gates(rows["n"])}, p {gates(rows["p"])}')
    assert gates(rows['n']) == ['A', 'B', 'BB', 'AB']
    assert gates(rows['p']) == ['YB', 'Y']
    euler.check(rows, circuit)


def test_record_order_in_the_file_does_not_change_the_paths():
    print('the split dvnand2_1 records listed left to right and right to left')
    forward, _ = recovered('euler_dvnand2_1_split.json', 'euler_dvnand2_1.spice')
    backward, _ = recovered('euler_dvnand2_1_split_shuffled.json', 'euler_dvnand2_1.spice')
    print(f'n {devices(forward["n"])} and {devices(backward["n"])}')
    assert forward == backward


@pytest.mark.parametrize('order', ['as listed', 'reversed'])
def test_parallel_fingers_are_named_from_the_left(order):
    found = euler.read_records(case('euler_inv_4.json'))
    if order == 'reversed':
        found = found[::-1]
    print(f'inv_4 with four parallel fingers a row, records {[record["name"] for record in found]}')
    rows = euler.paths(found, euler.match(found, netlist.parse(case('euler_inv_4.spice'))))
    print(f'n {devices(rows["n"])}, p {devices(rows["p"])}')
    assert devices(rows['n']) == ['MNY1', 'MNY2', 'MNY3', 'MNY4']
    assert devices(rows['p']) == ['MPY1', 'MPY2', 'MPY3', 'MPY4']


# paths files

def test_written_paths_read_back_with_their_breaks(tmp_path):
    print('writing the split dvnand2_1 paths and reading them back')
    rows, circuit = recovered('euler_dvnand2_1_split.json', 'euler_dvnand2_1.spice')
    output = tmp_path / 'paths.json'
    euler.write_paths(str(output), circuit.name, rows)
    written = json.loads(output.read_text())
    print(f'n path {written["rows"]["n"]["path"]}, devices {written["rows"]["n"]["devices"]}')
    assert written['rows']['n']['path'] == ['B', 'A', '0', 'AB', 'BB']
    assert written['rows']['n']['devices'] == ['MNB', 'MNA', '0', 'MNAB', 'MNBB']
    assert euler.read_paths(str(output)) == rows
    euler.check(euler.read_paths(str(output)), circuit)


def test_path_without_its_break_fails_the_check():
    print('checking dvnand2_1 paths in which MNA stands beside MNAB')
    circuit = netlist.parse(case('euler_dvnand2_1.spice'))
    rows = euler.read_paths(case('euler_dvnand2_1_unsplit.json'))
    with pytest.raises(euler.EulerError, match='MNA and MNAB share no diffusion net, so a diffusion break is missing'):
        euler.check(rows, circuit)


def test_check_command_reports_the_missing_break():
    print('python -m icor.euler check on the dvnand2_1 paths without their break')
    result = subprocess.run([sys.executable, '-m', 'icor.euler', 'check', '--netlist', case('euler_dvnand2_1.spice'),
                             case('euler_dvnand2_1_unsplit.json')], cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert 'icor_hd__dvnand2_1 n row: MNA and MNAB share no diffusion net, so a diffusion break is missing' \
        in result.stderr


def test_check_finds_a_device_placed_twice_and_one_left_out():
    rows, circuit = recovered('euler_dvnand2_1_split.json', 'euler_dvnand2_1.spice')
    rows['p'] = [rows['p'][0], euler.BREAK, rows['p'][0]]
    print(f'p row {devices(rows["p"])}')
    with pytest.raises(euler.EulerError, match='MPY is placed twice'):
        euler.check(rows, circuit)
    rows['p'] = rows['p'][:1]
    print(f'p row {devices(rows["p"])}')
    with pytest.raises(euler.EulerError, match='no row holds MPYB'):
        euler.check(rows, circuit)


# records files

def test_missing_records_file_fails():
    print('reading tests/cases/absent.json')
    with pytest.raises(euler.EulerError, match='no records file at'):
        euler.read_records(case('absent.json'))


@pytest.mark.parametrize('name, words', [('euler_garbled.json', 'cannot read the records'),
                                         ('euler_incomplete.json', 'a record needs exactly the keys')])
def test_garbled_records_file_fails(name, words):
    print(f'reading tests/cases/{name}')
    with pytest.raises(euler.EulerError, match=words):
        euler.read_records(case(name))


def test_records_survive_writing(tmp_path):
    print('writing the split dvnand2_1 records and reading them back')
    found = euler.read_records(case('euler_dvnand2_1_split.json'))
    output = tmp_path / 'records.json'
    euler.write_records(str(output), 'icor_hd__dvnand2_1', found)
    assert euler.read_records(str(output)) == found


# extraction files

def test_records_number_the_diffusions_from_the_left(tmp_path):
    # the right diffusion goes into the GDS first and its device is listed first
    gds = diffusion_gds(tmp_path / 'pair.gds', [(1820, 235, 2545, 655), (335, 235, 1540, 655)])
    found = euler.records(case('euler_pair.ext'), gds)
    print(f'records of tests/cases/euler_pair.ext: {found}')
    assert [(record['x'], record['y'], record['region']) for record in found] == [(2088, 238, 1), (648, 238, 0)]
    assert found[0]['gate'] == 'a_67_47#'
    assert found[0]['terminals'] == ['VGND', 'Y']
    assert found[1]['channel'] == 'n'


def test_gate_off_the_active_area_fails(tmp_path):
    gds = diffusion_gds(tmp_path / 'pair.gds', [(335, 235, 1540, 655)])
    print('reading tests/cases/euler_pair.ext over a GDS with its left diffusion only')
    with pytest.raises(euler.EulerError, match='lies outside every diffusion'):
        euler.records(case('euler_pair.ext'), gds)


@pytest.mark.parametrize('name, words', [('absent.ext', 'no extraction at'),
                                         ('euler_garbled.ext', 'needs a gate and two terminals'),
                                         ('euler_bare.ext', 'holds no devices')])
def test_broken_extraction_fails(name, words):
    print(f'reading tests/cases/{name}')
    with pytest.raises(euler.EulerError, match=words):
        euler.records(case(name), case('absent.gds'))


# matching

def test_device_without_a_partner_fails():
    print('dvnand2_1 records with an n device on gate C')
    found = euler.read_records(case('euler_dvnand2_1_stranger.json'))
    with pytest.raises(euler.EulerError, match=r'extracted device D2 \(n device at x 1128 nm, gate C'):
        euler.match(found, netlist.parse(case('euler_dvnand2_1.spice')))


def test_internal_node_split_in_two_fails():
    print('dvnand2_1 records whose node between MNB and MNA has two names')
    found = euler.read_records(case('euler_dvnand2_1_split_node.json'))
    with pytest.raises(euler.EulerError, match='extracted device D2 .* has no partner'):
        euler.match(found, netlist.parse(case('euler_dvnand2_1.spice')))


def test_device_count_difference_fails():
    print('dvnand2_1 records with one p device short')
    found = euler.read_records(case('euler_dvnand2_1_short.json'))
    with pytest.raises(euler.EulerError, match='p devices differ in number, 1 in the layout and 2 in the schematic'):
        euler.match(found, netlist.parse(case('euler_dvnand2_1.spice')))


# command line

def test_template_on_an_absent_kit_writes_nothing(tmp_path):
    output = tmp_path / 'paths.json'
    print('recovering s2d_1 with a template that names the kit nokit')
    result = subprocess.run([sys.executable, '-m', 'icor.euler', 'recover', '--template', 'tests/cases/nokit_tech.py',
                             '--cell', 'icor_hs__s2d_1', '--netlist', 'build/icor_hs/spice/icor_hs__s2d_1.spice',
                             '--gds', 'build/icor_hs/gds/icor_hs__s2d_1.gds', str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert 'kit nokit is not a folder under PDK_ROOT' in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_magic_reads_back_the_target_s2d_1(tmp_path):
    gds = built('gds/icor_hs__s2d_1.gds')
    schematic = built('spice/icor_hs__s2d_1.spice')
    output = tmp_path / 'icor_hs__s2d_1.json'
    print(f'extracting {gds} with Magic')
    result = subprocess.run([sys.executable, '-m', 'icor.euler', 'recover', '--template', 'templates/hs333.py',
                             '--cell', 'icor_hs__s2d_1', '--netlist', schematic, '--gds', gds, str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip())
    print(result.stderr.strip())
    assert result.returncode == 0

    circuit = netlist.parse(schematic)
    rows = euler.read_paths(str(output))
    assert rows['n'] and rows['p']
    euler.check(rows, circuit)

    print('comparing the written paths with the paths of the written records')
    found = euler.read_records(str(tmp_path / 'icor_hs__s2d_1.records.json'))
    assert rows == euler.paths(found, euler.match(found, circuit))
    assert (tmp_path / 'extract' / 'icor_hs__s2d_1.ext').is_file()
