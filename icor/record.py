# Placement candidate report
import argparse
import csv
import json
import os
import re
import subprocess
import sys

FIELDS = ['cell', 'candidate', 'frame', 'n_row', 'p_row', 'routed', 'iterations', 'seconds', 'reason', 'outcome']


class RecordError(Exception):
    pass


def git_state():
    """git's short HEAD, and its status of the sources that the reports come from."""
    head = subprocess.run(['git', 'rev-parse', '--short', 'HEAD'], capture_output=True, text=True)
    changed = subprocess.run(['git', 'status', '--porcelain', '--untracked-files=no', '--', 'icor', 'templates',
                              'cells', 'sizing', 'Makefile'], capture_output=True, text=True)
    return head, changed


def provenance(command):
    """The command, its jobs and cores, and the commit of the tree, for the head of a committed report."""
    jobs = re.search(r'(?:^|\s)-j\s*(\d+)', os.environ.get('MAKEFLAGS', ''))
    cores = len(os.sched_getaffinity(0))
    try:
        done, status = git_state()
        head, changed = done.stdout.strip(), status.stdout.strip()
    except OSError:
        head, changed = '', ''
    where = f'commit {head}' + ' with uncommitted changes' * bool(changed) if head else 'no commit'
    return f'`{command}` ({jobs.group(1) if jobs else 1} jobs on {cores} cores) at {where}'


def rows_of(folder, cell):
    """One row for each candidate that icor.place tried on a cell."""
    path = os.path.join(folder, cell, 'place.json')
    rows = []
    try:
        with open(path) as handle:
            summary = json.load(handle)
        for result in summary['candidates']:
            placed = result['rows'] or {}
            rows.append({
                'cell': cell, 'candidate': result['candidate'], 'frame': result['frame'],
                'n_row': '-'.join(placed.get('n', [])), 'p_row': '-'.join(placed.get('p', [])),
                'routed': int(result['routed']), 'iterations': '+'.join(map(str, result['iterations'])),
                'seconds': result['seconds'], 'reason': result['reason'], 'outcome': summary['outcome'],
            })
    except OSError as error:
        raise RecordError(f'cannot read {path}: {error.strerror}') from error
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise RecordError(f'{path}: not a place.json of icor.place ({error})') from error

    # Refuse a cell that would leave the report without a row
    if not rows:
        raise RecordError(f'{path} lists no candidates')
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog='icor.record')
    parser.add_argument('folder', help='library build folder that holds CELL/place.json')
    parser.add_argument('report')
    parser.add_argument('cells', nargs='+')
    parser.add_argument('--run', required=True, help='the make command that routed the candidates, for the head line')
    args = parser.parse_args(argv)
    try:
        rows = [row for cell in args.cells for row in rows_of(args.folder, cell)]
    except RecordError as error:
        print(f'icor.record: {error}', file=sys.stderr)
        return 1
    with open(args.report, 'w', newline='') as handle:
        handle.write(f'# placement candidates of each transistor cell, written by icor.record from place.json '
                     f'for {provenance(args.run)}\n')
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    drawn = sorted({row['cell'] for row in rows if row['outcome'] == 'drawn'})
    print(f'icor.record: {len(rows)} candidates of {len(args.cells)} cells; drawn by icor.draw: {", ".join(drawn) or "none"}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
