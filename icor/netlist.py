# Cell netlists
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field, replace

from icor import template as templates

BODIES = {'VPB': 'VPWR', 'VNB': 'VGND'}
POWER_USES = {'VPWR': 'power', 'VPB': 'power', 'VGND': 'ground', 'VNB': 'ground'}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float
    fingers: int = 1
    multiplier: int = 1

    @property
    def channel(self):
        if 'nfet' in self.model:
            return 'n'
        if 'pfet' in self.model:
            return 'p'
        raise NetlistError(f'{self.name}: model {self.model} is neither an nfet nor a pfet')


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    stage: dict = None


def _number(text, where):
    match = re.fullmatch(r'([0-9.eE+-]+)(u)?', text)
    if not match:
        raise NetlistError(f'{where}: cannot read the number {text!r}')
    return float(match.group(1))


def parse(path):
    """Read the one subcircuit of an xschem LVS netlist."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip('\n')
            if line.startswith('+') and lines:
                lines[-1] += ' ' + line[1:]
            else:
                lines.append(line)

    circuit = None
    ended = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        where = f'{path}:{number}'
        if not words or words[0].startswith('*'):
            continue
        head = words[0].lower()
        if head == '.subckt':
            if circuit is not None:
                raise NetlistError(f'{where}: more than one subcircuit')
            circuit = Subcircuit(words[1], words[2:])
        elif head == '.ends':
            ended = True
        elif head[0] == 'x' and circuit is not None and not ended:
            params = dict(word.split('=', 1) for word in words[6:] if '=' in word)
            if len(words) < 6 or 'W' not in params or 'L' not in params:
                raise NetlistError(f'{where}: device line needs four nets, a model, W and L')
            model = words[5].split('__')[-1]
            try:
                fingers, multiplier = int(params.get('nf', 1)), int(params.get('m', 1))
            except ValueError as error:
                raise NetlistError(f'{where}: cannot read nf or m') from error
            circuit.devices.append(Device(
                words[0][1:], words[1], words[2], words[3], words[4], model,
                _number(params['W'], where), _number(params['L'], where), fingers, multiplier))
        else:
            raise NetlistError(f'{where}: unexpected line {line!r}')
    if circuit is None or not ended:
        raise NetlistError(f'{path}: no complete .subckt')
    return circuit


def write_spice(circuit, path, title):
    lines = [f'* {title}', f'.subckt {circuit.name} {" ".join(circuit.ports)}']
    for device in circuit.devices:
        lines.append(f'X{device.name} {device.drain} {device.gate} {device.source} {device.body} '
                     f'sky130_fd_pr__{device.model} L={device.length:g} W={device.width:g} '
                     f'nf={device.fingers} m={device.multiplier}')
    lines += ['.ends', '']
    with open(path, 'w') as handle:
        handle.write('\n'.join(lines))


def write_lclayout_view(circuit, path):
    """M devices with NMOS and PMOS models, sizes in um and no body ports."""
    ports = [port for port in circuit.ports if port not in BODIES]
    lines = [f'* lclayout view of {circuit.name}', f'.subckt {circuit.name} {" ".join(ports)}']
    for device in circuit.devices:
        if device.fingers != 1 or device.multiplier != 1:
            raise NetlistError(f'{device.name}: lclayout takes one finger per device')
        body = BODIES.get(device.body, device.body)
        model = 'NMOS' if device.channel == 'n' else 'PMOS'
        lines.append(f'M{device.name} {device.drain} {device.gate} {device.source} {body} {model} '
                     f'L={device.length:g}u W={device.width:g}u')
    lines += ['.ends', '']
    with open(path, 'w') as handle:
        handle.write('\n'.join(lines))


def run_xschem(schematic, out_dir, kit):
    """Netlist one schematic with the kit's xschemrc, keeping the .subckt line."""
    rcfile = os.path.join(os.environ.get('PDK_ROOT', ''), kit, 'libs.tech', 'xschem', 'xschemrc')
    if not os.path.isfile(rcfile):
        raise NetlistError(f'no xschemrc at {rcfile}')
    if shutil.which('xschem') is None:
        raise NetlistError('xschem is not on PATH')

    # xschem exits without a netlist when HOME has no .xschem folder
    home = os.path.abspath(os.path.join(out_dir, 'xschem_home'))
    os.makedirs(os.path.join(home, '.xschem'), exist_ok=True)
    name = os.path.splitext(os.path.basename(schematic))[0] + '.spice'
    command = ['xschem', '-n', '-s', '-q', '-x', '--rcfile', rcfile,
               '--tcl', 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory',
               '-o', os.path.abspath(out_dir), '-N', name, os.path.abspath(schematic)]
    result = subprocess.run(command, env=dict(os.environ, HOME=home), capture_output=True, text=True)
    netlist = os.path.join(out_dir, name)
    if result.returncode != 0 or not os.path.isfile(netlist):
        raise NetlistError(f'xschem failed on {schematic}: {result.stderr.strip() or result.stdout.strip()}')
    return netlist


def cross_coupled(circuit):
    """pfets whose gate is the drain of another pfet whose gate is their own drain."""
    pfets = [device for device in circuit.devices if device.channel == 'p']
    return [device for device in pfets
            if any(other is not device and other.drain == device.gate and other.gate == device.drain
                   for other in pfets)]


def stage(circuit):
    """The cross-coupled loads of a DCVSL stage and the nfets of the trees below them."""
    loads = cross_coupled(circuit)
    rails = set(BODIES.values())
    nets = {device.drain for device in loads} | {device.source for device in loads}
    nets -= rails
    tree = []
    grown = True
    while grown:
        grown = False
        for device in circuit.devices:
            if device.channel != 'n' or device in tree or not {device.drain, device.source} & nets:
                continue
            tree.append(device)
            nets |= {device.drain, device.source} - rails
            grown = True
    return tree, loads


def sized(circuit, tree_nm, fingers, load_nm, names=None):
    """The circuit with its trees at one width in fingers and its loads at another.

    names ({'tree': [...], 'loads': [...]}) gives the devices of the stage,
    as a sizing table records them; without it they are found from the
    cross-coupled loads.
    """
    if names is None:
        tree, loads = stage(circuit)
    else:
        devices = {device.name: device for device in circuit.devices}
        missing = [name for name in names['tree'] + names['loads'] if name not in devices]
        if missing:
            raise NetlistError(f'{circuit.name} has no device {", ".join(missing)} of the sized stage')
        tree = [devices[name] for name in names['tree']]
        loads = [devices[name] for name in names['loads']]
    if not tree or not loads:
        raise NetlistError(f'{circuit.name} has no DCVSL stage to size')
    devices = []
    for device in circuit.devices:
        if device in loads:
            devices.append(replace(device, width=load_nm / 1000))
        elif device in tree and fingers == 1:
            devices.append(replace(device, width=tree_nm / 1000))
        elif device in tree:
            devices += [replace(device, name=f'{device.name}{finger}', width=tree_nm / 1000)
                        for finger in range(1, fingers + 1)]
        else:
            devices.append(device)
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise NetlistError(f'{circuit.name}: a finger name is already a device of the circuit')
    return Subcircuit(circuit.name, list(circuit.ports), devices,
                      {'tree': [device.name for device in tree], 'loads': [device.name for device in loads]})


def schematic(template_path, cell, sch_path, out_path, point=None, circuit_cell=None, names=None):
    """LVS schematic of a cell: the xschem netlist under the library's name.

    With a point (tree width, fingers, load width in nm) the DCVSL stage of
    circuit_cell's schematic takes those widths, and the result is named cell.
    """
    tech = templates.load(template_path)
    with tempfile.TemporaryDirectory() as work:
        circuit = parse(run_xschem(sch_path, work, tech.kit))
    if circuit.name != (circuit_cell or cell):
        raise NetlistError(f'{sch_path} holds {circuit.name}, not {circuit_cell or cell}')
    if point is not None:
        circuit = sized(circuit, *point, names)
    circuit.name = f'{tech.library}__{cell}'

    # A template that does not sweep its loads gives every cross-coupled pfet its one load width.
    held = []
    loads = cross_coupled(circuit) if len(tech.widths['load']) == 1 else []
    for device in loads:
        width = tech.widths['load'][0] / 1000
        if device.width != width:
            held.append(f'{device.name} {device.width:g} to {width:g}')
            device.width = width

    # hold each finger to the widest that the template's row takes
    for device in circuit.devices:
        largest = tech.widths['largest'][device.channel] / 1000
        if device.width > largest:
            held.append(f'{device.name} {device.width:g} to {largest:g}')
            device.width = largest
        templates.check_width(tech, device.width, device.name)
    title = f'{circuit.name}, netlisted by xschem from {sch_path}'
    if point is not None:
        title += f'; trees {point[0] / 1000:g} um in {point[1]} finger{"s" * (point[1] > 1)}, loads {point[2] / 1000:g} um'
    if held:
        title += f'; widths set by the template (um): {", ".join(held)}'
    write_spice(circuit, out_path, title)
    return circuit


def main(argv=None):
    parser = argparse.ArgumentParser(prog='icor.netlist')
    commands = parser.add_subparsers(dest='command', required=True)
    step = commands.add_parser('schematic', help='netlist a schematic for LVS')
    step.add_argument('--template', required=True)
    step.add_argument('--cell', required=True)
    step.add_argument('schematic')
    step.add_argument('output')
    step = commands.add_parser('view', help='write the lclayout view of a netlist')
    step.add_argument('netlist')
    step.add_argument('output')
    args = parser.parse_args(argv)

    try:
        if args.command == 'schematic':
            circuit = schematic(args.template, args.cell, args.schematic, args.output)
        else:
            circuit = parse(args.netlist)
            write_lclayout_view(circuit, args.output)
    except (NetlistError, templates.TemplateError) as error:
        print(f'icor.netlist: {error}', file=sys.stderr)
        return 1
    print(f'icor.netlist: {args.output}: {circuit.name}, {len(circuit.devices)} devices')
    return 0


if __name__ == '__main__':
    sys.exit(main())
