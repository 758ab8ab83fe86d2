# Front-end rules of the kit's KLayout deck
import argparse
import os
import shutil
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb

from icor import template as templates

DECK = os.path.join('libs.tech', 'klayout', 'drc', 'sky130A.lydrc')
# The deck ships with its front-end section off and four threads.
SWITCHES = (('FEOL    = false', 'FEOL    = true'), ('threads(4)', 'threads(1)'))
# categories that only the front-end section writes
FRONT_END = ('hvtp.4', 'lvtn.4b')
STANDARDC = (81, 4)
GAP = 5000
# row offsets in sites, the last two in widths of the cell under test
OFFSETS = ((0, 0), (0, 0), (0, 0), (1, 0), (2, 0), (2, 1), (2, 2))


class FrontendError(Exception):
    pass


def deck(kit_root, folder):
    """A copy of the kit's deck in folder, with its front-end section on and one thread."""
    path = os.path.join(kit_root, DECK)
    if not os.path.isfile(path):
        raise FrontendError(f'no KLayout deck at {path}')
    with open(path) as handle:
        text = handle.read()
    for old, new in SWITCHES:
        if text.count(old) != 1:
            raise FrontendError(f'{path}: expected the line "{old}" once, found it {text.count(old)} times')
        text = text.replace(old, new)
    copy = os.path.join(folder, 'sky130A_front_end.lydrc')
    with open(copy, 'w') as handle:
        handle.write(text)
    return copy


def spot(value):
    """Centre of one marker in um."""
    for test, get in ((value.is_edge_pair, value.edge_pair), (value.is_polygon, value.polygon),
                      (value.is_box, value.box), (value.is_edge, value.edge)):
        if test():
            centre = get().bbox().center()
            return round(centre.x, 3), round(centre.y, 3)
    raise FrontendError(f'a marker that is not a shape: {value.to_s()}')


def read_report(report):
    """Markers of each rule in a KLayout report database, as centres in um."""
    if not os.path.isfile(report):
        raise FrontendError(f'no report {report}')
    database = rdb.ReportDatabase('')
    try:
        database.load(report)
    except RuntimeError as error:
        raise FrontendError(f'{report} cannot be read: {error}') from error
    markers = {}
    names = set()
    for category in database.each_category():
        names.add(category.name())
        for item in database.each_item_per_category(category.rdb_id()):
            values = list(item.each_value())
            if not values:
                raise FrontendError(f'{report}: a marker of {category.name()} has no shape')
            markers.setdefault(category.name(), []).append(spot(values[0]))
    missing = [name for name in FRONT_END if name not in names]
    if missing:
        raise FrontendError(f'{report} has no category {", ".join(missing)}, so the front-end rules did not run')
    return markers


def run(deck_path, gds, report):
    """Run the deck on a layout and return its markers."""
    if not os.path.isfile(gds):
        raise FrontendError(f'no layout {gds}')
    if shutil.which('klayout') is None:
        raise FrontendError('klayout is not on PATH')
    if os.path.exists(report):
        os.remove(report)
    log = report + '.log'
    with open(log, 'w') as handle:
        result = subprocess.run(['klayout', '-b', '-r', deck_path, '-rd', f'input={os.path.abspath(gds)}',
                                 '-rd', f'report={os.path.abspath(report)}'], stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FrontendError(f'klayout stopped with exit code {result.returncode} on {gds} (see {log})')
    return read_report(report)


def width(cell, layout):
    """Width in dbu of a cell's areaid.standardc outline."""
    layer = layout.find_layer(*STANDARDC)
    box = cell.bbox_per_layer(layer) if layer is not None else db.Box()
    if box.empty():
        raise FrontendError(f'{cell.name} has no areaid.standardc outline')
    return box.width()


class Sheet:
    """One layout that gathers the cells and arrays to check, each kept apart from the others."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell('frontend')
        self.x = 0
        self.spans = []

    def cell(self, gds, name=None):
        """A cell of a GDS file, read into the sheet once."""
        if name is not None and self.layout.has_cell(name):
            return self.layout.cell(name)
        if not os.path.isfile(gds):
            raise FrontendError(f'no layout {gds}')
        source = db.Layout()
        source.read(gds)
        if name is None:
            tops = source.top_cells()
            if len(tops) != 1:
                raise FrontendError(f'{gds} has {len(tops)} top cells')
            name = tops[0].name
            if self.layout.has_cell(name):
                return self.layout.cell(name)
        if not source.has_cell(name):
            raise FrontendError(f'{gds} has no cell {name}')
        target = self.layout.create_cell(name)
        target.copy_tree(source.cell(name))
        return target

    def add(self, label, cell):
        """Place a cell alone, beside the last."""
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(self.x, 0)))
        self._span(label, cell.bbox().moved(db.Vector(self.x, 0)))

    def rows(self, label, cell, neighbour, pad, height):
        """The cell in seven rows with shared rails, beside itself, its mirror image and a neighbour.

        Each row holds the cell, its mirror image, the neighbour, the cell and
        the neighbour, with pads before and after so that every row ends at
        one x. The rows are shifted so that the cell meets the row across each
        rail squarely, one site along, and one and two of its widths along.
        """
        site = width(pad, self.layout)
        own = width(cell, self.layout)
        sequence = [(cell, False), (cell, True), (neighbour, False), (cell, False), (neighbour, False)]
        length = sum(width(item, self.layout) for item, _ in sequence)
        starts = [sites * site + widths * own for sites, widths in OFFSETS]
        end = max(starts) + length
        placed = []
        for row, start in enumerate(starts):
            items = [(pad, False)] * (start // site) + sequence
            items += [(pad, False)] * ((end - start - length) // site)
            x = 0
            for item, mirrored in items:
                size = width(item, self.layout)
                flipped = row % 2 == 1
                turn = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                        (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(mirrored, flipped)]
                dx = self.x + x + (size if mirrored else 0)
                dy = (row + 1) * height if flipped else row * height
                placed.append(db.CellInstArray(item.cell_index(), db.Trans(db.Vector(dx, dy)) * turn))
                x += size
        box = db.Box()
        for instance in placed:
            self.top.insert(instance)
            box += instance.bbox(self.layout)
        self._span(label, box)

    def _span(self, label, box):
        self.spans.append((label, box))
        self.x = box.right + GAP

    def owner(self, point):
        """Label of the cell or array that holds a marker at point (um)."""
        x, y = (round(value / self.layout.dbu) for value in point)
        for label, box in self.spans:
            if box.enlarged(db.Vector(GAP // 2, GAP // 2)).contains(db.Point(x, y)):
                return label
        raise FrontendError(f'a marker at ({point[0]}, {point[1]}) lies in no cell of the sheet')

    def write(self, path):
        # Flatten, so that every marker lies in the top cell's coordinates
        # and each placement of a cell is counted on its own.
        self.top.flatten(True)
        options = db.SaveLayoutOptions()
        options.select_cell(self.top.cell_index())
        options.gds2_write_timestamps = False
        self.layout.write(path, options)

    def check(self, deck_path, folder, name):
        """Run the deck on the sheet; markers of each rule for every label."""
        gds = os.path.join(folder, f'{name}.gds')
        self.write(gds)
        found = {label: {} for label, _ in self.spans}
        for rule, points in run(deck_path, gds, os.path.join(folder, f'{name}.lyrdb')).items():
            for point in points:
                found[self.owner(point)].setdefault(rule, []).append(point)
        return found


def summary(found):
    """One line for each label."""
    lines = []
    for label, rules in found.items():
        if not rules:
            lines.append(f'{label}: clean')
            continue
        parts = []
        for rule, points in sorted(rules.items()):
            first = min(points, key=lambda point: (point[1], point[0]))
            parts.append(f'{rule} {len(points)}, first at ({first[0]}, {first[1]})')
        lines.append(f'{label}: {"; ".join(parts)}')
    return lines


def kit_root(tech):
    return os.path.join(os.environ['PDK_ROOT'], tech.kit)


def check_layouts(tech, layouts, work, neighbour=None, pad=None):
    """Markers of each rule for every cell alone and, given a neighbour and a pad, in rows.

    neighbour and pad are (GDS, cell name) pairs. Returns two dicts keyed by
    cell name, alone and in rows; the second is empty without a neighbour.
    """
    os.makedirs(work, exist_ok=True)
    deck_path = deck(kit_root(tech), work)

    # cells alone
    alone = Sheet()
    for gds in layouts:
        cell = alone.cell(gds)
        alone.add(cell.name, cell)
    print(f'icor.frontend: {len(layouts)} cells alone')
    found_alone = alone.check(deck_path, work, 'cells')

    # cells in rows
    found_rows = {}
    if neighbour is not None:
        sheet = Sheet()
        near = sheet.cell(*neighbour)
        filler = sheet.cell(*pad)
        for gds in layouts:
            cell = sheet.cell(gds)
            sheet.rows(cell.name, cell, near, filler, tech.site['height'])
        print(f'icor.frontend: {len(layouts)} cells in rows')
        found_rows = sheet.check(deck_path, work, 'rows')
    return found_alone, found_rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog='icor.frontend')
    parser.add_argument('--template', required=True)
    parser.add_argument('--neighbour', help='GDS:CELL placed beside each cell in the rows')
    parser.add_argument('--pad', help='GDS:CELL one site wide that fills the rows')
    parser.add_argument('--work', required=True, help='folder for the deck, the sheets and the reports')
    parser.add_argument('--report', required=True)
    parser.add_argument('layouts', nargs='+')
    args = parser.parse_args(argv)
    if (args.neighbour is None) != (args.pad is None):
        parser.error('--neighbour and --pad go together')
    try:
        tech = templates.load(args.template)
        alone, rows = check_layouts(tech, args.layouts, args.work,
                                    args.neighbour and tuple(args.neighbour.split(':')),
                                    args.pad and tuple(args.pad.split(':')))
    except (FrontendError, templates.TemplateError, OSError) as error:
        print(f'icor.frontend: {error}', file=sys.stderr)
        return 1
    found = dict(alone)
    found.update((f'{name} in rows', rules) for name, rules in rows.items())
    lines = summary(found)
    with open(args.report, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')
    for line in lines:
        print(f'icor.frontend: {line}')
    return 1 if any(found.values()) else 0


if __name__ == '__main__':
    sys.exit(main())
