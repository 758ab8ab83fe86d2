# Liberty characterisation on the extracted netlists
import argparse
import json
import os
import re
import sys

import numpy as np

from icor import bench
from icor import cells
from icor import liberty
from icor import template as templates

STEP_NS = 5.0
SETTLE = 0.1


class CharacteriseError(Exception):
    pass


def area(lef_path, macro=None):
    """Width times height in um2, from the SIZE of an abstract, or of one macro of a library's LEF."""
    if not os.path.isfile(lef_path):
        raise CharacteriseError(f'no LEF at {lef_path}')
    with open(lef_path) as handle:
        text = handle.read()
    if macro is not None:
        found = re.search(rf'^MACRO\s+{re.escape(macro)}\s*$(.*?)^END\s+{re.escape(macro)}\s*$', text, re.M | re.S)
        if not found:
            raise CharacteriseError(f'{lef_path} has no macro {macro}')
        text = found.group(1)
    match = re.search(r'^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;', text, re.MULTILINE)
    if not match:
        raise CharacteriseError(f'{lef_path} gives no SIZE' + f' for {macro}' * bool(macro))
    return round(float(match.group(1)) * float(match.group(2)), 6)


def grid(tech, cell):
    settings = bench.timing(tech)
    return list(settings['slews_ps']), [load * cells.drive(cell) for load in settings['loads_ff']]


def node(*parts):
    return '_'.join(str(part).lower() for part in parts)


def wire(ports, signals, supply):
    rails = {'VPWR': supply, 'VPB': supply, 'VGND': '0', 'VNB': '0'}
    wiring = {**rails, **signals}
    missing = [port for port in ports if port not in wiring]
    if missing:
        raise CharacteriseError(f'no connection for the ports {", ".join(missing)}')
    return ' '.join(wiring[port] for port in ports)


def deck(name, ports, netlist, corner, inputs, functions, slews, loads, table_path):
    """Every point of the slew and load grid as its own instance, each with its own sources, and one instance a state."""
    step = STEP_NS * 1e-9
    events = cells.events(inputs, step, step / 5)
    stop = events[-1][0] + step
    start = events[0][2]
    lines = [f'* characterisation of {name} at {corner.name}, written by icor.characterise', *bench.header(corner),
             f'.include {os.path.abspath(netlist)}']
    probes = []
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            label = node('g', row, column)
            supply = node(label, 'vpwr')
            lines.append(f'v{supply} {supply} 0 {corner.vdd:g}')
            for pin in inputs:
                times = [time for time, group, _, _ in events if pin in group]
                lines.append(bench.pwl(node(label, pin), node(label, pin),
                                       bench.ramp(times, start[pin], corner.vdd, slew * 1e-12)))
            outputs = {pin: node(label, pin) for pin in functions}
            signals = {**{pin: node(label, pin) for pin in inputs}, **outputs}
            lines.append(f'x{label} {wire(ports, signals, supply)} {name}')
            lines += [f'cload_{outputs[pin]} {outputs[pin]} 0 {load:g}f' for pin in sorted(functions)]
            probes += [f'v({outputs[pin]})' for pin in sorted(functions)]
            probes += [f'i(v{supply})'] + [f'i(v{node(label, pin)})' for pin in inputs]

    # one instance for each legal state, for its leakage
    states = cells.legal_states(inputs)
    prints = []
    for number, levels in enumerate(states):
        label = node('s', number)
        supply = node(label, 'vpwr')
        lines.append(f'v{supply} {supply} 0 {corner.vdd:g}')
        lines += [f'v{node(label, pin)} {node(label, pin)} 0 {levels[pin] * corner.vdd:g}' for pin in inputs]
        signals = {**{pin: node(label, pin) for pin in inputs}, **{pin: node(label, pin) for pin in functions}}
        lines.append(f'x{label} {wire(ports, signals, supply)} {name}')
        prints += [f'i(v{supply})'] + [f'i(v{node(label, pin)})' for pin in inputs]
    lines += ['.control', 'set wr_singlescale', 'set wr_vecnames', 'option gmin=1e-15', 'op',
              *(f'print {probe}' for probe in prints),
              f'tran 1p {stop:.6g} 0 5p', f'wrdata {table_path} ' + ' '.join(probes), 'quit', '.endc', '.end', '']
    return '\n'.join(lines), events, states, prints


def printed(text, names):
    """Values that ngspice's print wrote as 'name = value'."""
    found = {}
    for line in text.splitlines():
        match = re.match(r'\s*(\S+)\s*=\s*(\S+)\s*$', line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise CharacteriseError(f'ngspice printed {line.strip()!r}') from error
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f'ngspice printed no value for {", ".join(missing[:3])}')
    return found


def edge_times(time, wave, vdd, rising, start, end):
    """Mid-rail crossing and 20-80% transition time of one output edge."""
    levels = [bench.LOW * vdd, bench.MIDDLE * vdd, bench.HIGH * vdd]
    found = [bench.crossings(time, wave, level, rising, start, end) for level in levels]
    if not all(found):
        return None
    low, middle, high = (times[0] for times in found)
    return middle, abs(high - low)


def charge(time, current, start, end):
    """Charge that a source delivered over the window, less its standing current."""
    standing = float(np.interp(end, time, current))
    return -(bench.integral(time, current, start, end) - standing * (end - start))


def measure(name, columns, events, inputs, functions, slews, loads, vdd, step):
    """Timing, energy and pin capacitance at every grid point from the transient."""
    time = columns['time']
    timing = {}
    energy = {}
    quiet = {}
    capacitance = {pin: [] for pin in inputs}
    senses = {}
    middle = len(slews) // 2
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            label = node('g', row, column)
            waves = {pin: columns[f'v({node(label, pin)})'] for pin in functions}
            supply = columns[f'i(v{node(label, "vpwr")})']
            for at, group, before, after in events:
                window = (at - step / 5, at + step * (1 - SETTLE))
                outputs = {pin: cells.evaluate(function, after) for pin, function in functions.items()}
                for pin, level in outputs.items():
                    volts = float(np.interp(window[1], time, waves[pin]))
                    if abs(volts - level * vdd) > SETTLE * vdd:
                        raise CharacteriseError(
                            f'{name}: {pin} is {volts:.3f} V at slew {slew} ps and load {load:g} fF after '
                            f'{group[0]} switches, where it should be {level}; the step is too short or the cell fails')
                switching = [pin for pin in functions if cells.evaluate(functions[pin], before) != outputs[pin]]
                drawn = vdd * charge(time, supply, *window)
                internal = drawn - len(switching) * load * 1e-15 * vdd ** 2 / 2
                if row == middle and column == 0:
                    for pin in group:
                        moved = charge(time, columns[f'i(v{node(label, pin)})'], *window)
                        capacitance[pin].append(abs(moved) / vdd)
                if not switching:
                    for pin in group:
                        quiet.setdefault((pin, after[pin]), {}).setdefault(row, []).append(internal / len(group))
                    continue
                for output in switching:
                    found = edge_times(time, waves[output], vdd, bool(outputs[output]), window[0], window[1])
                    if found is None:
                        raise CharacteriseError(f'{name}: {output} does not cross its thresholds after {group[0]} '
                                                f'switches at slew {slew} ps and load {load:g} fF')
                    delay, transition = found[0] - at, found[1]
                    for pin in group:
                        key = (output, pin, outputs[output])
                        senses.setdefault((output, pin), set()).add(after[pin] == outputs[output])
                        held = timing.setdefault(key, {}).get((row, column))
                        if held is None or delay > held[0]:
                            timing[key][(row, column)] = (delay, transition)
                        share = internal / (len(switching) * len(group))
                        energy.setdefault(key, {}).setdefault((row, column), []).append(share)
    return timing, energy, quiet, capacitance, senses


def sense(found):
    if found == {True}:
        return 'positive_unate'
    if found == {False}:
        return 'negative_unate'
    return 'non_unate'


def characterise(template_path, limits, corner_name, name, netlist, lef, folder):
    """Measured figures of one cell at one corner, in a form that icor.liberty writes."""
    tech = templates.load(template_path)
    corner = bench.corner(limits, corner_name)
    inputs, functions = cells.logic(name)
    data = {'cell': name, 'corner': corner.name, 'vdd': corner.vdd, 'area': area(lef), 'inputs': inputs,
            'functions': functions}
    if not inputs:
        if functions:
            raise CharacteriseError(f'{name}: a cell with constant outputs is not characterised yet')
        return data

    slews, loads = grid(tech, name)
    subckt, ports = bench.subckt_ports(netlist)
    if subckt != name:
        raise CharacteriseError(f'{netlist} holds {subckt}, not {name}')
    table = os.path.abspath(os.path.join(folder, f'{corner.name}.txt'))
    if os.path.exists(table):
        os.remove(table)
    text, events, states, prints = deck(name, ports, netlist, corner, inputs, functions, slews, loads, table)
    print(f'icor.characterise: {name} at {corner.name}: {len(slews)} x {len(loads)} points, {len(events)} events, '
          f'{len(states)} states')
    log = bench.run(text, folder, corner.name)
    probes = [f'v({node("g", row, column, pin)})' for row in range(len(slews)) for column in range(len(loads))
              for pin in functions]
    probes += [f'i(v{node("g", row, column, pin)})' for row in range(len(slews)) for column in range(len(loads))
               for pin in ['vpwr'] + inputs]
    columns = bench.read_table(table, probes)
    timing, energy, quiet, capacitance, senses = measure(name, columns, events, inputs, functions, slews, loads,
                                                         corner.vdd, STEP_NS * 1e-9)

    # leakage of each legal state from every source
    currents = printed(log, prints)
    leakage = []
    for number, levels in enumerate(states):
        label = node('s', number)
        watts = -corner.vdd * currents[f'i(v{node(label, "vpwr")})']
        watts -= sum(levels[pin] * corner.vdd * currents[f'i(v{node(label, pin)})'] for pin in inputs)
        leakage.append({'when': '&'.join(pin if levels[pin] else f'!{pin}' for pin in inputs), 'watts': watts})

    def grid_of(values):
        return [[values[(row, column)] for column in range(len(loads))] for row in range(len(slews))]

    arcs = []
    for (output, pin) in sorted(senses):
        arc = {'pin': output, 'related': pin, 'sense': sense(senses[(output, pin)])}
        for level, edge in ((1, 'rise'), (0, 'fall')):
            found = timing.get((output, pin, level))
            if found is None:
                continue
            if len(found) != len(slews) * len(loads):
                raise CharacteriseError(f'{name}: the arc {pin} to {output} {edge} lacks grid points')
            arc[f'cell_{edge}'] = [[seconds * 1e9 for seconds, _ in row] for row in grid_of(found)]
            arc[f'{edge}_transition'] = [[slew * 1e9 for _, slew in row] for row in grid_of(found)]
            arc[f'{edge}_power'] = [[float(np.mean(values)) * 1e12 for values in row]
                                    for row in grid_of(energy[(output, pin, level)])]
        arcs.append(arc)
    pins = {}
    for pin in inputs:
        if not capacitance[pin]:
            raise CharacteriseError(f'{name}: {pin} never switched in the bench')
        entry = {'capacitance': float(np.mean(capacitance[pin])) * 1e12}
        for level, edge in ((1, 'rise'), (0, 'fall')):
            rows = quiet.get((pin, level))
            if rows and len(rows) == len(slews):
                entry[f'{edge}_power'] = [float(np.mean(rows[row])) * 1e12 for row in range(len(slews))]
        pins[pin] = entry
    data.update(slews_ns=[slew / 1000 for slew in slews], loads_pf=[load / 1000 for load in loads], arcs=arcs,
                pins=pins, leakage=leakage)
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog='icor.characterise')
    commands = parser.add_subparsers(dest='command', required=True)
    step = commands.add_parser('cell', help='characterise one cell at one corner')
    step.add_argument('--template', required=True)
    step.add_argument('--limits', required=True)
    step.add_argument('--corner', required=True)
    step.add_argument('--cell', required=True, help='full cell name')
    step.add_argument('--netlist', help='netlist from signoff extract; none for a cell without transistors')
    step.add_argument('--lef', required=True)
    step.add_argument('output')
    step = commands.add_parser('library', help='write the Liberty file of one corner')
    step.add_argument('--limits', required=True)
    step.add_argument('--corner', required=True)
    step.add_argument('--library', required=True)
    step.add_argument('output')
    step.add_argument('cells', nargs='+', help='the figures of each cell at this corner')
    args = parser.parse_args(argv)

    try:
        if args.command == 'cell':
            folder = os.path.join(os.path.dirname(args.output) or '.', args.cell)
            inputs, _ = cells.logic(args.cell)
            if inputs and not args.netlist:
                raise CharacteriseError(f'{args.cell} has inputs, so it needs its extracted netlist')
            data = characterise(args.template, args.limits, args.corner, args.cell, args.netlist, args.lef, folder)
            with open(args.output, 'w') as handle:
                json.dump(data, handle, indent=1, sort_keys=True)
            print(f'icor.characterise: {args.output}: {len(data.get("arcs", []))} arcs')
            return 0
        corner = bench.corner(args.limits, args.corner)
        figures = []
        for path in args.cells:
            try:
                with open(path) as handle:
                    figures.append(json.load(handle))
            except (OSError, json.JSONDecodeError) as error:
                raise CharacteriseError(f'cannot read the figures {path}: {error}') from error
        text = liberty.library(args.library, corner, figures)
        with open(args.output, 'w') as handle:
            handle.write(text)
        print(f'icor.characterise: {args.output}: {len(figures)} cells')
    except (CharacteriseError, bench.BenchError, cells.CellError, templates.TemplateError,
            liberty.LibertyError) as error:
        print(f'icor.characterise: {error}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
