# Diffusion rows read back from a finished cell
import argparse
import json
import os
import re
import shutil
import subprocess
import sys

import klayout.db as db

from icor import netlist as netlists
from icor import template as templates

BREAK = '0'
CHANNELS = ('n', 'p')
DIFFUSION = (65, 20)
RECORD_KEYS = ('name', 'channel', 'x', 'y', 'gate', 'terminals', 'region')
SIDES = ('left', 'right')


class EulerError(Exception):
    pass


def _channel(model, where):
    if 'nfet' in model:
        return 'n'
    if 'pfet' in model:
        return 'p'
    raise EulerError(f'{where}: model {model} is neither an nfet nor a pfet')


def _unit(words, where, style):
    """nm per .ext unit from the scale line."""
    if len(words) != 4:
        raise EulerError(f'{where}: the scale line needs three numbers')
    try:
        linear = float(words[3])
    except ValueError as error:
        raise EulerError(f'{where}: cannot read the linear scale {words[3]!r}') from error
    # The kit's ngspice styles write lengths for .option scale 1E6, so their
    # linear scale is in centimicrons times 1e6. Only the (si) style is plain.
    factor = 1.0 if '(si)' in style else 1e6
    return linear * 10 / factor


def _device(words, where):
    """Model, location and the gate and source/drain nodes of one device line."""
    if len(words) < 7 or words[1] not in ('msubckt', 'subckt', 'mosfet', 'asymmetric', 'fet'):
        raise EulerError(f'{where}: cannot read the device line')
    try:
        box = [int(word) for word in words[3:7]]
    except ValueError as error:
        raise EulerError(f'{where}: the device location is not four integers') from error
    nodes = [index for index, word in enumerate(words) if index > 6 and word.startswith('"')]
    if not nodes:
        raise EulerError(f'{where}: the device line names no nodes')

    # substrate, then gate and two terminals, each as name, length and attributes
    rest = words[nodes[0] + 1:]
    if len(rest) != 9 or not all(rest[index].startswith('"') for index in (0, 3, 6)):
        raise EulerError(f'{where}: the device line needs a gate and two terminals')
    names = [rest[index].strip('"') for index in (0, 3, 6)]
    return words[2], box, names[0], names[1:]


def read_ext(ext_path):
    """Devices of a flat .ext, with their location in nm."""
    if not os.path.isfile(ext_path):
        raise EulerError(f'no extraction at {ext_path}')
    try:
        with open(ext_path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise EulerError(f'cannot read the extraction {ext_path}: {error}') from error

    unit = None
    style = ''
    devices = []
    for number, line in enumerate(lines, 1):
        where = f'{ext_path}:{number}'
        words = re.findall(r'"[^"]*"|\S+', line)
        if not words:
            continue
        if words[0] == 'style':
            style = line
        elif words[0] == 'scale':
            unit = _unit(words, where, style)
        elif words[0] == 'use':
            raise EulerError(f'{where}: the cell places the subcell {words[1]}, and only flat cells are read back')
        elif words[0] == 'device':
            devices.append((where,) + _device(words, where))
    if unit is None:
        raise EulerError(f'{ext_path}: the extraction has no scale line')
    if not devices:
        raise EulerError(f'{ext_path}: the extraction holds no devices')

    found = []
    for where, model, box, gate, terminals in devices:
        found.append({
            'channel': _channel(model, where),
            'x': round((box[0] + box[2]) * unit / 2),
            'y': round((box[1] + box[3]) * unit / 2),
            'gate': gate,
            'terminals': terminals,
        })
    return found


def diffusions(gds_path):
    """Merged diffusion polygons, numbered from the left."""
    if not os.path.isfile(gds_path):
        raise EulerError(f'no GDS at {gds_path}')
    layout = db.Layout()
    try:
        layout.read(gds_path)
        top = layout.top_cell()
    except RuntimeError as error:
        raise EulerError(f'cannot read one top cell from {gds_path}: {error}') from error
    if top is None:
        raise EulerError(f'{gds_path} holds no cell')
    layer = layout.find_layer(*DIFFUSION)
    if layer is None:
        return [], layout.dbu
    polygons = list(db.Region(top.begin_shapes_rec(layer)).merged().each())
    polygons.sort(key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom,
                                       polygon.bbox().right, polygon.bbox().top))
    return polygons, layout.dbu


def records(ext_path, gds_path):
    """One record per extracted transistor, with the diffusion polygon under its gate."""
    devices = read_ext(ext_path)
    polygons, dbu = diffusions(gds_path)
    found = []
    for index, device in enumerate(devices, 1):
        name = f'D{index}'
        point = db.Point(round(device['x'] * 0.001 / dbu), round(device['y'] * 0.001 / dbu))
        regions = [number for number, polygon in enumerate(polygons) if polygon.inside(point)]
        if not regions:
            raise EulerError(f'{ext_path}: the gate of {name} at ({device["x"]}, {device["y"]}) nm '
                             f'lies outside every diffusion of {gds_path}')
        found.append(dict(name=name, **device, region=regions[0]))
    return found


def _check_record(record, where):
    if not isinstance(record, dict) or set(record) != set(RECORD_KEYS):
        raise EulerError(f'{where}: a record needs exactly the keys {", ".join(RECORD_KEYS)}')
    terminals = record['terminals']
    names = [record['name'], record['gate']] + (terminals if isinstance(terminals, list) else [])
    numbers = [record['x'], record['y'], record['region']]
    if (record['channel'] not in CHANNELS or not isinstance(terminals, list) or len(terminals) != 2
            or not all(isinstance(name, str) and name for name in names)
            or not all(type(number) is int for number in numbers)):
        raise EulerError(f'{where}: record {record["name"]!r} has a value of the wrong kind')


def write_records(path, cell, found):
    lines = [json.dumps({key: record[key] for key in RECORD_KEYS}) for record in found]
    with open(path, 'w') as handle:
        handle.write(f'{{"cell": {json.dumps(cell)}, "records": [\n  ' + ',\n  '.join(lines) + '\n]}\n')


def _load(path, what):
    if not os.path.isfile(path):
        raise EulerError(f'no {what} file at {path}')
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise EulerError(f'cannot read the {what} in {path}: {error}') from error


def read_records(path):
    data = _load(path, 'records')
    if not isinstance(data, dict) or not isinstance(data.get('cell'), str) or not isinstance(data.get('records'), list):
        raise EulerError(f'{path}: records file needs a cell name and a list of records')
    if not data['records']:
        raise EulerError(f'{path}: records file lists no devices')
    for record in data['records']:
        _check_record(record, path)
    names = [record['name'] for record in data['records']]
    if len(set(names)) != len(names):
        raise EulerError(f'{path}: a record name is used twice')
    return data['records']


def _describe(record):
    first, second = record['terminals']
    return (f'{record["name"]} ({record["channel"]} device at x {record["x"]} nm, '
            f'gate {record["gate"]}, terminals {first} and {second})')


def match(found, circuit):
    """Schematic device of every extracted record, under one consistent net mapping."""
    ports = set(circuit.ports)
    for channel in CHANNELS:
        layout = sum(record['channel'] == channel for record in found)
        schematic = sum(device.channel == channel for device in circuit.devices)
        if layout != schematic:
            raise EulerError(f'{circuit.name}: {channel} devices differ in number, '
                             f'{layout} in the layout and {schematic} in the schematic')

    # place the records left to right and try schematic devices by name
    order = sorted(found, key=lambda record: (record['channel'], record['x'], record['y'], record['name']))
    candidates = sorted(circuit.devices, key=lambda device: device.name)

    # name a record that no device can take under any mapping of internal nets
    def fits(layout, schematic):
        return layout == schematic if layout in ports or schematic in ports else True

    for record in order:
        first, second = record['terminals']
        if not any(device.channel == record['channel'] and fits(record['gate'], device.gate)
                   and ((fits(first, device.drain) and fits(second, device.source))
                        or (fits(first, device.source) and fits(second, device.drain)))
                   for device in candidates):
            raise EulerError(f'{circuit.name}: extracted device {_describe(record)} has no partner in the schematic')

    forward = {port: port for port in ports}
    backward = dict(forward)
    used = set()
    chosen = {}
    deepest = 0

    def bind(pairs):
        added = []
        for layout, schematic in pairs:
            if layout in forward or schematic in backward:
                if forward.get(layout) != schematic or backward.get(schematic) != layout:
                    for name in added:
                        del backward[forward.pop(name)]
                    return None
                continue
            forward[layout] = schematic
            backward[schematic] = layout
            added.append(layout)
        return added

    def place(depth):
        nonlocal deepest
        if depth == len(order):
            return True
        deepest = max(deepest, depth)
        record = order[depth]
        tried = set()
        for device in candidates:
            if device.name in used or device.channel != record['channel']:
                continue

            # skip a device that is interchangeable with one already tried
            shape = (device.gate, tuple(sorted((device.drain, device.source))))
            if shape in tried:
                continue
            tried.add(shape)

            first, second = record['terminals']
            for drain, source in ((device.drain, device.source), (device.source, device.drain)):
                added = bind([(record['gate'], device.gate), (first, drain), (second, source)])
                if added is None:
                    continue
                used.add(device.name)
                chosen[record['name']] = device
                if place(depth + 1):
                    return True
                used.discard(device.name)
                del chosen[record['name']]
                for name in added:
                    del backward[forward.pop(name)]
        return False

    if not place(0):
        record = order[deepest]
        raise EulerError(f'{circuit.name}: extracted device {_describe(record)} has no partner in the schematic')
    return chosen, dict(forward)


def paths(found, matched):
    """Gates of each row from left to right, with a break between different diffusions.

    Magic lists the two terminals of a device with a vertical gate from
    left to right, so each entry also gives the net of the diffusion on
    either side of its gate. Neighbours on one diffusion must face one net.
    """
    names, nets = matched
    rows = {}
    for channel in CHANNELS:
        row = sorted((record for record in found if record['channel'] == channel),
                     key=lambda record: (record['x'], record['y'], record['name']))
        entries = []
        for index, record in enumerate(row):
            if record['name'] not in names:
                raise EulerError(f'record {record["name"]} has no schematic device')
            unmapped = [net for net in record['terminals'] if net not in nets]
            if unmapped:
                raise EulerError(f'record {record["name"]}: net {unmapped[0]} has no schematic net')
            left, right = (nets[net] for net in record['terminals'])
            if index and record['region'] != row[index - 1]['region']:
                entries.append(BREAK)
            elif index and entries[-1]['right'] != left:
                raise EulerError(f'{_describe(row[index - 1])} and {_describe(record)} share a diffusion '
                                 f'but do not face one net')
            device = names[record['name']]
            entries.append({'device': device.name, 'gate': device.gate, 'left': left, 'right': right})
        rows[channel] = entries
    return rows


def write_paths(path, cell, rows):
    written = {}
    for channel in CHANNELS:
        gates = []
        devices = []
        lefts = []
        rights = []
        for entry in rows[channel]:
            # write a break into every list at once
            if entry == BREAK:
                gates.append(BREAK)
                devices.append(BREAK)
                lefts.append(BREAK)
                rights.append(BREAK)
            else:
                gates.append(entry['gate'])
                devices.append(entry['device'])
                lefts.append(entry['left'])
                rights.append(entry['right'])
        written[channel] = {'path': gates, 'devices': devices, 'left': lefts, 'right': rights}
    with open(path, 'w') as handle:
        json.dump({'cell': cell, 'rows': written}, handle, indent=1)
        handle.write('\n')


def read_paths(path):
    """Rows of a paths file, in the form that paths() returns."""
    data = _load(path, 'paths')
    if not isinstance(data, dict) or not isinstance(data.get('rows'), dict):
        raise EulerError(f'{path}: paths file needs its rows')
    rows = {}
    for channel in CHANNELS:
        row = data['rows'].get(channel)
        if (not isinstance(row, dict) or not isinstance(row.get('path'), list)
                or not isinstance(row.get('devices'), list) or len(row['path']) != len(row['devices'])):
            raise EulerError(f'{path}: {channel} row needs a path and a device list of one length')
        if not all(isinstance(row.get(side), list) and len(row[side]) == len(row['path']) for side in SIDES):
            raise EulerError(f'{path}: {channel} row needs the facing nets, a left and a right list as long as '
                             f'its path')
        entries = []
        for gate, device, left, right in zip(row['path'], row['devices'], row['left'], row['right']):
            words = (gate, device, left, right)
            if len({word == BREAK for word in words}) != 1 or not all(isinstance(word, str) and word for word in words):
                raise EulerError(f'{path}: {channel} row has a break in only some of its lists, or an entry '
                                 f'that is not a name')
            entries.append(BREAK if device == BREAK else {'device': device, 'gate': gate, 'left': left, 'right': right})
        rows[channel] = entries
    return rows


def compacted(rows):
    """The rows with every break closed whose two facing nets are one net, and the count closed."""
    closed = 0
    found = {}
    for channel, row in rows.items():
        entries = []
        for index, entry in enumerate(row):
            inside = 0 < index < len(row) - 1 and BREAK not in (row[index - 1], row[index + 1])
            if entry == BREAK and inside and row[index - 1]['right'] == row[index + 1]['left']:
                closed += 1
                continue
            entries.append(entry)
        found[channel] = entries
    return found, closed


def _ways(devices):
    """Every right-facing net that an unbroken run can end on, with the left and right net of each device."""
    ways = {}
    for index, device in enumerate(devices):
        step = {}
        for left, right in ((device.source, device.drain), (device.drain, device.source)):
            if not index:
                step.setdefault(right, [(left, right)])
            elif left in ways:
                step.setdefault(right, ways[left] + [(left, right)])
        if not step:
            return None, index
        ways = step
    return ways, len(devices)


def _oriented(channel, devices, cell):
    """Left and right net of each device of one unbroken run, so that neighbours face one net."""
    ways, reached = _ways(devices)
    if ways is not None:
        return min(ways.items())[1] if ways else []

    # name the first pair at which a break would leave two legal runs
    pair = devices[reached - 1], devices[reached]
    for index in range(1, len(devices)):
        if _ways(devices[:index])[0] and _ways(devices[index:])[0]:
            pair = devices[index - 1], devices[index]
            break
    first, second = pair
    if not {first.drain, first.source} & {second.drain, second.source}:
        raise EulerError(f'{cell} {channel} row: {first.name} and {second.name} share no diffusion net, '
                         f'so a diffusion break is missing')
    run = ', '.join(device.name for device in devices[:-1]) + f' and {devices[-1].name}'
    raise EulerError(f'{cell} {channel} row: {run} cannot all face their neighbours on one net, so a '
                     f'diffusion break is missing, as between {first.name} and {second.name}')


def orient(rows, circuit):
    """Each row as (device, left net, right net), None for a break.

    Neighbours without a break between them must face one source or drain
    net, and every device of the circuit must stand in exactly one row.
    """
    devices = {device.name: device for device in circuit.devices}
    seen = set()
    oriented = {}
    for channel in CHANNELS:
        runs = [[]]
        for entry in rows.get(channel, []):
            if entry == BREAK:
                runs.append([])
                continue
            name = entry['device']
            if name not in devices:
                raise EulerError(f'{circuit.name} {channel} row: {name} is not a device of the schematic')
            if name in seen:
                raise EulerError(f'{circuit.name} {channel} row: {name} is placed twice')
            seen.add(name)
            if devices[name].channel != channel:
                raise EulerError(f'{circuit.name} {channel} row: {name} is a {devices[name].channel} device')
            facing = {entry.get('left'), entry.get('right')}
            if facing != {devices[name].source, devices[name].drain}:
                raise EulerError(f'{circuit.name} {channel} row: {name} faces {" and ".join(sorted(map(str, facing)))}, '
                                 f'which are not its source and drain')
            runs[-1].append(devices[name])
        row = []
        for run in runs:
            if row:
                row.append(None)
            nets = _oriented(channel, run, circuit.name)
            row += [(device, left, right) for device, (left, right) in zip(run, nets)]
        oriented[channel] = row
    missing = sorted(set(devices) - seen)
    if missing:
        raise EulerError(f'{circuit.name}: no row holds {", ".join(missing)}')
    return oriented


def check(rows, circuit):
    orient(rows, circuit)


def extract(kit, gds, cell, folder):
    """Run Magic on one cell and return the path of its .ext."""
    rcfile = os.path.join(os.environ.get('PDK_ROOT', ''), kit, 'libs.tech', 'magic', f'{kit}.magicrc')
    if not os.path.isfile(rcfile):
        raise EulerError(f'no Magic rc file at {rcfile}')
    if shutil.which('magic') is None:
        raise EulerError('magic is not on PATH')
    if not os.path.isfile(gds):
        raise EulerError(f'no GDS at {gds}')
    os.makedirs(folder, exist_ok=True)
    ext_path = os.path.join(folder, f'{cell}.ext')
    if os.path.exists(ext_path):
        os.remove(ext_path)
    script = os.path.join(os.path.dirname(__file__), 'magic', 'extract.tcl')
    env = dict(os.environ, ICOR_GDS=os.path.abspath(gds), ICOR_CELL=cell)
    result = subprocess.run(['magic', '-dnull', '-noconsole', '-rcfile', rcfile, script],
                            env=env, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or not os.path.isfile(ext_path):
        raise EulerError(f'magic wrote no extraction of {cell}: {result.stderr.strip()[-500:]}')
    return ext_path


def _line(cell, channel, entries):
    gates = '-'.join(BREAK if entry == BREAK else entry['gate'] for entry in entries)
    devices = ' '.join(BREAK if entry == BREAK else entry['device'] for entry in entries)
    return f'icor.euler: {cell}: {channel} {gates} ({devices})'


def recover(template_path, cell, schematic, gds, output, records_path=None):
    kit = templates.load(template_path).kit
    circuit = netlists.parse(schematic)
    if circuit.name != cell:
        raise EulerError(f'{schematic} holds {circuit.name}, not {cell}')

    folder = os.path.join(os.path.dirname(os.path.abspath(output)), 'extract')
    ext_path = extract(kit, gds, cell, folder)
    found = records(ext_path, gds)
    rows = paths(found, match(found, circuit))
    check(rows, circuit)

    write_records(records_path or os.path.splitext(output)[0] + '.records.json', cell, found)
    write_paths(output, cell, rows)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog='icor.euler')
    commands = parser.add_subparsers(dest='command', required=True)
    step = commands.add_parser('recover', help='extract a cell and write the paths of its rows')
    step.add_argument('--template', required=True, help='template whose kit Magic uses')
    step.add_argument('--cell', required=True, help='full cell name')
    step.add_argument('--netlist', required=True)
    step.add_argument('--gds', required=True)
    step.add_argument('--records', help='records file, beside the output by default')
    step.add_argument('output')
    step = commands.add_parser('check', help='check a paths file against a netlist')
    step.add_argument('--netlist', required=True)
    step.add_argument('paths')
    args = parser.parse_args(argv)

    try:
        if args.command == 'recover':
            rows = recover(args.template, args.cell, args.netlist, args.gds, args.output, args.records)
            for channel in CHANNELS:
                print(_line(args.cell, channel, rows[channel]))
        else:
            circuit = netlists.parse(args.netlist)
            rows = read_paths(args.paths)
            check(rows, circuit)
            for channel in CHANNELS:
                print(_line(circuit.name, channel, rows[channel]))
    except (EulerError, templates.TemplateError, netlists.NetlistError) as error:
        print(f'icor.euler: {error}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
