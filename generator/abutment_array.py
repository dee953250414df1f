"""Writes one GDS in which every given cell abuts itself and the kit's
sky130_fd_sc_hd__inv_1 as a row-based placement puts them, for the flavour
rules of the margin deck."""
import argparse
import os
import sys

import klayout.db as db

ROW = 2.72
GAP = 2.0    # um between groups, far beyond every hvtp and lvtn rule
KIT_CELL = "sky130_fd_sc_hd__inv_1"
KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

# each flip, and the shift in cell widths and row heights that keeps the flipped cell on its boundary
FLIPS = {"R0": (db.DTrans.R0, 0, 0), "MX": (db.DTrans.M0, 0, 1), "MY": (db.DTrans.M90, 1, 0), "R180": (db.DTrans.R180, 1, 1)}
FLIPPED_ROW = {"R0": "MX", "MY": "R180"}


class InputError(Exception):
    pass


def lef_sizes(path):
    """Width and height of every macro of a LEF, whose origins must be at 0 0."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such LEF")
    sizes = {}
    macro = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.replace(";", " ").split()
            if words[:1] == ["MACRO"] and len(words) == 2:
                macro = words[1]
            elif words[:1] == ["END"] and macro and words[1:] == [macro]:
                macro = None
            elif macro and words[:1] in (["ORIGIN"], ["SIZE"]):
                try:
                    if words[0] == "ORIGIN" and (len(words) != 3 or float(words[1]) != 0 or float(words[2]) != 0):
                        raise InputError(f"{path}:{number}: {macro} has its origin at {' '.join(words[1:])}, not at 0 0")
                    if words[0] == "SIZE":
                        if len(words) != 4 or words[2] != "BY":
                            raise ValueError
                        sizes[macro] = (float(words[1]), float(words[3]))
                except ValueError:
                    raise InputError(f"{path}:{number}: unreadable {words[0]} line of {macro}")
    return sizes


def copy_cell(out, source, name, path):
    """Copies cell `name` of `source`, read from `path`, with its hierarchy into `out`."""
    cell = source.cell(name)
    if cell is None:
        raise InputError(f"{path}: no cell {name}")
    if out.cell(name) is not None:
        raise InputError(f"{path}: a cell named {name} was read already")
    target = out.create_cell(name)
    target.copy_tree(cell)
    return target


def read_gds(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable GDS: {error}")
    return layout


class Array:
    def __init__(self, out, sizes):
        self.top = out.create_cell("ABUTMENT_ARRAY")
        self.sizes = sizes
        self.placements = 0

    def size(self, cell):
        name = cell.name
        if name not in self.sizes:
            raise InputError(f"{name}: no LEF macro gives its size")
        width, height = self.sizes[name]
        if abs(height - ROW) > 1e-6:
            raise InputError(f"{name}: {height} um high, not one row of {ROW} um")
        return width

    def place(self, cell, flip, x, y):
        """The cell with its boundary's lower left corner at (x, y)."""
        code, across, up = FLIPS[flip]
        shift = db.DVector(x + across * self.size(cell), y + up * ROW)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(code, shift)))
        self.placements += 1

    def rows(self, middle, y):
        """A row of (cell, flip, x) facing up at y, with the flipped rows that
        share its VPWR above and its VGND below."""
        for cell, flip, x in middle:
            self.place(cell, flip, x, y)
            self.place(cell, FLIPPED_ROW[flip], x, y + ROW)
            self.place(cell, FLIPPED_ROW[flip], x, y - ROW)

    def groups(self, cell, kit, y):
        """Every pair of the cell and its neighbour in the four flips of both
        sides, and the cell under and over a row of inv_1."""
        width, x = self.size(cell), 0.0
        # with inv_1 on the left, a pair is the mirror image of one drawn here, which no rule tells apart
        for neighbour in (cell, kit):
            for left in FLIPPED_ROW:
                for right in FLIPPED_ROW:
                    self.rows([(cell, left, x), (neighbour, right, x + width)], y)
                    x += width + self.size(neighbour) + GAP
        kit_width = self.size(kit)
        self.place(cell, "R0", x, y)
        tile = x - kit_width
        while tile < x + width + kit_width:
            self.place(kit, "MX", tile, y + ROW)
            self.place(kit, "MX", tile, y - ROW)
            tile += kit_width


def main():
    parser = argparse.ArgumentParser(description="abut each cell with itself and with the kit's inv_1")
    parser.add_argument("out", help="the GDS to write")
    parser.add_argument("cells", nargs="+", help="one GDS per cell, each with one top cell")
    parser.add_argument("--lef", action="append", default=[], help="a LEF that gives the cells' sizes")
    args = parser.parse_args()
    root = os.environ.get("PDK_ROOT", "")
    try:
        if not root:
            raise InputError("PDK_ROOT is not set, so the kit's inv_1 cannot be read")
        kit_gds = os.path.join(root, KIT_GDS)
        kit_layout = read_gds(kit_gds)
        sizes = {}
        for lef in [os.path.join(root, KIT_LEF)] + args.lef:
            sizes.update(lef_sizes(lef))
        out = db.Layout()
        out.dbu = 0.001
        kit = copy_cell(out, kit_layout, KIT_CELL, kit_gds)
        cells = []
        for path in args.cells:
            layout = read_gds(path)
            tops = layout.top_cells()
            if len(tops) != 1:
                raise InputError(f"{path}: {len(tops)} top cells, where one cell is expected")
            cells.append(copy_cell(out, layout, tops[0].name, path))
        array = Array(out, sizes)
        # each cell's groups in a band of their own, one empty row apart
        for index, cell in enumerate(cells):
            array.groups(cell, kit, index * 4 * ROW)
    except InputError as error:
        print(f"abutment array: {error}")
        return 1
    out.write(args.out)
    print(f"{args.out}: {len(cells)} cell(s) beside themselves and {KIT_CELL}, {array.placements} placements")
    return 0


if __name__ == "__main__":
    sys.exit(main())
