# Retargeting report and count
import argparse
import csv
import json
import os
import re
import sys

from icor import euler
from icor import netlist as netlists

FIELDS = ['cell', 'n_path', 'p_path', 'outcome', 'candidate', 'closed', 'columns', 'frame', 'sites',
          'source_columns', 'source_sites', 'reason']
COUNTED = ('kept', 're-placed')
ROUTED = ('routed', 'kept', 're-placed')
HEADER = '# outcome of every target cell, written by icor.retarget from place.json, paths.json and the LEF\n'


class RetargetError(Exception):
    pass


def _json(path, what):
    if not os.path.isfile(path):
        raise RetargetError(f'no {what} at {path}')
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RetargetError(f'cannot read the {what} {path}: {error}') from error


def sites(lef_path, site_width):
    """Width of a cell in sites, from the SIZE of its LEF."""
    if not os.path.isfile(lef_path):
        raise RetargetError(f'no LEF at {lef_path}')
    with open(lef_path) as handle:
        match = re.search(r'^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;', handle.read(), re.MULTILINE)
    if not match:
        raise RetargetError(f'{lef_path} gives no SIZE')
    count = float(match.group(1)) * 1000 / site_width
    if abs(count - round(count)) > 1e-6:
        raise RetargetError(f'{lef_path}: width {match.group(1)} um is not a whole number of sites')
    return round(count)


def check_width(who, sites, columns, frame):
    if sites != columns + frame:
        raise RetargetError(f'{who}: {sites} sites, where its {columns} gate columns '
                            f'and a frame of {frame} give {columns + frame}')


def source_width(source, cell, site_width):
    """Gate columns and width in sites of the source cell, checked as a routed target cell is."""
    summary_path = os.path.join(source, cell, 'place.json')
    if not os.path.isfile(summary_path):
        return '', ''
    name = f'{os.path.basename(os.path.normpath(source))}__{cell}'
    summary = _json(summary_path, 'source placement summary')
    count = sites(os.path.join(source, 'lef', f'{name}.lef'), site_width)
    columns = summary.get('columns')
    if not isinstance(columns, int) or columns < 1:
        raise RetargetError(f'source cell {name}: place.json gives no count of gate columns')

    # check routed cells only, because a writer cell has no frame and icor.finish may widen it
    outcome = summary.get('outcome')
    if outcome in ROUTED:
        frame = summary.get('frame')
        if not isinstance(frame, int):
            raise RetargetError(f'source cell {name}: place.json gives no frame for the routed candidate')
        check_width(f'source cell {name}', count, columns, frame)
    elif outcome != 'drawn':
        raise RetargetError(f'source cell {name}: place.json gives no outcome that the report knows ({outcome!r})')
    return columns, count


def closed_breaks(cell, summary):
    """Breaks of the recovered row that the routed candidate closed."""
    closed = summary.get('closed', 0 if 'recovered' not in summary else None)
    if not isinstance(closed, int) or isinstance(closed, bool) or closed < 0:
        raise RetargetError(f'{cell}: place.json gives no count of the recovered breaks that the routed '
                            f'candidate closed')
    return closed


def row_of(source, target, library, cell, site_width, source_site_width=460):
    """One report row: the recovered paths, the target outcome, gate columns, frame and width, and the source width."""
    name = f'{library}__{cell}'
    row = {'cell': cell, 'n_path': '', 'p_path': '', 'candidate': '', 'closed': '', 'reason': '', 'columns': '',
           'frame': '', 'sites': sites(os.path.join(target, 'lef', f'{name}.lef'), site_width),
           'source_columns': '', 'source_sites': ''}
    circuit = netlists.parse(os.path.join(target, 'spice', f'{name}.spice'))
    if not circuit.devices:
        row.update(outcome='drawn', reason='no transistors')
        return row

    row['source_columns'], row['source_sites'] = source_width(source, cell, source_site_width)
    summary = _json(os.path.join(target, cell, 'place.json'), 'placement summary')
    row['closed'] = closed_breaks(cell, summary)
    placed = summary.get('recovered')
    paths_path = os.path.join(source, cell, 'paths.json')
    if isinstance(placed, dict):
        for channel in ('n', 'p'):
            row[f'{channel}_path'] = '-'.join(placed.get(channel, []))
    elif os.path.isfile(paths_path):
        try:
            rows = euler.read_paths(paths_path)
        except euler.EulerError as error:
            raise RetargetError(str(error)) from error
        for channel in ('n', 'p'):
            row[f'{channel}_path'] = '-'.join(entry if entry == euler.BREAK else entry['gate']
                                              for entry in rows[channel])
    origin = os.path.basename(os.path.dirname(summary.get('paths') or ''))
    outcome = summary.get('outcome')
    tried = summary.get('candidates', [])
    columns = summary.get('columns')
    if not isinstance(columns, int) or columns < 1:
        raise RetargetError(f'{cell}: place.json gives no count of gate columns')
    row.update(columns=columns, frame=row['sites'] - columns)
    reasons = frame_reasons(cell, summary, row) if outcome in ('kept', 're-placed', 'routed') else []
    if outcome in ('kept', 're-placed'):
        row.update(outcome=outcome, candidate=summary['routed'])
        if isinstance(summary.get('attempt'), dict):
            reasons.insert(0, f'sized: the attempt that its chosen point {summary["attempt"].get("point")} '
                              f'recorded in the sweep')
        elif outcome == 're-placed':
            kept = [result for result in tried if result['candidate'] == 'kept' and
                    result.get('frame') == summary['frame']]
            reasons.insert(0, f'kept order: {kept[0]["reason"] if kept else tried[0]["reason"]}')
        if origin and origin != cell:
            reasons.insert(0, f'sized: the recovered path of {origin}, which has the chosen fingers')
        row['reason'] = '; '.join(reasons)
    elif outcome == 'drawn':
        row.update(outcome='drawn', candidate=summary['drawn'], reason=summary['reason'])
    elif outcome == 'routed' and 'recovered' not in summary:
        reasons.insert(0, 'make draws no source cell of it (README, Source library), so the target was '
                          'placed from its schematic')
        row.update(outcome='unrecovered', candidate=summary['routed'], reason='; '.join(reasons))
    else:
        raise RetargetError(f'{cell}: place.json gives no outcome that the report knows ({outcome!r})')
    return row


def frame_reasons(cell, summary, row):
    """Why a routed cell took more than the narrowest frame, checked against its width.

    A routed cell is its gate columns plus the frame it routed in, so a
    width that differs means a shape left the frame.
    """
    frame = summary.get('frame')
    if not isinstance(frame, int):
        raise RetargetError(f'{cell}: place.json gives no frame for the routed candidate')
    check_width(cell, row['sites'], row['columns'], frame)
    narrower = sorted({result.get('frame') for result in summary.get('candidates', [])
                       if isinstance(result.get('frame'), int) and result['frame'] < frame})
    reasons = []
    for other in narrower:
        failed = ', '.join(f'{result["candidate"]}: {result["reason"]}' for result in summary['candidates']
                           if result.get('frame') == other)
        reasons.append(f'no candidate routed in columns plus {other} ({failed})')
    return reasons


def report(source, target, out_path, cells, site_width, source_site_width=460):
    library = os.path.basename(os.path.normpath(target))
    rows = [row_of(source, target, library, cell, site_width, source_site_width) for cell in cells]
    with open(out_path, 'w', newline='') as handle:
        handle.write(HEADER)
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator='\n')
        writer.writeheader()
        writer.writerows(rows)
    return rows


def read_report(path):
    if not os.path.isfile(path):
        raise RetargetError(f'no retarget report at {path}')
    with open(path, newline='') as handle:
        lines = [line for line in handle if not line.startswith('#')]
    reader = csv.DictReader(lines)
    if reader.fieldnames != FIELDS:
        raise RetargetError(f'{path}: the columns are not {", ".join(FIELDS)}')
    rows = list(reader)
    for row in rows:
        if None in row or any(value is None for value in row.values()) or not row['cell']:
            raise RetargetError(f'{path}: a line does not have {len(FIELDS)} fields')
    if not rows:
        raise RetargetError(f'{path}: the report lists no cells')
    return rows


def verdicts(report_path, check):
    """Status of each item of one check in a sign-off report."""
    data = _json(report_path, 'sign-off report')
    try:
        items = data['checks'][check]['items']
        return {item['name']: item['status'] for item in items}
    except (KeyError, TypeError) as error:
        raise RetargetError(f'{report_path} holds no {check} check with items') from error


def count(rows, drc, lvs, library):
    """Transistor cells kept or re-placed and clean in drc and lvs, and every miss with its reason."""
    passed, misses = [], []
    for row in rows:
        if row['reason'] == 'no transistors':
            continue
        name = f'{library}__{row["cell"]}'
        if name not in drc:
            raise RetargetError(f'the drc check has no item for {name}')
        lvs_items = {item: status for item, status in lvs.items() if item == name or item.startswith(name + '/')}
        if name not in lvs_items:
            raise RetargetError(f'the lvs check has no item for {name}')
        failed = [item for item, status in sorted(lvs_items.items()) if status != 'pass']
        if drc[name] != 'pass':
            failed.insert(0, f'drc {drc[name]}')
        if row['outcome'] not in COUNTED:
            misses.append((row['cell'], f'{row["outcome"]}: {row["reason"]}'))
        elif failed:
            misses.append((row['cell'], f'{row["outcome"]}, but not clean: {", ".join(failed)}'))
        else:
            passed.append(row['cell'])
    return passed, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog='icor.retarget')
    commands = parser.add_subparsers(dest='command', required=True)
    step = commands.add_parser('report', help='write the retarget report of a target library')
    step.add_argument('--source', required=True, help='source library build folder')
    step.add_argument('--target', required=True, help='target library build folder')
    step.add_argument('--site-width', type=int, default=480, help='target site width in nm')
    step.add_argument('--source-site-width', type=int, default=460, help='source site width in nm')
    step.add_argument('output')
    step.add_argument('cells', nargs='+')
    step = commands.add_parser('count', help='count the cells through retargeting with a clean sign-off')
    step.add_argument('--library', default='icor_hs')
    step.add_argument('report')
    step.add_argument('signoff_report')
    args = parser.parse_args(argv)

    try:
        if args.command == 'report':
            rows = report(args.source, args.target, args.output, args.cells, args.site_width,
                          args.source_site_width)
            for row in rows:
                frame = f' ({row["columns"]} gate columns plus {row["frame"]})' if row['columns'] != '' else ''
                closed = f', {row["closed"]} breaks closed' if row['closed'] else ''
                source = f', source {row["source_sites"]} sites' if row['source_sites'] != '' else ''
                print(f'icor.retarget: {row["cell"]}: {row["outcome"]} {row["candidate"]}, {row["sites"]} sites'
                      f'{frame}{closed}{source}')
            return 0
        rows = read_report(args.report)
        passed, misses = count(rows, verdicts(args.signoff_report, 'drc'), verdicts(args.signoff_report, 'lvs'),
                               args.library)
    except (RetargetError, netlists.NetlistError) as error:
        print(f'icor.retarget: {error}', file=sys.stderr)
        return 1
    total = len(passed) + len(misses)
    print(f'icor.retarget: {len(passed)} of {total} transistor cells kept or re-placed and clean in drc and lvs')
    for cell, reason in misses:
        print(f'icor.retarget: miss {cell}: {reason}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
