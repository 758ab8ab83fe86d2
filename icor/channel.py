# Channel measurement over the width grid
import argparse
import csv
import itertools
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from icor import template as templates
from icor.record import provenance


class ChannelError(Exception):
    pass


def point_name(tree, fingers, load):
    return f't{fingers}x{tree // 10:03d}_l{load // 10:03d}'


def grid_view(view, tree, fingers, load, title):
    """An lclayout view with every NMOS at the tree width in fingers and every PMOS at the load width."""
    lines = [f'* {title}']
    for line in view.splitlines():
        words = line.split()
        if not words or words[0].startswith('*'):
            continue
        if len(words) < 6 or not words[0].upper().startswith('M'):
            lines.append(line)
            continue
        model = words[5].upper()
        if model not in ('NMOS', 'PMOS'):
            raise ChannelError(f'{words[0]}: model {words[5]} is neither NMOS nor PMOS')
        if not re.search(r'\bW=\S+', line):
            raise ChannelError(f'{words[0]}: no width')
        width = tree if model == 'NMOS' else load
        sized = re.sub(r'\bW=\S+', f'W={width / 1000:g}u', line)
        if model == 'PMOS' or fingers == 1:
            lines.append(sized)
        else:
            lines += [sized.replace(words[0], f'{words[0]}{finger}', 1) for finger in range(1, fingers + 1)]
    return '\n'.join(lines) + '\n'


def route_point(template, cell, view, folder):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, 'lclayout.sp')
    with open(path, 'w') as handle:
        handle.write(view)
    started = time.monotonic()
    result = subprocess.run([sys.executable, '-m', 'icor.place', '--template', template, '--cell', cell, '--no-fallback',
                             path, folder],
                            capture_output=True, text=True, env=dict(os.environ, PYTHONHASHSEED='0'))
    seconds = time.monotonic() - started
    said = (result.stdout + result.stderr).strip().splitlines()
    return result.returncode == 0, said[-1] if said else '', seconds


def measure(template_path, cell, view_path, out_dir, jobs):
    tech = templates.load(template_path)
    with open(view_path) as handle:
        view = handle.read()
    widths = tech.widths
    points = list(itertools.product(widths['tree'], widths['tree_fingers'], widths['load']))

    def run(point):
        tree, fingers, load = point
        name = point_name(tree, fingers, load)
        text = grid_view(view, tree, fingers, load, f'{cell} at {name}, written by icor.channel')
        routed, said, seconds = route_point(template_path, cell, text, os.path.join(out_dir, name))
        print(f'icor.channel: {name}: {"routed" if routed else "failed"} in {seconds:.1f} s')
        return {'point': name, 'tree_nm': tree, 'fingers': fingers, 'load_nm': load,
                'channel_nm': templates.channel(tech, tree, load), 'routed': int(routed),
                'seconds': f'{seconds:.1f}', 'icor.place': said.replace('icor.place: ', '')}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(run, points))
    return rows


def summary(rows):
    """One line a finger count: the least channel that routed and the widest that failed."""
    lines = []
    for fingers in sorted({row['fingers'] for row in rows}):
        own = [row for row in rows if row['fingers'] == fingers]
        routed = [row['channel_nm'] for row in own if row['routed']]
        failed = [row['channel_nm'] for row in own if not row['routed']]
        lines.append(f'{templates.finger_words(fingers)} points: {len(routed)} of {len(own)} routed, least channel '
                     f'routed {f"{min(routed)} nm" if routed else "none"}, widest channel that failed '
                     f'{f"{max(failed)} nm" if failed else "none"}')
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog='icor.channel')
    parser.add_argument('--template', required=True)
    parser.add_argument('--cell', required=True)
    parser.add_argument('--jobs', type=int, default=1)
    parser.add_argument('view', help='lclayout view of the cell')
    parser.add_argument('out_dir')
    parser.add_argument('report')
    parser.add_argument('--run', required=True, help='the make command that measured the channel, for the head line')
    args = parser.parse_args(argv)
    try:
        rows = measure(args.template, args.cell, args.view, args.out_dir, args.jobs)
    except (ChannelError, templates.TemplateError, OSError) as error:
        print(f'icor.channel: {error}', file=sys.stderr)
        return 1

    with open(args.report, 'w', newline='') as handle:
        handle.write(f'# {args.cell} over the width grid of {args.template}, written by icor.channel '
                     f'for {provenance(args.run)}\n')
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f'icor.channel: {sum(row["routed"] for row in rows)} of {len(rows)} points routed')
    for line in summary(rows):
        print(f'icor.channel: {line}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
