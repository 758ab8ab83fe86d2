# DCVSL cells against the kit's static gates
import argparse
import json
import math
import os
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from icor import bench
from icor import cells
from icor import characterise
from icor import record
from icor import size
from icor import template as templates

ICOR = ['dvnand2_1', 'dvnand2_2']
KIT = {
    'sky130_fd_sc_hd__nand2_1': (['A', 'B'], {'Y': '!(A&B)'}),
    'sky130_fd_sc_hd__and2_1': (['A', 'B'], {'X': '(A&B)'}),
}
KIT_LEF = 'sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef'
COMMON_LOAD_FF = 10.0
BENCHES = ('fo4', 'load')

# Allowed difference from the sizing table, relative or in ps, whichever is larger. The two benches agree to
# 0.1 ps on one netlist, one fanout copy more or less moves the delay by 9%, and a swapped edge by 24% or more.
RELATIVE = 0.15
ABSOLUTE_PS = 3.0


class CompareError(Exception):
    pass


def say(text):
    print(f'icor.compare: {text}', flush=True)


def label(cell):
    return cell.split('__')[-1]


def logic(cell):
    if cell in KIT:
        inputs, functions = KIT[cell]
        return list(inputs), dict(functions)
    return cells.logic(cell)


def dual_rail(functions):
    return set(functions) == {'Y', 'YB'}


# extraction

def extraction_config(path, limits, library, icor_cells, kit_cells):
    # Kit cells need their layout and schematic defaults back, or signoff looks for them under the library folder.
    lines = [f'include = "{limits}"', f'name = "{library}-compare"', '[library]',
             'cells = [' + ', '.join(f'"{cell}"' for cell in icor_cells) + ']',
             f'layout = "build/{library}/gds/{{cell}}.gds"', f'schematic = "build/{library}/spice/{{cell}}.spice"',
             'parasitics = "rc"']
    for cell in kit_cells:
        lines += ['[[cell]]', f'name = "{cell}"', 'layout = ""', 'schematic = ""', 'parasitics = "rc"']
    with open(path, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')
    return path


def extract(config, names, folder):
    """Each cell's netlist as `signoff extract` writes it: {cell: path}."""
    paths = {name: os.path.join(folder, f'{name}.spice') for name in names}
    for path in paths.values():
        if os.path.exists(path):
            os.remove(path)
    try:
        done = subprocess.run(['signoff', 'extract', config, *names, '--to', folder], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise CompareError('signoff is not on PATH') from error
    said = (done.stdout + done.stderr).strip().splitlines()
    if done.returncode != 0:
        failed = [line for line in said if line.startswith('FAIL')]
        raise CompareError(f'signoff extract exited with {done.returncode}: '
                           + (failed or said or ['no message'])[0])
    for name, path in paths.items():
        if not os.path.isfile(path):
            raise CompareError(f'signoff extract wrote no netlist for {name} in {folder}')
        if bench.subckt_ports(path)[0] != name:
            raise CompareError(f'{path} does not hold the subcircuit {name}')
    return paths


# the bench

def stage_name(cell, stage):
    return f'{label(cell)}_{stage}'


def probes(cell, functions, inputs):
    stage = stage_name(cell, 'fo4')
    found = [f'v({stage_name(cell, one)}_{size.node(name)})' for one in BENCHES for name in sorted(functions)]
    found += [f'i(v{stage}_{size.node(name)})' for name in inputs]
    return found + [f'i(vdd_{stage})']


def deck(corner, netlists, settings, step, table_path):
    """Both benches of every cell in one transient; the deck, and each cell's events."""
    slew = middle_slew(settings) * 1e-12
    fanout, wire = settings['fanout'], settings['wire_ff']
    lines = [f'* comparison bench at {corner.name}, written by icor.compare', *bench.header(corner)]
    lines += [f'.include {os.path.abspath(path)}' for path in netlists.values()]
    lines += [f'vsupply vpwr 0 {corner.vdd:g}', 'vlow low 0 0', f'vhigh high 0 {corner.vdd:g}']
    events, names = {}, []
    for cell, path in netlists.items():
        inputs, functions = logic(cell)
        subckt, ports = bench.subckt_ports(path)
        events[cell] = cells.events(inputs, step, step / 3)
        start = events[cell][0][2]
        wired, others = cells.fanout(inputs, functions)
        lines.append(f'* {cell}')

        # add the cell under test twice, each with its own supply and input sources
        for stage in BENCHES:
            prefix = stage_name(cell, stage)
            lines.append(f'vdd_{prefix} {prefix}_vdd 0 {corner.vdd:g}')
            for name in inputs:
                times = [time for time, group, _, _ in events[cell] if name in group]
                lines.append(bench.pwl(f'{prefix}_{size.node(name)}', f'{prefix}_{size.node(name)}',
                                       bench.ramp(times, start[name], corner.vdd, slew)))
            wiring = {'VPWR': f'{prefix}_vdd', 'VPB': f'{prefix}_vdd', 'VGND': '0', 'VNB': '0',
                      **{name: f'{prefix}_{size.node(name)}' for name in [*inputs, *functions]}}
            lines.append(size.instance(prefix, ports, wiring, subckt))

        # load the first with fanout copies and the wire
        prefix = stage_name(cell, 'fo4')
        for copy in range(fanout):
            wiring = {**size.supplies(), **{wired[name]: f'{prefix}_{size.node(name)}' for name in wired},
                      **{name: 'high' if level else 'low' for name, level in others.items()},
                      **{name: f'{prefix}_copy{copy}_{size.node(name)}' for name in functions}}
            lines.append(size.instance(f'{prefix}_copy{copy}', ports, wiring, subckt))
        lines += [f'cwire_{prefix}_{size.node(name)} {prefix}_{size.node(name)} 0 {wire:g}f' for name in functions]

        # load the second with the common capacitor
        prefix = stage_name(cell, 'load')
        lines += [f'cload_{prefix}_{size.node(name)} {prefix}_{size.node(name)} 0 {COMMON_LOAD_FF:g}f'
                  for name in functions]
        names += probes(cell, functions, inputs)

    stop = max(found[-1][0] for found in events.values()) + step
    lines += ['.control', 'set wr_singlescale', 'set wr_vecnames', f'tran 1p {stop:.6g} 0 5p',
              f'wrdata {table_path} ' + ' '.join(names), 'quit', '.endc', '.end', '']
    return '\n'.join(lines), events, names


def middle_slew(settings):
    slews = sorted(settings['slews_ps'])
    return slews[len(slews) // 2]


def edge(levels, name):
    return 'rises' if levels[name] else 'falls'


def window(at, step, whole):
    """From the start of an event's input ramp to the start of the next one."""
    return at - whole / 2, at - whole / 2 + step


def worst(values, what):
    values = list(values)
    if not values:
        raise CompareError(f'no event gives {what}')
    return max(values)


def switching(columns, prefix, functions, events, vdd, step, whole):
    """Each event that switches an output: the 50% delays, and with Y and YB the differential delay and skew."""
    time = columns['time']
    wave = {name: columns[f'v({prefix}_{size.node(name)})'] for name in functions}
    found = []
    for at, group, before, after in events:
        start, end = window(at, step, whole)
        happening = f'{group[0]} {edge(after, group[0])} with {size.describe(before, group)}'
        expected = {name: cells.evaluate(function, after) for name, function in functions.items()}

        # check every output settles by the end of the window
        for name, level in expected.items():
            volts = float(np.interp(end, time, wave[name]))
            if abs(volts - level * vdd) > size.SETTLE * vdd:
                raise CompareError(f'{prefix}: {name} is {volts:.3f} V at the end of the window after {happening}, '
                                   f'where it should be {level}')

        moved = [name for name in functions if cells.evaluate(functions[name], before) != expected[name]]
        if not moved:
            continue

        # measure the 50% crossings of the outputs that move
        delays = {}
        for name in moved:
            crossing = bench.crossings(time, wave[name], vdd / 2, bool(expected[name]), start, end)
            if not crossing:
                raise CompareError(f'{prefix}: {name} never crosses mid-rail after {happening}')
            delays[name] = (crossing[0] - at) * 1e12
        record = {'input': group[0], 'edge': 'rise' if after[group[0]] else 'fall',
                  'others': size.describe(before, group),
                  'delays_ps': {name: round(value, 1) for name, value in delays.items()}}

        # measure the differential crossing and the skew
        if dual_rail(functions):
            if set(moved) != {'Y', 'YB'}:
                raise CompareError(f'{prefix}: only {moved[0]} switches after {happening}')
            crossing = bench.crossings(time, wave['Y'] - wave['YB'], 0.0, bool(expected['Y']), start, end)
            if not crossing:
                raise CompareError(f'{prefix}: Y and YB never cross after {happening}')
            record['differential_ps'] = round((crossing[0] - at) * 1e12, 1)
            record['skew_ps'] = round(abs(delays['Y'] - delays['YB']), 1)
        found.append(record)
    if not found:
        raise CompareError(f'{prefix}: no event switches an output')
    return found


def input_capacitance(columns, prefix, inputs, events, vdd, step, whole):
    """{pin: fF}, the mean charge of a rise and a fall over vdd, at the other inputs' levels where it is largest."""
    time = columns['time']
    charges = {}
    for at, group, before, after in events:
        start, end = window(at, step, whole)
        for name in group:
            charge = -bench.integral(time, columns[f'i(v{prefix}_{size.node(name)})'], start, end)
            rising = after[name] == 1
            if (charge > 0) != rising:
                raise CompareError(f'{prefix}: the source of {name} gives {charge * 1e15:.3f} fC as {name} '
                                   f'{edge(after, name)}')
            charges.setdefault((name, size.describe(before, group)), {})[rising] = abs(charge)
    found = {}
    for (name, others), both in charges.items():
        if len(both) != 2:
            raise CompareError(f'{prefix}: {name} does not switch both ways with {others}')
        found[name] = max(found.get(name, 0.0), (both[True] + both[False]) / 2 / vdd * 1e15)
    missing = [name for name in inputs if name not in found]
    if missing:
        raise CompareError(f'{prefix}: {", ".join(missing)} never switches')
    return found


def energy(columns, prefix, functions, events, vdd, step, whole):
    """Mean energy from the cell's own supply over the windows of the events that switch an output, in fJ."""
    time = columns['time']
    found = []
    for at, _, before, after in events:
        if all(cells.evaluate(function, before) == cells.evaluate(function, after) for function in functions.values()):
            continue
        start, end = window(at, step, whole)
        found.append(-bench.integral(time, columns[f'i(vdd_{prefix})'], start, end) * vdd * 1e15)
    if not found:
        raise CompareError(f'{prefix}: no event switches an output')
    return sum(found) / len(found)


def timing(records):
    """Worst 50% delay over the events, and with Y and YB the worst differential delay and skew."""
    found = {'delay_ps': worst((delay for record in records for delay in record['delays_ps'].values()), '50% delays')}
    if any('skew_ps' in record for record in records):
        found['differential_delay_ps'] = worst((record['differential_ps'] for record in records), 'differential delays')
        found['skew_ps'] = worst((record['skew_ps'] for record in records), 'skews')
    return found


def figures(columns, cell, events, corner, step, whole):
    inputs, functions = logic(cell)
    prefix = stage_name(cell, 'fo4')
    loaded = switching(columns, prefix, functions, events, corner.vdd, step, whole)
    common = switching(columns, stage_name(cell, 'load'), functions, events, corner.vdd, step, whole)
    pins = input_capacitance(columns, prefix, inputs, events, corner.vdd, step, whole)
    largest = max(pins, key=pins.get)
    return {
        **timing(loaded),
        'input_cap_ff': round(pins[largest], 3),
        'input_cap_pin': largest,
        'input_caps_ff': {name: round(value, 3) for name, value in pins.items()},
        'energy_fj': round(energy(columns, prefix, functions, events, corner.vdd, step, whole), 2),
        'common_load_delay_ps': timing(common)['delay_ps'],
        'events': loaded,
        'common_load_events': common,
    }


def simulate(corner, netlists, settings, folder):
    """Run one corner's deck and measure every cell: {cell: figures}."""
    step = size.STEP_NS * 1e-9
    whole = middle_slew(settings) * 1e-12 / (bench.HIGH - bench.LOW)
    table = os.path.abspath(os.path.join(folder, f'{corner.name}.txt'))
    if os.path.exists(table):
        os.remove(table)
    text, events, names = deck(corner, netlists, settings, step, table)
    say(f'{corner.name}: simulating {len(netlists)} cells, {len(next(iter(events.values())))} input events each')
    bench.run(text, folder, corner.name)
    columns = bench.read_table(table, names)
    results = {}
    for cell in netlists:
        results[cell] = figures(columns, cell, events[cell], corner, step, whole)
        found = results[cell]
        say(f'{cell} at {corner.name}: delay {found["delay_ps"]} ps, '
            + (f'differential {found["differential_delay_ps"]} ps, skew {found["skew_ps"]} ps, '
               if 'skew_ps' in found else '')
            + f'input {found["input_cap_ff"]} fF ({found["input_cap_pin"]}), energy {found["energy_fj"]} fJ, '
            f'{COMMON_LOAD_FF:g} fF delay {found["common_load_delay_ps"]} ps')
    return results


# area, commit and report

def commit():
    """The commit of the tree, with a word where the code differs from it."""
    try:
        done, changed = record.git_state()
    except OSError:
        return 'uncommitted'
    if done.returncode != 0 or not done.stdout.strip():
        return 'uncommitted'
    return done.stdout.strip() + (' with uncommitted changes' if changed.returncode or changed.stdout.strip() else '')


def number(value, digits):
    return 'n/a' if value is None else f'{value:.{digits}f}'


def report(data):
    lines = ['# DCVSL cells against the kit', '',
             f'This report was written at commit {data["commit"]} by `{data["command"]}`, which you can run again '
             'from the project root.', '',
             f'Every cell is simulated in one ngspice session a corner, on the netlist that `signoff extract` writes '
             f'with wire resistance. The inputs are straight ramps of {data["bench"]["slew_ps"]} ps (20 to 80%), and '
             f'a complementary input switches together with its rail. Each input switches both ways at every level of '
             f'the other input. In the FO4 bench each output drives the first input of {data["bench"]["fanout"]} '
             f'copies of the same cell and {data["bench"]["wire_ff"]} fF of wire. A second instance of each cell '
             f'drives {data["bench"]["common_load_ff"]:g} fF on every output.', '',
             'The delay is the worst 50% delay over every event that switches an output. For the dual-rail cells the '
             'differential delay runs from the input crossing to the crossing of Y and YB, and the skew is the '
             'difference of their 50% crossings. The input capacitance is the largest over the pins of the charge '
             'that the pin\'s source delivers, averaged over its rise and fall at the same other input and divided by '
             'vdd. The energy is the charge taken from the cell\'s own VPWR and VPB supply over one event, times '
             'vdd, averaged over the events that switch an output. It contains the charging of the fanout inputs and '
             'the wire, the short-circuit current and the leakage over the event, but not the charge of the input '
             'sources. Note that a dual-rail cell charges one of its outputs on every such event, and a single-rail '
             'cell on every second one.', '']
    heads = ['Cell', 'Delay (ps)', 'Differential delay (ps)', 'Skew (ps)', 'Input capacitance (fF)',
             'Energy (fJ)', f'Delay at {data["bench"]["common_load_ff"]:g} fF (ps)', 'Area (um2)']
    for corner, about in data['corners'].items():
        lines += [f'## {corner}', '', f'Process {about["process"]}, {about["vdd"]:g} V, {about["temp"]:g} C.', '',
                  '| ' + ' | '.join(heads) + ' |', '|' + '---|' * len(heads)]
        for cell, entry in data['cells'].items():
            found = entry['corners'][corner]
            lines.append('| ' + ' | '.join([
                cell, number(found['delay_ps'], 1), number(found.get('differential_delay_ps'), 1),
                number(found.get('skew_ps'), 1), number(found['input_cap_ff'], 2), number(found['energy_fj'], 1),
                number(found['common_load_delay_ps'], 1), number(entry['area_um2'], 2)]) + ' |')
        lines.append('')
    return '\n'.join(lines)


def compare(template_path, limits, out, command):
    tech = templates.load(template_path)
    settings = bench.timing(tech)
    corners = bench.corners(limits)
    icor_cells = [f'{tech.library}__{name}' for name in ICOR]
    names = icor_cells + list(KIT)
    os.makedirs(out, exist_ok=True)

    # extract every cell with wire resistance
    say(f'extracting {", ".join(names)}')
    config = extraction_config(os.path.join(out, 'extract.toml'), limits, tech.library, icor_cells, list(KIT))
    netlists = extract(config, names, os.path.join(out, 'extracted'))

    # read the areas before the long part
    pdk = os.environ.get('PDK_ROOT')
    if not pdk:
        raise CompareError('PDK_ROOT is not set')
    areas = {cell: characterise.area(os.path.join('build', tech.library, 'lef', f'{cell}.lef'), cell)
             for cell in icor_cells}
    areas.update({cell: characterise.area(os.path.join(pdk, KIT_LEF), cell) for cell in KIT})

    # simulate both corners side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        running = {corner.name: pool.submit(simulate, corner, netlists, settings, os.path.join(out, corner.name))
                   for corner in corners}
        results = {name: job.result() for name, job in running.items()}

    data = {
        'command': command,
        'commit': commit(),
        'bench': {'slew_ps': middle_slew(settings), 'fanout': settings['fanout'], 'wire_ff': settings['wire_ff'],
                  'common_load_ff': COMMON_LOAD_FF, 'step_ns': size.STEP_NS},
        'corners': {corner.name: {'process': corner.process, 'vdd': corner.vdd, 'temp': corner.temp}
                    for corner in corners},
        'cells': {cell: {'area_um2': areas[cell], 'netlist': os.path.relpath(netlists[cell]),
                         'corners': {name: results[name][cell] for name in results}} for cell in names},
    }
    with open(os.path.join(out, 'comparison.json'), 'w') as handle:
        json.dump(data, handle, indent=1)
        handle.write('\n')
    with open(os.path.join(out, 'comparison.md'), 'w') as handle:
        handle.write(report(data))
    say(f'wrote {os.path.join(out, "comparison.json")} and {os.path.join(out, "comparison.md")}')
    return data


# agreement with the sizing table

def read_json(path, what):
    try:
        return size.read_json(path, what)
    except size.SizeError as error:
        raise CompareError(str(error)) from error


def value(entry, key, what):
    found = entry.get(key) if isinstance(entry, dict) else None
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
        raise CompareError(f'{what} is missing or not a number')
    return float(found)


def allowed(expected):
    return max(RELATIVE * abs(expected), ABSOLUTE_PS)


def check(comparison_path, table_path):
    """Each corner's differential delay and skew of the sized cell against the table's; the lines to print and the
    failures."""
    data = read_json(comparison_path, 'comparison')
    table = read_json(table_path, 'sizing table')
    if not (isinstance(data, dict) and isinstance(data.get('cells'), dict) and isinstance(data.get('corners'), dict)):
        raise CompareError(f'the comparison {comparison_path} has no cells or no corners')
    if not isinstance(table, dict) or not isinstance(table.get('points'), list) or 'cell' not in table:
        raise CompareError(f'the sizing table {table_path} has no cell or no points')
    cell = table['cell']
    rows = [row for row in table['points'] if isinstance(row, dict) and row.get('point') == table.get('choice')]
    if len(rows) != 1:
        raise CompareError(f'the sizing table of {cell} has no single row for its choice {table.get("choice")}')
    row = rows[0]
    ours = [name for name in data['cells'] if label(name) == cell]
    if not ours:
        raise CompareError(f'the comparison has no cell {cell}')
    entry = data['cells'][ours[0]].get('corners') if isinstance(data['cells'][ours[0]], dict) else None
    if not isinstance(entry, dict):
        raise CompareError(f'the comparison has no corners of {cell}')

    # the conditions must be the sweep's
    for key in ('fanout', 'wire_ff', 'slew_ps'):
        theirs = value(table.get('bench'), key, f'the sizing table\'s bench {key}')
        mine = value(data.get('bench'), key, f'the comparison\'s bench {key}')
        if not math.isclose(theirs, mine):
            raise CompareError(f'the benches differ in {key}: {mine:g} in this bench, {theirs:g} in the sizing table')

    # check every corner of either file
    lines, failures = [], []
    corners = set(data['corners'])
    for key in ('delay_ps', 'skew_ps'):
        corners |= set(row[key]) if isinstance(row.get(key), dict) else set()
    for corner in sorted(corners):
        found = entry.get(corner)
        for figure, key in (('differential_delay_ps', 'delay_ps'), ('skew_ps', 'skew_ps')):
            mine = value(found, figure, f'the comparison\'s {figure} of {cell} at {corner}')
            theirs = value(row.get(key), corner, f'the sizing table\'s {key} of {cell} at {corner}')
            limit = allowed(theirs)
            line = (f'{cell} {figure} at {corner}: {mine:g} ps in this bench, {theirs:g} ps in the sizing table, '
                    f'{abs(mine - theirs):.2f} ps apart, {limit:.2f} ps allowed')
            lines.append(line)
            if abs(mine - theirs) > limit:
                failures.append(line)
    return lines, failures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog='icor.compare')
    commands = parser.add_subparsers(dest='command', required=True)
    step = commands.add_parser('run', help='simulate the DCVSL cells and the kit cells and write the comparison')
    step.add_argument('--template', required=True)
    step.add_argument('--limits', required=True, help='the locked limits file, for the corners and the extraction')
    step.add_argument('folder')
    step = commands.add_parser('check', help='compare the sized cell with the sizing table')
    step.add_argument('comparison')
    step.add_argument('table')
    args = parser.parse_args(argv)

    try:
        if args.command == 'run':
            compare(args.template, args.limits, args.folder, shlex.join(['python', '-m', 'icor.compare', *argv]))
            return 0
        lines, failures = check(args.comparison, args.table)
    except (CompareError, bench.BenchError, cells.CellError, characterise.CharacteriseError, size.SizeError,
            templates.TemplateError) as error:
        print(f'icor.compare: {error}', file=sys.stderr)
        return 1
    for line in lines:
        say(line)
    if failures:
        print(f'icor.compare: {len(failures)} of {len(lines)} figures differ from the sizing table by more than '
              f'{RELATIVE:.0%} or {ABSOLUTE_PS:g} ps', file=sys.stderr)
        return 1
    say(f'the bench agrees with the sizing table within {RELATIVE:.0%} or {ABSOLUTE_PS:g} ps')
    return 0


if __name__ == '__main__':
    sys.exit(main())
