# Comparison bench and its check against the sizing table
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, built
from icor import bench, cells, compare, size

VDD = 1.8
STEP = size.STEP_NS * 1e-9
WHOLE = 50e-12 / (bench.HIGH - bench.LOW)
DUAL = {'Y': 'A', 'YB': '!A'}


def case(name):
    return os.path.join(ROOT, 'tests', 'cases', name)


def waves(delays):
    """Columns of a one-input dual-rail cell whose Y and YB cross mid-rail the given ps after each input edge."""
    events = cells.events(['A'], STEP, STEP / 3)
    time = np.arange(0, events[-1][0] + STEP, 1e-12)
    columns = {'time': time}
    for name, start in (('Y', 0), ('YB', 1)):
        points = bench.ramp([at + delay[name] * 1e-12 for (at, *_), delay in zip(events, delays)], start, VDD, 20e-12)
        columns[f'v(x_{name.lower()})'] = np.interp(time, *zip(*points))
    return columns, events


@pytest.mark.parametrize('delays', [
    [{'Y': 40, 'YB': 64}, {'Y': 90, 'YB': 74}],
    [{'Y': 90, 'YB': 74}, {'Y': 40, 'YB': 64}],
])
def test_worst_event_is_taken_in_either_order(delays):
    print(f'two input edges with Y and YB at {delays} ps')
    columns, events = waves(delays)
    found = compare.timing(compare.switching(columns, 'x', DUAL, events, VDD, STEP, WHOLE))
    print(found)
    assert found['delay_ps'] == pytest.approx(90, abs=0.2)
    assert found['skew_ps'] == pytest.approx(24, abs=0.2)
    assert found['differential_delay_ps'] == pytest.approx(82, abs=0.2)


def test_output_that_stays_low_fails():
    print('Y never leaves ground while A rises and falls')
    columns, events = waves([{'Y': 40, 'YB': 40}, {'Y': 40, 'YB': 40}])
    columns['v(x_y)'] = np.zeros_like(columns['time'])
    with pytest.raises(compare.CompareError, match='Y is 0.000 V at the end of the window after A rises'):
        compare.switching(columns, 'x', DUAL, events, VDD, STEP, WHOLE)


def test_output_already_at_its_level_fails():
    print('Y sits at vdd, so it settles where it should but never crosses mid-rail')
    columns, events = waves([{'Y': 40, 'YB': 40}, {'Y': 40, 'YB': 40}])
    columns['v(x_y)'] = np.full_like(columns['time'], VDD)
    with pytest.raises(compare.CompareError, match='Y never crosses mid-rail after A rises'):
        compare.switching(columns, 'x', DUAL, events, VDD, STEP, WHOLE)


@pytest.mark.parametrize('cell, wired, others', [
    ('icor_hs__dvnand2_1', {'Y': 'A', 'YB': 'AB'}, {'B': 1, 'BB': 0}),
    ('sky130_fd_sc_hd__nand2_1', {'Y': 'A'}, {'B': 1}),
    ('sky130_fd_sc_hd__and2_1', {'X': 'A'}, {'B': 1}),
])
def test_fanout_copies_switch(cell, wired, others):
    found = cells.fanout(*compare.logic(cell))
    print(f'{cell}: outputs drive {found[0]}, the other inputs sit at {found[1]}')
    assert found == (wired, others)


def test_check_passes_just_inside_its_tolerance():
    print('every figure is just inside 15% or 3 ps of the table')
    lines, failures = compare.check(case('compare_dvnand2_1.json'), case('sizing_dvnand2_1_inside.json'))
    print('\n'.join(lines))
    assert len(lines) == 4
    assert failures == []


@pytest.mark.parametrize('table, figure', [
    ('sizing_dvnand2_1_delay_outside.json', 'differential_delay_ps at ss_100C_1v60'),
    ('sizing_dvnand2_1_skew_outside.json', 'skew_ps at tt_025C_1v80'),
])
def test_check_fails_just_outside_its_tolerance(table, figure):
    print(f'{figure} is just outside its tolerance')
    lines, failures = compare.check(case('compare_dvnand2_1.json'), case(table))
    print('\n'.join(failures))
    assert len(failures) == 1
    assert figure in failures[0]


def test_check_command_exits_with_the_count():
    print('running the check command on a table whose ss delay is outside')
    result = subprocess.run([sys.executable, '-m', 'icor.compare', 'check', case('compare_dvnand2_1.json'),
                             case('sizing_dvnand2_1_delay_outside.json')], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert '1 of 4 figures differ from the sizing table by more than 15% or 3 ps' in result.stderr


@pytest.mark.parametrize('comparison, table, message', [
    ('compare_dvnand2_1.json', 'sizing_dvnand2_1_absent.json', 'no sizing table at'),
    ('compare_dvnand2_1.json', 'sizing_dvnand2_1_garbled.json', 'cannot read the sizing table'),
    ('compare_dvnand2_1_absent.json', 'sizing_dvnand2_1_inside.json', 'no comparison at'),
    ('compare_dvnand2_1_garbled.json', 'sizing_dvnand2_1_inside.json', 'cannot read the comparison'),
    ('compare_dvnand2_1.json', 'sizing_dvnand2_1_choice_missing.json', 'has no single row for its choice'),
    ('compare_dvnand2_1.json', 'sizing_dvnand2_1_fanout_8.json', 'the benches differ in fanout'),
])
def test_check_refuses_what_it_cannot_compare(comparison, table, message):
    print(f'checking {comparison} against {table}')
    with pytest.raises(compare.CompareError, match=message):
        compare.check(case(comparison), case(table))


def test_extraction_without_signoff_fails(tmp_path, monkeypatch):
    print('extracting with signoff off the PATH')
    monkeypatch.setenv('PATH', str(tmp_path))
    with pytest.raises(compare.CompareError, match='signoff is not on PATH'):
        compare.extract(str(tmp_path / 'extract.toml'), ['sky130_fd_sc_hd__nand2_1'], str(tmp_path))


def comparison():
    path = os.path.join(ROOT, 'build', 'compare', 'comparison.json')
    if not os.path.isfile(path):
        pytest.fail(f'{path} is missing: run make compare first')
    with open(path) as handle:
        return json.load(handle)


def test_comparison_of_the_built_cells():
    data = comparison()
    print(f'figures of {", ".join(data["cells"])}')
    assert sorted(data['cells']) == sorted(['icor_hs__dvnand2_1', 'icor_hs__dvnand2_2', *compare.KIT])
    for cell, entry in data['cells'].items():
        assert sorted(entry['corners']) == ['ss_100C_1v60', 'tt_025C_1v80']
        for corner, found in entry['corners'].items():
            keys = ['delay_ps', 'input_cap_ff', 'energy_fj', 'common_load_delay_ps']
            if 'dvnand2' in cell:
                keys += ['differential_delay_ps', 'skew_ps']
            for key in keys:
                assert math.isfinite(found[key]) and found[key] > 0, f'{cell} {key} at {corner}'
    nand2 = data['cells']['sky130_fd_sc_hd__nand2_1']
    assert nand2['area_um2'] == pytest.approx(1.38 * 2.72)
    text = open(os.path.join(ROOT, 'build', 'compare', 'comparison.md')).read()
    assert '## tt_025C_1v80' in text and '## ss_100C_1v60' in text
    assert 'python -m icor.compare run --template templates/hs333.py' in text
    assert text.count('| icor_hs__dvnand2_1 |') == 2


def kit_table(group, kind, slew, load):
    """A kit table at one slew (ns) and load (pF), by bilinear interpolation."""
    table = group.get_groups(kind)[0]
    slews, loads = (np.array(table.get_array(name)).ravel() for name in ('index_1', 'index_2'))
    values = np.array(table.get_array('values'))
    by_load = [np.interp(load, loads, line) for line in values]
    return float(np.interp(slew, slews, by_load))


def cell_of(path, name):
    """One cell group of a Liberty file, read alone."""
    from liberty.parser import parse_liberty
    with open(path) as handle:
        text = handle.read()
    start = text.index(f'cell ("{name}")') if f'cell ("{name}")' in text else text.index(f'cell ({name})')
    end = text.find('\n    cell (', start + 10)
    end = text.find('\n  cell (', start + 10) if end < 0 else end
    body = text[start:end] if end > 0 else text[start:text.rindex('}')]
    return parse_liberty('library (part) {\n' + body + '\n}\n').get_groups('cell')[0]


def pins_of(cell):
    return {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups('pin')}


@pytest.mark.parametrize('corner', ['tt_025C_1v80', 'ss_100C_1v60'])
def test_kit_cell_figures_agree_with_the_kit_liberty_and_by_hand(corner):
    found = comparison()['cells']['sky130_fd_sc_hd__nand2_1']['corners'][corner]
    path = os.path.join(os.environ['PDK_ROOT'], 'sky130A', 'libs.ref', 'sky130_fd_sc_hd', 'lib',
                        f'sky130_fd_sc_hd__{corner}.lib')
    print(f'reading nand2_1 from {path}')
    pins = pins_of(cell_of(path, 'sky130_fd_sc_hd__nand2_1'))
    volts = 1.8 if corner.startswith('tt') else 1.6

    # input capacitance against the kit's own figure
    stated = max(float(pins[name]['capacitance']) * 1000 for name in ('A', 'B'))
    print(f'input capacitance: bench {found["input_cap_ff"]} fF, kit {stated:.3f} fF')
    assert found['input_cap_ff'] == pytest.approx(stated, rel=0.15)

    # energy against half the C V2 of the FO4 load, which every second switching event charges
    load = 4 * found['input_cap_ff'] + 0.6
    charge = load * volts ** 2 / 2
    print(f'energy: bench {found["energy_fj"]} fJ, half of C V2 of the {load:.2f} fF load {charge:.1f} fJ')
    assert charge < found['energy_fj'] < 1.6 * charge


@pytest.mark.parametrize('corner', ['tt_025C_1v80', 'ss_100C_1v60'])
def test_dual_rail_figures_agree_with_the_liberty_and_by_hand(corner):
    found = comparison()['cells']['icor_hs__dvnand2_1']['corners'][corner]
    path = os.path.join(ROOT, 'build', 'icor_hs', 'lib', f'icor_hs__{corner}.lib')
    if not os.path.isfile(path):
        pytest.fail(f'{path} is missing: run make first')
    pins = pins_of(cell_of(path, 'icor_hs__dvnand2_1'))
    volts = 1.8 if corner.startswith('tt') else 1.6

    # each edge of the 10 fF bench against the Liberty table at the same slew and load
    functions = compare.logic('icor_hs__dvnand2_1')[1]
    measured = {}
    for event in found['common_load_events']:
        for output, delay in event['delays_ps'].items():
            edge = 'rise' if cells.evaluate(functions[output], after_levels(event)) else 'fall'
            measured[(output, edge)] = max(delay, measured.get((output, edge), 0.0))
    assert len(measured) == 4
    for (output, edge), bench_ps in sorted(measured.items()):
        table_ps = max(kit_table(timing, f'cell_{edge}', 0.05, compare.COMMON_LOAD_FF / 1000) * 1000
                       for timing in pins[output].get_groups('timing'))
        print(f'{output} {edge} at {compare.COMMON_LOAD_FF:g} fF: bench {bench_ps} ps, Liberty {table_ps:.1f} ps')
        assert bench_ps == pytest.approx(table_ps, rel=0.05)

    # energy against the Liberty's internal energy of the four arcs of each event, and the rising output's C V2
    load = 4 * found['input_cap_ff'] + 0.6
    internal = []
    for pair in (('A', 'AB'), ('B', 'BB')):
        for rising in ('Y', 'YB'):
            falling = 'YB' if rising == 'Y' else 'Y'
            internal.append(sum(kit_table(group, f'{edge}_power', 0.05, load / 1000)
                                for output, edge in ((rising, 'rise'), (falling, 'fall'))
                                for group in pins[output].get_groups('internal_power')
                                if str(group['related_pin']).strip('"') in pair) * 1000)
    expected = sum(internal) / len(internal) + load * volts ** 2
    print(f'energy: bench {found["energy_fj"]} fJ; Liberty internal {sum(internal) / len(internal):.1f} fJ and '
          f'C V2 of the {load:.2f} fF load, {expected:.1f} fJ')
    assert found['energy_fj'] == pytest.approx(expected, rel=0.2)


def after_levels(event):
    """Input levels after an event, from its record."""
    levels = dict(word.split('=') for word in event['others'].split())
    levels = {name: int(level) for name, level in levels.items()}
    levels[event['input']] = 1 if event['edge'] == 'rise' else 0
    return levels
