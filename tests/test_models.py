# Characterisation, Liberty and Verilog
import os
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from icor import bench, cells, characterise, liberty, verilog

CASES = os.path.join(ROOT, 'tests', 'cases')
LIMITS = os.path.join(ROOT, 'signoff', 'icor_hs.limits.toml')
TT = bench.Corner('tt_025C_1v80', 'tt', 1.8, 25)


def figure(corner='tt_025C_1v80', delay=0.1):
    grid = [[delay] * 2 for _ in range(2)]
    return {'cell': 'icor_hs__dvnand2_1', 'corner': corner, 'area': 9.59, 'inputs': ['A', 'AB', 'B', 'BB'],
            'functions': {'Y': '!(A&B)', 'YB': '(A&B)'}, 'slews_ns': [0.01, 0.05], 'loads_pf': [0.001, 0.01],
            'pins': {pin: {'capacitance': 0.001} for pin in ('A', 'AB', 'B', 'BB')},
            'leakage': [{'when': 'A&!AB&B&!BB', 'watts': 2e-11}],
            'arcs': [{'pin': 'Y', 'related': 'A', 'sense': 'negative_unate', 'cell_rise': grid, 'cell_fall': grid,
                      'rise_transition': grid, 'fall_transition': grid}]}


def test_liberty_of_another_corner_fails():
    print('writing tt Liberty from figures of ss')
    with pytest.raises(liberty.LibertyError, match='are not of tt_025C_1v80'):
        liberty.library('icor_hs', TT, [figure(corner='ss_100C_1v60')])


def test_liberty_with_an_unmeasured_delay_fails():
    print('a delay table with a nan in it')
    with pytest.raises(liberty.LibertyError, match='is not a finite number'):
        liberty.library('icor_hs', TT, [figure(delay=float('nan'))])


def test_liberty_is_read_back_by_the_verilog_writer(tmp_path):
    path = tmp_path / 'tt.lib'
    path.write_text(liberty.library('icor_hs', TT, [figure(delay=0.123)]))
    found = verilog.read(str(path))
    print(found)
    inputs, functions, delays = found['icor_hs__dvnand2_1']
    assert inputs == ['A', 'AB', 'B', 'BB'] and functions == {'Y': '!(A&B)', 'YB': '(A&B)'}
    assert delays == {('A', 'Y'): (0.123, 0.123)}


def test_verilog_model_goes_to_x_on_an_illegal_pair(tmp_path):
    text = verilog.model('icor_hs__dvnand2_1', ['A', 'AB', 'B', 'BB'], {'Y': '!(A&B)', 'YB': '(A&B)'},
                         {('A', 'Y'): (0.2, 0.1)}, 'test')
    model = tmp_path / 'model.v'
    model.write_text(text)
    bench_text = '''`timescale 1ns / 1ps
module bench;
  reg A, AB, B, BB;
  wire Y, YB;
  icor_hs__dvnand2_1 dut (.A(A), .AB(AB), .B(B), .BB(BB), .Y(Y), .YB(YB));
  initial begin
    A = 1; AB = 0; B = 1; BB = 0; #5 $display("legal %b%b", Y, YB);
    AB = 1; #5 $display("illegal %b%b", Y, YB);
    $finish;
  end
endmodule
'''
    (tmp_path / 'bench.v').write_text(bench_text)
    print('simulating the model with Icarus at A = B = 1, then with AB = A')
    subprocess.run(['iverilog', '-o', str(tmp_path / 'sim'), str(model), str(tmp_path / 'bench.v')], check=True)
    said = subprocess.run(['vvp', str(tmp_path / 'sim')], capture_output=True, text=True, check=True).stdout
    print(said)
    assert 'legal 01' in said and 'illegal xx' in said


@pytest.mark.parametrize('functions, delays, words', [
    ({'Y': '!(A&C)'}, {}, 'names C, which is no input'),
    ({'Y': '!(A&B)'}, {('Y', 'A'): (0.1, 0.1)}, 'joins no input to an output'),
])
def test_verilog_model_of_a_wrong_cell_fails(functions, delays, words):
    print(f'model with functions {functions} and arcs {list(delays)}')
    with pytest.raises(verilog.VerilogError, match=words):
        verilog.model('icor_hs__dvnand2_1', ['A', 'AB', 'B', 'BB'], functions, delays, 'test')


def test_verilog_from_missing_or_garbled_liberty_fails(tmp_path):
    print('reading an absent Liberty file, then a truncated one')
    with pytest.raises(verilog.VerilogError, match='no Liberty file'):
        verilog.read(str(tmp_path / 'absent.lib'))
    (tmp_path / 'cut.lib').write_text('library (cut) {\n  cell (x) {\n')
    with pytest.raises(verilog.VerilogError, match='cannot read'):
        verilog.read(str(tmp_path / 'cut.lib'))


@pytest.mark.parametrize('case, words', [('absent.lef', 'no LEF'), ('garbled.spice', 'gives no SIZE')])
def test_area_needs_a_lef_with_its_size(case, words):
    print(f'area from {case}')
    with pytest.raises(characterise.CharacteriseError, match=words):
        characterise.area(os.path.join(CASES, case))


def test_printed_values_must_all_be_there():
    text = 'i(vs_0_vpwr) = -1.00000e-12\ni(vs_0_a) = 2.0e-15\n'
    print('reading two printed currents, then asking for a third')
    assert characterise.printed(text, ['i(vs_0_vpwr)', 'i(vs_0_a)'])['i(vs_0_a)'] == 2e-15
    with pytest.raises(characterise.CharacteriseError, match='printed no value for i\\(vs_1_vpwr\\)'):
        characterise.printed(text, ['i(vs_0_vpwr)', 'i(vs_1_vpwr)'])


def test_output_that_does_not_settle_stops_the_characterisation():
    inputs, functions = cells.logic('dvnand2_1')
    step = characterise.STEP_NS * 1e-9
    events = cells.events(inputs, step, step / 5)
    time = np.linspace(0, events[-1][0] + step, 5001)
    columns = {'time': time}
    for row in range(1):
        for column in range(1):
            columns[f'v(g_{row}_{column}_y)'] = np.full_like(time, 1.8)
            columns[f'v(g_{row}_{column}_yb)'] = np.zeros_like(time)
            for pin in ['vpwr'] + inputs:
                columns[f'i(vg_{row}_{column}_{pin.lower()})'] = np.zeros_like(time)
    print('Y held high through every event')
    with pytest.raises(characterise.CharacteriseError, match='Y is 1.800 V .* where it should be 0'):
        characterise.measure('icor_hs__dvnand2_1', columns, events, inputs, functions, [50], [2], 1.8, step)


def test_leakage_and_unates_of_the_characterised_cell():
    lib = os.path.join(ROOT, 'build', 'icor_hs', 'lib', 'icor_hs__tt_025C_1v80.lib')
    if not os.path.isfile(lib):
        pytest.fail(f'{lib} is missing: run make first')
    text = open(lib).read()
    start = text.index('cell (icor_hs__dvnand2_1)')
    cell = text[start:text.index('  cell (', start + 10)]
    whens = sorted(line.split('"')[1] for line in cell.splitlines() if 'when :' in line)
    print(whens)
    assert whens == sorted('&'.join(pin if levels[pin] else f'!{pin}' for pin in ('A', 'AB', 'B', 'BB'))
                           for levels in cells.legal_states(['A', 'AB', 'B', 'BB']))
    senses = [line.split(':')[1].strip(' ;') for line in cell.splitlines() if 'timing_sense' in line]
    assert senses.count('negative_unate') == senses.count('positive_unate') == 4


def test_area_of_one_macro_of_a_library_lef():
    lef = os.path.join(os.environ['PDK_ROOT'], 'sky130A', 'libs.ref', 'sky130_fd_sc_hd', 'lef', 'sky130_fd_sc_hd.lef')
    print(f'areas of nand2_1 and of a macro that is not there, from {lef}')
    assert characterise.area(lef, 'sky130_fd_sc_hd__nand2_1') == pytest.approx(1.38 * 2.72)
    with pytest.raises(characterise.CharacteriseError, match='has no macro sky130_fd_sc_hd__nothere'):
        characterise.area(lef, 'sky130_fd_sc_hd__nothere')


def test_extracted_netlist_must_be_there_and_hold_a_subcircuit(tmp_path):
    print('ports of an absent netlist, then of one with no .subckt line')
    with pytest.raises(bench.BenchError, match='no extracted netlist at'):
        bench.subckt_ports(str(tmp_path / 'absent.spice'))
    (tmp_path / 'bare.spice').write_text('* no subcircuit here\nr1 a b 1k\n')
    with pytest.raises(bench.BenchError, match='holds no subcircuit'):
        bench.subckt_ports(str(tmp_path / 'bare.spice'))


@pytest.mark.parametrize('cell, drive', [('icor_hs__dvnand2_2', 2), ('inv_4', 4), ('icor_hs__tap_1', 1)])
def test_drive_comes_from_the_name(cell, drive):
    print(f'{cell} has drive {cells.drive(cell)}')
    assert cells.drive(cell) == drive


def test_name_without_a_drive_fails():
    print('drive of a name with no _N')
    with pytest.raises(cells.CellError, match='gives no drive strength'):
        cells.drive('icor_hs__dvnand2')
