# LEF abstracts written by Magic
import argparse
import os
import shutil
import subprocess
import sys

from icor import netlist as netlists
from icor import template as templates


class AbstractError(Exception):
    pass


def port_classes(circuit):
    """Inputs drive gates only; every other signal port is an output."""
    drains = {net for device in circuit.devices for net in (device.drain, device.source)}
    classes = []
    for port in circuit.ports:
        if port in netlists.POWER_USES:
            classes.append((port, 'inout', netlists.POWER_USES[port]))
        elif port in drains:
            classes.append((port, 'output', 'signal'))
        else:
            classes.append((port, 'input', 'signal'))
    return classes


def write_lef(tech, gds, cell, schematic, lef):
    rcfile = os.path.join(os.environ.get('PDK_ROOT', ''), tech.kit, 'libs.tech', 'magic', f'{tech.kit}.magicrc')
    if not os.path.isfile(rcfile):
        raise AbstractError(f'no Magic rc file at {rcfile}')
    if shutil.which('magic') is None:
        raise AbstractError('magic is not on PATH')
    ports = ' '.join(':'.join(entry) for entry in port_classes(netlists.parse(schematic)))
    script = os.path.join(os.path.dirname(__file__), 'magic', 'abstract.tcl')
    if os.path.exists(lef):
        os.remove(lef)
    env = dict(os.environ, ICOR_GDS=os.path.abspath(gds), ICOR_CELL=cell, ICOR_LEF=os.path.abspath(lef),
               ICOR_SITE=tech.site['name'], ICOR_PORTS=ports)
    result = subprocess.run(['magic', '-dnull', '-noconsole', '-rcfile', rcfile, script],
                            env=env, capture_output=True, text=True, cwd=os.path.dirname(os.path.abspath(lef)))
    if result.returncode != 0 or not os.path.isfile(lef):
        raise AbstractError(f'magic wrote no LEF for {cell}: {result.stderr.strip()[-500:]}')
    with open(lef) as handle:
        text = handle.read()
    with open(lef, 'w') as handle:
        handle.write(f'# {cell}: written by icor.abstract (Magic lef write) from its finished GDS; '
                     f'make views commits it\n{text}')


def main(argv=None):
    parser = argparse.ArgumentParser(prog='icor.abstract')
    parser.add_argument('--template', required=True)
    parser.add_argument('--cell', required=True, help='full cell name')
    parser.add_argument('--schematic', required=True)
    parser.add_argument('gds')
    parser.add_argument('lef')
    args = parser.parse_args(argv)
    try:
        write_lef(templates.load(args.template), args.gds, args.cell, args.schematic, args.lef)
    except (AbstractError, templates.TemplateError, netlists.NetlistError) as error:
        print(f'icor.abstract: {error}', file=sys.stderr)
        return 1
    print(f'icor.abstract: {args.lef}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
