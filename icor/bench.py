# ngspice runs shared by sizing, characterisation and comparison
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass

import numpy as np

MODELS = 'sky130A/libs.tech/combined/sky130.lib.spice'
SPICEINIT = ['set ngbehavior=hsa', 'set num_threads=1', 'set ng_nomodcheck']
ERRORS = re.compile(r'^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|'
                    r'timestep too small|no such command|is not a valid .* line|^undefined parameter|'
                    r'unable to open|^too (few|many) parameters|could not find a valid modelname|'
                    r'unknown subckt|unable to find definition', re.IGNORECASE)
LOW, MIDDLE, HIGH = 0.2, 0.5, 0.8


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(limits_path):
    """The specification's corners, from the locked limits file."""
    try:
        with open(limits_path, 'rb') as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f'cannot read the corners of {limits_path}: {error}') from error
    found = []
    for entry in data.get('corner', []):
        try:
            found.append(Corner(entry['name'], entry['process'], float(entry['vdd']), float(entry['temp'])))
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f'{limits_path}: a corner lacks its name, process, vdd or temp') from error
    if not found:
        raise BenchError(f'{limits_path} names no corner')
    return found


def corner(limits_path, name):
    for one in corners(limits_path):
        if one.name == name:
            return one
    raise BenchError(f'{limits_path} has no corner {name}')


def timing(tech):
    """The template's characterisation grid and bench load."""
    settings = getattr(tech, 'timing', None)
    if not isinstance(settings, dict) or not {'slews_ps', 'loads_ff', 'fanout', 'wire_ff'} <= set(settings):
        raise BenchError('the template gives no timing settings (slews_ps, loads_ff, fanout, wire_ff)')
    return settings


def subckt_ports(path):
    """Name and ports of the one subcircuit of an extracted netlist."""
    if not os.path.isfile(path):
        raise BenchError(f'no extracted netlist at {path}')
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == '.subckt':
                return words[1], words[2:]
    raise BenchError(f'{path} holds no subcircuit')


def header(corner):
    root = os.environ.get('PDK_ROOT')
    if not root:
        raise BenchError('PDK_ROOT is not set')
    models = os.path.join(root, MODELS)
    if not os.path.isfile(models):
        raise BenchError(f'no device models at {models}')
    # KLU halves the time of the wide benches and gives the same waves as the default solver
    return [f'.lib {models} {corner.process}', '.option klu', f'.temp {corner.temp:g}', f'.param vdd={corner.vdd:g}']


def run(deck, folder, stem, timeout=3600):
    """Run a deck in batch mode; the log's text. Any error or subcircuit redefinition fails."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, '.spiceinit'), 'w') as handle:
        handle.write('\n'.join(SPICEINIT) + '\n')
    with open(os.path.join(folder, f'{stem}.sp'), 'w') as handle:
        handle.write(deck)
    log = os.path.join(folder, f'{stem}.log')
    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(folder), OMP_NUM_THREADS='1')
    try:
        with open(log, 'w') as output:
            done = subprocess.run(['ngspice', '-b', f'{stem}.sp'], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  env=environment, timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError('ngspice is not on PATH') from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f'ngspice ran past {timeout} s on {folder}/{stem}.sp') from error
    with open(log, errors='replace') as handle:
        text = handle.read()
    redefined = [line.strip() for line in text.splitlines() if 'redefinition' in line.lower()]
    if redefined:
        raise BenchError(f'{log}: {redefined[0]}')
    faults = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if faults or done.returncode != 0:
        raise BenchError(f'{log}: ' + (faults[0] if faults else f'ngspice exit code {done.returncode}'))
    return text


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise BenchError(f'ngspice wrote no {path}')
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise BenchError(f'{path} is empty')
    heads = [name.lower() for name in lines[0]]
    try:
        values = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f'{path}: a line is not all numbers') from error
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] != len(heads):
        raise BenchError(f'{path}: the lines do not have the {len(heads)} columns of its head')
    if not np.isfinite(values).all():
        raise BenchError(f'{path}: a value is not finite')
    columns = {}
    for name in ['time'] + list(names):
        if name.lower() not in heads:
            raise BenchError(f'{path} has no column {name}')
        columns[name] = values[:, heads.index(name.lower())]
    if (np.diff(columns['time']) < 0).any():
        raise BenchError(f'{path}: time runs backwards')
    return columns


def crossings(time, values, level, rising=None, start=-math.inf, end=math.inf):
    """Times at which values cross level, by linear interpolation, within (start, end]."""
    above = values - level
    found = []
    for k in np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0) | (above[:-1] > 0) & (above[1:] <= 0)):
        if rising is not None and (above[k + 1] > above[k]) != rising:
            continue
        at = time[k] + (time[k + 1] - time[k]) * above[k] / (above[k] - above[k + 1])
        if start < at <= end:
            found.append(float(at))
    return found


def ramp(events, start_level, vdd, slew):
    """PWL points of an input that crosses mid-rail at each event time, by straight ramps of the given 20-80% slew."""
    whole = slew / (HIGH - LOW)
    points = [(0.0, start_level * vdd)]
    level = start_level
    for at in events:
        level = 1 - level
        begin, finish = at - whole / 2, at + whole / 2
        if begin <= points[-1][0]:
            raise BenchError(f'input edges at {at:g} s overlap the one before')
        points += [(begin, (1 - level) * vdd), (finish, level * vdd)]
    return points


def pwl(name, node, points):
    return f'v{name} {node} 0 pwl(' + ' '.join(f'{time:.6g} {volts:.6g}' for time, volts in points) + ')'


def integral(time, values, start, end):
    """Trapezoidal integral of values over [start, end]."""
    inside = (time >= start) & (time <= end)
    times = np.concatenate([[start], time[inside], [end]])
    samples = np.interp(times, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(times)))
