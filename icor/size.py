# Exhaustive sizing of DCVSL stages on extracted netlists
import argparse
import csv
import itertools
import json
import logging
import os
import re
import subprocess
import sys
import time

import numpy as np

from icor import bench
from icor import cells
from icor import finish
from icor import netlist as netlists
from icor import place
from icor import template as templates
from icor.channel import point_name
from icor.record import provenance

POINT = re.compile(r't(\d)x(\d{3})_l(\d{3})')
STEP_NS = 3.0
SETTLE = 0.1
STATUSES = ('chosen', 'works', 'rejected', 'unroutable')


class SizeError(Exception):
    pass


def parse_point(name):
    """(tree nm, fingers, load nm) of a point name such as t2x057_l087."""
    match = POINT.fullmatch(name or '')
    if not match:
        raise SizeError(f'{name!r} is not a point name such as t2x057_l087')
    return int(match.group(2)) * 10, int(match.group(1)), int(match.group(3)) * 10


def grid(tech):
    widths = tech.widths
    return [point_name(tree, fingers, load)
            for tree, fingers, load in itertools.product(widths['tree'], widths['tree_fingers'], widths['load'])]


def drive_range(points, cell):
    """The points whose trees have as many fingers as the cell's drive."""
    drive = cells.drive(cell)
    found = [point for point in points if parse_point(point)[1] == drive]
    if not found:
        raise SizeError(f'{cell} takes the {templates.finger_words(drive)} points, and the grid has none')
    return found


def candidate_name(tech, topology, point):
    return f'{tech.library}__{topology}__{point}'


# layout and extraction of one point

def extraction_config(limits, folder, name):
    path = os.path.join(folder, 'extract.toml')
    with open(path, 'w') as handle:
        handle.write('\n'.join([
            '# extraction of one sizing candidate, written by icor.size',
            f'include = "{limits}"',
            f'name = "{name.split("__")[0]}-{os.path.basename(os.path.dirname(os.path.abspath(folder)))}-'
            f'{os.path.basename(os.path.abspath(folder))}"',
            '[library]',
            f'cells = ["{name}"]',
            f'layout = "{folder}/{{cell}}.gds"',
            f'schematic = "{folder}/{{cell}}.spice"',
            'parasitics = "rc"',
            '']))
    return path


def extract(limits, folder, name):
    """The candidate's netlist as `signoff extract` writes it, with resistance."""
    config = extraction_config(limits, folder, name)
    try:
        done = subprocess.run(['signoff', 'extract', config, name, '--to', os.path.join(folder, 'extracted')],
                              capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SizeError('signoff is not on PATH') from error
    said = (done.stdout + done.stderr).strip()
    path = os.path.join(folder, 'extracted', f'{name}.spice')
    if done.returncode != 0 or not os.path.isfile(path):
        raise SizeError(f'signoff extract failed on {name}: {said.splitlines()[-1] if said else done.returncode}')
    return path


def lay_out(template_path, limits, cell, point, schematic, paths, sources, folder):
    """Lay out, finish and extract one point; its record, unroutable with a reason where it does not route."""
    started = time.monotonic()
    tech = templates.load(template_path)
    tree, fingers, load = parse_point(point)
    if point not in grid(tech):
        raise SizeError(f'{point} is not on the width grid of {template_path}')
    topology = cells.topology(cell)
    name = candidate_name(tech, topology, point)
    os.makedirs(folder, exist_ok=True)
    record = {'point': point, 'tree_nm': tree, 'fingers': fingers, 'load_nm': load,
              'channel_nm': templates.channel(tech, tree, load), 'name': name, 'status': 'unroutable', 'reason': ''}
    spice = os.path.join(folder, f'{name}.spice')
    circuit = netlists.schematic(template_path, f'{topology}__{point}', schematic, spice, (tree, fingers, load), cell)
    record['total_width_nm'] = round(sum(device.width for device in circuit.devices) * 1000)
    record['stage'] = circuit.stage

    if not templates.channel_allows(tech, tree, load, fingers):
        record['reason'] = (f'channel rule: {record["channel_nm"]} nm between the diffusions, '
                            f'under the template\'s min_channel of {tech.min_channel[fingers]} nm '
                            f'for {templates.finger_words(fingers)} points')
        return write_record(folder, record, started)

    if not paths:
        raise SizeError(f'{point}: a sizing point is placed from a recovered path, and none is given')
    view = os.path.join(folder, 'lclayout.sp')
    netlists.write_lclayout_view(circuit, view)
    try:
        place.place(template_path, f'{topology}__{point}', view, folder, fallback=False, paths=paths,
                    sources=sources)
    except place.RouteError as error:
        record['reason'] = str(error).split(': ', 1)[-1]
    summary = read_json(os.path.join(folder, 'place.json'), 'placement summary')
    record['rows'] = {channel: '-'.join(row) for channel, row in sorted(summary.get('recovered', {}).items())}
    if record['reason']:
        return write_record(folder, record, started)
    record['attempt'] = {'candidate': summary['routed'], 'frame': summary['frame'], **summary['devices']}
    try:
        result = finish.finish(tech, os.path.join(folder, 'raw.gds'), os.path.join(folder, f'{name}.gds'), name,
                               circuit.ports)
    except finish.FinishError as error:
        record['reason'] = f'routed, but finish fails: {error}'
        return write_record(folder, record, started)
    record['sites'] = result['sites']
    record['extracted'] = os.path.relpath(extract(limits, folder, name), folder)
    record['status'] = 'routed'
    return write_record(folder, record, started)


def order(placement_path, out_path):
    """The rows of a routed placement as a paths file, for a cell that has no source cell to read back."""
    data = read_json(placement_path, 'placement')
    try:
        locations, nets = data['transistor_locations'], data['transistor_nets']
        rows = {}
        for channel, row in (('n', 0), ('p', 1)):
            placed = sorted((location[0], name) for name, location in locations.items() if location[1] == row)
            path, devices = [], []
            for number, (column, name) in enumerate(placed):
                if number and column > placed[number - 1][0] + 1:
                    path.append('0')
                    devices.append('0')
                path.append(nets[name][1])
                devices.append(name)
            rows[channel] = {'path': path, 'devices': devices}
    except (KeyError, TypeError, IndexError) as error:
        raise SizeError(f'{placement_path} is not a placement file: {error}') from error
    with open(out_path, 'w') as handle:
        json.dump({'cell': data.get('cell_name'), 'rows': rows,
                   'comment': f'rows of {placement_path}, written by icor.size order'}, handle, indent=1)
    return rows


def write_layouts(sweep, records, out_path, command):
    """One line a point: its status, sites, rows and layout time."""
    fields = ['point', 'status', 'sites', 'n_row', 'seconds', 'reason']
    with open(out_path, 'w', newline='') as handle:
        handle.write(f'# layouts of the points in {sweep}, written by icor.size layouts for {provenance(command)}\n')
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator='\n')
        writer.writeheader()
        for record in records:
            writer.writerow({'point': record['point'], 'status': record['status'], 'sites': record.get('sites', ''),
                             'n_row': record.get('rows', {}).get('n', ''), 'seconds': record.get('seconds', ''),
                             'reason': record['reason']})
    total = sum(record.get('seconds', 0) for record in records)
    print(f'icor.size: {out_path}: {len(records)} points, {sum(r["status"] == "routed" for r in records)} routed, '
          f'{total:.0f} s of layout in all')


def write_record(folder, record, started=None):
    if started is not None:
        record['seconds'] = round(time.monotonic() - started, 1)
    with open(os.path.join(folder, 'candidate.json'), 'w') as handle:
        json.dump(record, handle, indent=1, sort_keys=True)
    return record


def read_json(path, what):
    if not os.path.isfile(path):
        raise SizeError(f'no {what} at {path}')
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SizeError(f'cannot read the {what} {path}: {error}') from error


def read_candidates(sweep, points):
    records = []
    for point in points:
        record = read_json(os.path.join(sweep, point, 'candidate.json'), 'candidate record')
        if record.get('point') != point or record.get('status') not in ('routed', 'unroutable'):
            raise SizeError(f'{sweep}/{point}/candidate.json is not the record of {point}')
        records.append(record)
    return records


# the bench

def node(name):
    return name.lower()


def instance(label, ports, wiring, subckt):
    missing = [port for port in ports if port not in wiring]
    if missing:
        raise SizeError(f'{subckt}: no connection for {", ".join(missing)}')
    return f'x{label} ' + ' '.join(wiring[port] for port in ports) + f' {subckt}'


def supplies():
    return {'VPWR': 'vpwr', 'VPB': 'vpwr', 'VGND': '0', 'VNB': '0'}


def deck(cell, corner, netlists_by_label, inputs, functions, fanout, wire_ff, slew_ps, table_path, load=None):
    """One transient of every candidate side by side, with shared input ramps; the deck and its events.

    Each output drives fanout copies of the netlist load, or of the
    candidate itself where load is None.
    """
    step = STEP_NS * 1e-9
    events = cells.events(inputs, step, step / 3)
    stop = events[-1][0] + step
    wired, others = cells.fanout(inputs, functions)
    lines = [f'* sizing bench of {cell} at {corner.name}, written by icor.size', *bench.header(corner)]
    included = [os.path.abspath(path) for path in netlists_by_label.values()]

    # Include the load once only, because ngspice keeps the first of two subcircuits with one name.
    if load and os.path.abspath(load) not in included:
        included.append(os.path.abspath(load))
    lines += [f'.include {path}' for path in included]
    loading = bench.subckt_ports(load) if load else None
    lines.append(f'vsupply vpwr 0 {corner.vdd:g}')
    start = events[0][2]
    for name in inputs:
        times = [time for time, group, _, _ in events if name in group]
        lines.append(bench.pwl(node(name), node(name), bench.ramp(times, start[name], corner.vdd, slew_ps * 1e-12)))
    lines += ['vlow low 0 0', f'vhigh high 0 {corner.vdd:g}']
    probes = [f'v({node(name)})' for name in inputs]
    for label, path in netlists_by_label.items():
        subckt, ports = bench.subckt_ports(path)
        outputs = {name: f'{label}_{node(name)}' for name in functions}
        lines.append(instance(f'{label}_dut', ports, {**supplies(), **{name: node(name) for name in inputs}, **outputs},
                              subckt))
        load_subckt, load_ports = loading or (subckt, ports)
        for copy in range(fanout):
            wiring = {**supplies(), **{wired[name]: outputs[name] for name in wired},
                      **{name: 'high' if level else 'low' for name, level in others.items()},
                      **{name: f'{label}_load{copy}_{node(name)}' for name in functions}}
            lines.append(instance(f'{label}_load{copy}', load_ports, wiring, load_subckt))
        lines += [f'cwire_{label}_{node(name)} {outputs[name]} 0 {wire_ff:g}f' for name in functions]
        probes += [f'v({outputs[name]})' for name in sorted(functions)]
    # The step bound sets the run time; 10 ps moved no delay or skew of the sweep by 0.2% from 5 ps.
    lines += ['.control', 'set wr_singlescale', 'set wr_vecnames', f'tran 5p {stop:.6g} 0 10p',
              f'wrdata {table_path} ' + ' '.join(probes), 'quit', '.endc', '.end', '']
    return '\n'.join(lines), events


def measure(columns, label, functions, events, vdd, step):
    """Worst delay and skew of one candidate over the switching events, or the reason it fails to switch."""
    time = columns['time']
    wave = {name: columns[f'v({label}_{node(name)})'] for name in functions}
    delays, skews = [], []
    for at, group, before, after in events:
        expected = {name: cells.evaluate(function, after) for name, function in functions.items()}
        settled = at + step * (1 - SETTLE)
        for name, level in expected.items():
            volts = float(np.interp(settled, time, wave[name]))
            if abs(volts - level * vdd) > SETTLE * vdd:
                return {'works': False, 'reason': f'{name} has not settled at {level} {step * (1 - SETTLE) * 1e9:g} ns '
                        f'after {group[0]} {"rises" if after[group[0]] else "falls"} with {describe(before, group)}'}
        moved = [name for name in functions if cells.evaluate(functions[name], before) != expected[name]]
        if not moved:
            continue
        end = at + step * (1 - SETTLE)
        half = {name: bench.crossings(time, wave[name], vdd / 2, bool(expected[name]), at - step / 10, end)
                for name in moved}
        if any(not found for found in half.values()):
            lost = next(name for name, found in half.items() if not found)
            return {'works': False, 'reason': f'{lost} never crosses mid-rail after {group[0]} switches with '
                    f'{describe(before, group)}'}
        if set(functions) == {'Y', 'YB'}:
            cross = bench.crossings(time, wave['Y'] - wave['YB'], 0.0, bool(expected['Y']), at - step / 10, end)
            if not cross:
                return {'works': False, 'reason': f'Y and YB never cross after {group[0]} switches with '
                        f'{describe(before, group)}'}
            delays.append(cross[0] - at)
            skews.append(abs(half['Y'][0] - half['YB'][0]))
        else:
            delays.append(min(found[0] for found in half.values()) - at)
    if not delays:
        raise SizeError('no event of the bench switches an output')
    return {'works': True, 'reason': '', 'delay_ps': round(max(delays) * 1e12, 1),
            'skew_ps': round(max(skews) * 1e12, 1) if skews else 0.0}


def describe(levels, group):
    others = [f'{name}={level}' for name, level in sorted(levels.items()) if name not in group]
    return ' '.join(others) or 'no other input'


def bench_load(tech, cell, sweep, loaded_by=None):
    """Copies on each output, wire in fF, the netlist that loads the outputs (None for the candidate's own) and
    the load as the table records it.

    A drive-1 cell drives copies of its own input pair. A cell of drive N
    drives N times as many copies of the chosen drive-1 cell of its
    topology, named by the drive-1 table loaded_by, and N times the wire.
    """
    settings = bench.timing(tech)
    drive = cells.drive(cell)
    if drive == 1:
        if loaded_by:
            raise SizeError(f'{cell} drives copies of its own input pair, so it takes no --loaded-by table')
        return settings['fanout'], settings['wire_ff'], None, 'own input'

    # read the choice of the drive-1 table
    topology = cells.topology(cell)
    loader = f'{topology}_1'
    if not loaded_by:
        raise SizeError(f'{cell} drives copies of the chosen {loader}, and no --loaded-by table names it')
    table = read_json(loaded_by, 'sizing table')
    owner = table.get('cell') if isinstance(table, dict) else None
    if owner != loader:
        raise SizeError(f'the --loaded-by table {loaded_by} sizes {owner}, and {cell} is loaded by {loader}')
    choice = table.get('choice')
    fingers = parse_point(choice)[1]
    if fingers != 1:
        raise SizeError(f'{loaded_by} chooses {choice}, which is not a one-finger point')

    # find its extracted netlist in the sweep
    path = os.path.join(sweep, choice, 'candidate.json')
    record = read_json(path, 'candidate record') if os.path.isfile(path) else {}
    netlist = os.path.join(sweep, choice, record['extracted']) if record.get('extracted') else ''
    if record.get('point') != choice or record.get('status') != 'routed' or not os.path.isfile(netlist):
        raise SizeError(f'{choice}, the choice of {loaded_by}, has no extracted netlist in {sweep}')
    return (settings['fanout'] * drive, round(settings['wire_ff'] * drive, 6), netlist,
            {'cell': loader, 'point': choice})


def prepare_bench(template_path, limits, corner_name, cell, sweep, points, folder, loaded_by=None):
    """The deck of one corner over the routed points of the cell's range, with what reading its waves needs."""
    tech = templates.load(template_path)
    settings = bench.timing(tech)
    corner = bench.corner(limits, corner_name)
    inputs, functions = cells.logic(cell)
    fanout, wire_ff, load, loader = bench_load(tech, cell, sweep, loaded_by)
    records = read_candidates(sweep, drive_range(points, cell))
    routed = {record['point']: os.path.join(sweep, record['point'], record['extracted'])
              for record in records if record['status'] == 'routed'}
    if not routed:
        raise SizeError(f'no candidate of {sweep} with the fingers of {cell} routed')
    labels = {f'c{number}': point for number, point in enumerate(routed)}
    table = os.path.join(folder, f'{corner.name}.txt')
    slew = settings['slews_ps'][len(settings['slews_ps']) // 2]
    text, events = deck(cell, corner, {label: routed[point] for label, point in labels.items()}, inputs, functions,
                        fanout, wire_ff, slew, os.path.abspath(table), load)
    return {'deck': text, 'events': events, 'labels': labels, 'corner': corner, 'functions': functions,
            'table': table, 'fanout': fanout, 'wire_ff': wire_ff, 'slew_ps': slew, 'loaded_by': loader}


def run_bench(template_path, limits, corner_name, cell, sweep, points, out_path, folder, loaded_by=None):
    """Simulate every routed candidate of the cell's range at one corner in one ngspice session."""
    prepared = prepare_bench(template_path, limits, corner_name, cell, sweep, points, folder, loaded_by)
    corner, labels, functions, events = (prepared[key] for key in ('corner', 'labels', 'functions', 'events'))
    table = prepared['table']
    if os.path.exists(table):
        os.remove(table)
    loader = prepared['loaded_by']
    print(f'icor.size: {cell} at {corner.name}: {len(labels)} candidates, {len(events)} input events, '
          f'{prepared["fanout"]} copies of '
          f'{"its own input pair" if loader == "own input" else loader["cell"] + " " + loader["point"]} '
          f'and {prepared["wire_ff"]:g} fF on each output')
    bench.run(prepared['deck'], folder, corner.name)
    probes = [f'v({label}_{node(name)})' for label in labels for name in functions]
    columns = bench.read_table(table, probes)
    results = {}
    for label, point in labels.items():
        results[point] = measure(columns, label, functions, events, corner.vdd, STEP_NS * 1e-9)
        found = results[point]
        print(f'icor.size: {cell} {point} at {corner.name}: ' +
              (f'delay {found["delay_ps"]} ps, skew {found["skew_ps"]} ps' if found['works'] else found['reason']))
    data = {'cell': cell, 'corner': corner.name, 'fingers': cells.drive(cell), 'fanout': prepared['fanout'],
            'slew_ps': prepared['slew_ps'], 'wire_ff': prepared['wire_ff'], 'loaded_by': loader, 'results': results}
    with open(out_path, 'w') as handle:
        json.dump(data, handle, indent=1, sort_keys=True)
    return data


# the choice

def choose(rows, band):
    """The least worst delay; within the band above it the least skew, then the fewest sites, then the least width."""
    working = [row for row in rows if row['status'] in ('works', 'chosen')]
    if not working:
        raise SizeError('no candidate routes and switches at every corner')
    least = min(row['worst_delay_ps'] for row in working)
    near = [row for row in working if row['worst_delay_ps'] <= least * (1 + band)]
    return min(near, key=lambda row: (row['worst_skew_ps'], row['sites'], row['total_width_nm'], row['point']))


def table_rows(records, results):
    """One row a point, from its layout record and the bench results of every corner."""
    rows = []
    for record in records:
        row = {key: record[key] for key in ('point', 'tree_nm', 'fingers', 'load_nm', 'channel_nm', 'total_width_nm')}
        row.update(sites=record.get('sites'), status=record['status'], reason=record['reason'], delay_ps={},
                   skew_ps={})
        if record.get('attempt') is not None:
            row['attempt'] = record['attempt']
        if record['status'] == 'routed':
            row['status'] = 'works'
            for corner, data in results.items():
                found = data['results'].get(record['point'])
                if not isinstance(found, dict) or 'works' not in found:
                    raise SizeError(f'the bench at {corner} has no result for {record["point"]}')
                if not found['works']:
                    row['status'] = 'rejected'
                    row['reason'] = f'fails to switch at {corner}: {found["reason"]}'
                    continue
                try:
                    row['delay_ps'][corner] = float(found['delay_ps'])
                    row['skew_ps'][corner] = float(found['skew_ps'])
                except (KeyError, TypeError, ValueError) as error:
                    raise SizeError(f'the bench at {corner} gives no delay and skew for {record["point"]}') from error
            if row['status'] == 'works':
                row['worst_delay_ps'] = max(row['delay_ps'].values())
                row['worst_skew_ps'] = max(row['skew_ps'].values())
        rows.append(row)
    return rows


def write_table(template_path, cell, circuit_cell, sweep, points, result_paths, out_path, loaded_by=None):
    """The sizing table of the cell over the points of its drive's range, with its choice."""
    tech = templates.load(template_path)
    fanout, wire_ff, _, loader = bench_load(tech, cell, sweep, loaded_by)
    records = read_candidates(sweep, drive_range(points, cell))

    # check that every bench ran under the load of this table
    results = {}
    for path in result_paths:
        data = read_json(path, 'bench result')
        if data.get('cell') != cell or not isinstance(data.get('results'), dict):
            raise SizeError(f'{path} is not a bench result of {cell}')
        ran = {key: data.get(key) for key in ('fanout', 'wire_ff', 'loaded_by')}
        expected = {'fanout': fanout, 'wire_ff': wire_ff, 'loaded_by': loader}
        if ran != expected:
            raise SizeError(f'the bench {path} ran with {json.dumps(ran, sort_keys=True)}, and the table of {cell} '
                            f'takes {json.dumps(expected, sort_keys=True)}')
        results[data['corner']] = data
    if not results:
        raise SizeError(f'no bench result of {cell} is given')

    rows = table_rows(records, results)
    stages = {json.dumps(record['stage'], sort_keys=True) for record in records}
    if len(stages) != 1:
        raise SizeError(f'the candidates of {sweep} do not size one set of devices')
    chosen = choose(rows, tech.sizing_band)
    chosen['status'] = 'chosen'
    first = next(iter(results.values()))
    table = {
        'cell': cell,
        'circuit': circuit_cell,
        'topology': cells.topology(cell),
        'fingers': cells.drive(cell),
        'comment': f'written by icor.size from the sweep in {sweep}; make views commits it',
        'bench': {'fanout': fanout, 'wire_ff': wire_ff, 'slew_ps': first['slew_ps'], 'loaded_by': loader,
                  'step_ns': STEP_NS, 'corners': sorted(results)},
        'rule': f'least worst delay over the corners; within {tech.sizing_band:.0%} of it the least worst skew, '
                'then the fewest sites, then the least total width',
        'choice': chosen['point'],
        'stage': records[0]['stage'],
        'points': rows,
    }
    with open(out_path, 'w') as handle:
        json.dump(table, handle, indent=1, sort_keys=True)
        handle.write('\n')
    return table


def read_table(path, cell):
    table = read_json(path, 'sizing table')
    if not isinstance(table, dict) or table.get('cell') != cell:
        raise SizeError(f'{path} is not the sizing table of {cell}')
    if not isinstance(table.get('circuit'), str) or not table['circuit']:
        raise SizeError(f'{path} names no circuit')
    parse_point(table.get('choice'))
    stage = table.get('stage')
    if (not isinstance(stage, dict) or set(stage) != {'tree', 'loads'}
            or not all(isinstance(names, list) and names and all(isinstance(name, str) for name in names)
                       for names in stage.values())):
        raise SizeError(f'{path} does not name the tree and load devices of its stage')
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog='icor.size')
    commands = parser.add_subparsers(dest='command', required=True)
    step = commands.add_parser('layout', help='lay out, finish and extract one point of the width grid')
    step.add_argument('--template', required=True)
    step.add_argument('--limits', required=True, help='the locked limits file, for the extraction')
    step.add_argument('--cell', required=True, help='the drive-1 cell whose schematic and path the sweep takes')
    step.add_argument('--point', required=True)
    step.add_argument('--paths', action='append', required=True,
                      help='recovered rows of each drive of the topology; a point takes the one with its fingers')
    step.add_argument('--source', action='append', required=True, help='source netlist of each --paths')
    step.add_argument('schematic')
    step.add_argument('folder')
    step = commands.add_parser('schematic', help='netlist a sized cell for LVS at the chosen widths of its table')
    step.add_argument('--template', required=True)
    step.add_argument('--cell', required=True)
    step.add_argument('--sizing', required=True, help='sizing table of the cell')
    step.add_argument('schematic')
    step.add_argument('output')
    step = commands.add_parser('order', help='write the rows of a routed placement as a paths file')
    step.add_argument('placement')
    step.add_argument('output')
    step = commands.add_parser('layouts', help='list the layout records of a sweep with their times')
    step.add_argument('--template', required=True)
    step.add_argument('sweep')
    step.add_argument('output')
    step.add_argument('--run', required=True, help='the make command that ran the layouts, for the head line')
    step.add_argument('points', nargs='*', help='points to list (default: the whole grid)')
    loading = 'sizing table of the drive-1 cell whose chosen point loads a cell of higher drive'
    step = commands.add_parser('bench', help='simulate the routed candidates of the cell\'s range at one corner')
    step.add_argument('--template', required=True)
    step.add_argument('--limits', required=True)
    step.add_argument('--corner', required=True)
    step.add_argument('--cell', required=True)
    step.add_argument('--loaded-by', help=loading)
    step.add_argument('sweep')
    step.add_argument('output')
    step = commands.add_parser('choose', help='write the sizing table and its choice')
    step.add_argument('--template', required=True)
    step.add_argument('--cell', required=True)
    step.add_argument('--circuit', required=True)
    step.add_argument('--loaded-by', help=loading)
    step.add_argument('sweep')
    step.add_argument('results', nargs='+')
    step.add_argument('-o', '--output', required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == 'layout':
            os.makedirs(args.folder, exist_ok=True)
            logging.basicConfig(filename=os.path.join(args.folder, 'lclayout.log'), filemode='w', level=logging.INFO,
                                format='%(module)s %(levelname)s: %(message)s')
            record = lay_out(args.template, args.limits, args.cell, args.point, args.schematic, args.paths,
                             args.source, args.folder)
            print(f'icor.size: {record["name"]}: {record["status"]}'
                  + (f', {record["sites"]} sites' if record['status'] == 'routed' else f' ({record["reason"]})'))
            return 0
        if args.command == 'schematic':
            table = read_table(args.sizing, args.cell)
            circuit = netlists.schematic(args.template, args.cell, args.schematic, args.output,
                                         parse_point(table['choice']), table['circuit'], table['stage'])
            print(f'icor.size: {args.output}: {circuit.name}, {len(circuit.devices)} devices')
            return 0
        if args.command == 'order':
            rows = order(args.placement, args.output)
            print(f'icor.size: {args.output}: ' + ' / '.join(f'{channel}: {"-".join(row["path"])}'
                                                            for channel, row in rows.items()))
            return 0
        points = grid(templates.load(args.template))
        if args.command == 'layouts':
            records = read_candidates(args.sweep, args.points or points)
            write_layouts(args.sweep, records, args.output, args.run)
            return 0
        if args.command == 'bench':
            run_bench(args.template, args.limits, args.corner, args.cell, args.sweep, points, args.output,
                      os.path.join(os.path.dirname(args.output) or '.', 'bench'), args.loaded_by)
            return 0
        table = write_table(args.template, args.cell, args.circuit, args.sweep, points, args.results, args.output,
                            args.loaded_by)
    except (SizeError, bench.BenchError, cells.CellError, netlists.NetlistError, templates.TemplateError,
            place.PlaceError, finish.FinishError) as error:
        print(f'icor.size: {error}', file=sys.stderr)
        return 1
    chosen = next(row for row in table['points'] if row['point'] == table['choice'])
    counts = {status: sum(1 for row in table['points'] if row['status'] == status) for status in STATUSES}
    print(f'icor.size: {args.cell}: chose {table["choice"]}, worst delay {chosen["worst_delay_ps"]} ps, '
          f'worst skew {chosen["worst_skew_ps"]} ps, {chosen["sites"]} sites; '
          + ', '.join(f'{count} {status}' for status, count in counts.items()))
    return 0


if __name__ == '__main__':
    sys.exit(main())
