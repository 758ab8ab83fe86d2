# Placement candidate report
import argparse
import csv
import json
import os
import sys

FIELDS = ['cell', 'candidate', 'n_row', 'p_row', 'routed', 'iterations', 'seconds', 'reason', 'outcome']


class RecordError(Exception):
    pass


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
                'cell': cell, 'candidate': result['candidate'],
                'n_row': '-'.join(placed.get('n', [])), 'p_row': '-'.join(placed.get('p', [])),
                'routed': int(result['routed']), 'iterations': '+'.join(map(str, result['iterations'])),
                'seconds': result['seconds'], 'reason': result['reason'], 'outcome': summary['outcome'],
            })
    except OSError as error:
        raise RecordError(f'cannot read {path}: {error.strerror}') from error
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise RecordError(f'{path}: not a place.json of icor.place ({error})') from error
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog='icor.record')
    parser.add_argument('folder', help='library build folder that holds CELL/place.json')
    parser.add_argument('report')
    parser.add_argument('cells', nargs='+')
    args = parser.parse_args(argv)
    try:
        rows = [row for cell in args.cells for row in rows_of(args.folder, cell)]
    except RecordError as error:
        print(f'icor.record: {error}', file=sys.stderr)
        return 1
    with open(args.report, 'w', newline='') as handle:
        handle.write('# placement candidates of each transistor cell, written by icor.record from place.json\n')
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    drawn = sorted({row['cell'] for row in rows if row['outcome'] == 'drawn'})
    print(f'icor.record: {len(rows)} candidates of {len(args.cells)} cells; drawn by icor.draw: {", ".join(drawn) or "none"}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
