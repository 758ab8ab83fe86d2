# Verilog models from the Liberty file
import argparse
import os
import re
import sys

from liberty.parser import parse_liberty

from icor import cells


class VerilogError(Exception):
    pass


def text(value):
    return str(value).strip().strip('"')


def read(lib_path):
    """{cell: (inputs, {output: function}, {(input, output): (rise ns, fall ns)})} from a Liberty file."""
    if not os.path.isfile(lib_path):
        raise VerilogError(f'no Liberty file at {lib_path}')
    try:
        with open(lib_path) as handle:
            library = parse_liberty(handle.read())
    except Exception as error:
        raise VerilogError(f'cannot read {lib_path}: {error}') from error
    found = {}
    for cell in library.get_groups('cell'):
        name = text(cell.args[0])
        inputs, functions, delays = [], {}, {}
        for pin in cell.get_groups('pin'):
            pin_name = text(pin.args[0])
            direction = text(pin.get('direction', ''))
            if direction == 'input':
                inputs.append(pin_name)
            elif direction == 'output':
                if pin.get('function') is None:
                    raise VerilogError(f'{name}: the output {pin_name} has no function')
                functions[pin_name] = text(pin['function'])
            else:
                raise VerilogError(f'{name}: {pin_name} has no direction that the models know ({direction!r})')
            for timing in pin.get_groups('timing'):
                related = text(timing.get('related_pin', ''))
                delays[(related, pin_name)] = tuple(middle(timing, kind, name, related, pin_name)
                                                    for kind in ('cell_rise', 'cell_fall'))
        found[name] = (inputs, functions, delays)
    if not found:
        raise VerilogError(f'{lib_path} holds no cell')
    return found


def middle(timing, kind, cell, related, pin):
    """The table's value at its middle point, in ns."""
    tables = timing.get_groups(kind)
    if len(tables) != 1:
        raise VerilogError(f'{cell}: the arc {related} to {pin} has no {kind} table')
    values = tables[0].get_array('values')
    rows, columns = values.shape
    return float(values[rows // 2][columns // 2])


def model(name, inputs, functions, delays, source):
    """A Verilog module whose outputs go to x on an input pair that is not complementary."""
    ports = inputs + sorted(functions)
    lines = [f'// {name}, written by icor.verilog from {source}', '`timescale 1ns / 1ps', '`celldefine',
             f'module {name} ({", ".join(ports)});']
    if inputs:
        lines.append(f'  input {", ".join(inputs)};')
    if functions:
        lines.append(f'  output {", ".join(sorted(functions))};')
    pairs = [group for group in cells.pairs(inputs) if len(group) == 2]
    legal = ' & '.join(f'({first} ^ {second})' for first, second in pairs)
    if legal:
        lines.append(f'  wire legal = {legal};')
    for pin, function in sorted(functions.items()):
        unknown = set(re.findall(r'[A-Z][A-Z0-9]*', function)) - set(inputs)
        if unknown:
            raise VerilogError(f'{name}: the function of {pin} names {", ".join(sorted(unknown))}, which is no input')
        expression = cells.verilog_expression(function)
        lines.append(f'  assign {pin} = legal ? {expression} : 1\'bx;' if legal else f'  assign {pin} = {expression};')
    if delays:
        lines.append('  specify')
        for (related, pin), (rise, fall) in sorted(delays.items()):
            if related not in inputs or pin not in functions:
                raise VerilogError(f'{name}: the arc {related} to {pin} joins no input to an output')
            lines.append(f'    ({related} => {pin}) = ({rise:.4f}, {fall:.4f});')
        lines.append('  endspecify')
    lines += ['endmodule', '`endcelldefine', '']
    return '\n'.join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog='icor.verilog')
    parser.add_argument('--cell', action='append', required=True, help='cell to model (repeat for more)')
    parser.add_argument('liberty', help='the Liberty file whose tables give the delays')
    parser.add_argument('folder')
    args = parser.parse_args(argv)
    try:
        library = read(args.liberty)
        missing = [cell for cell in args.cell if cell not in library]
        if missing:
            raise VerilogError(f'{args.liberty} has no cell {", ".join(missing)}')
        os.makedirs(args.folder, exist_ok=True)
        for cell in args.cell:
            path = os.path.join(args.folder, f'{cell}.v')
            with open(path, 'w') as handle:
                handle.write(model(cell, *library[cell], os.path.basename(args.liberty)))
            print(f'icor.verilog: {path}: {len(library[cell][2])} paths')
    except VerilogError as error:
        print(f'icor.verilog: {error}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
