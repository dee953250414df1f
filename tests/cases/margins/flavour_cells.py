"""Writes small cells for the flavour rules in an abutted array, each in its
own GDS, and cells.lef with their sizes. island_NNN holds an nfet_01v8_lvt
gate whose lvtn island lies NNN nm above the cell's bottom edge, and hole_NNN
a pfet_01v8 gate NNN nm from the left edge in a hole of the hvtp band."""
import os
import sys
import tomllib

import klayout.db as db

LAYERS = {"diff": (65, 20), "poly": (66, 20), "nwell": (64, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "lvtn": (125, 44)}
STEP = 0.005
WIDTH = 2.76     # six sites
HEIGHT = 2.72


def island(bottom):
    """The island reaches the bottom edge's side of the gate, which it encloses well past lvtn.4b."""
    return [("nsdm", (0, 0, WIDTH, 1.015)), ("lvtn", (1.0, bottom, 2.0, bottom + 0.9)),
            ("diff", (1.04, bottom + 0.25, 1.71, bottom + 0.67)), ("poly", (1.3, bottom + 0.11, 1.45, bottom + 0.81))]


def hole(side, value):
    """A gate across a vertical pdiff strip; the band starts hvtp.4 past its right side
    and stops hvtp.2 short of the right edge, so the left edge is the only one at issue."""
    return [("nwell", (-0.19, 1.305, WIDTH + 0.19, 2.91)), ("psdm", (0, 1.355, WIDTH, 2.91)),
            ("diff", (side, 1.5, side + 0.42, 2.3)), ("poly", (side - 0.14, 1.8, side + 0.56, 1.95)),
            ("hvtp", (side + 0.42 + value["hvtp_space_gate"], 1.25, WIDTH - value["hvtp_space"], HEIGHT))]


def write(path, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, (x0, y0, x1, y1) in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))
    layout.write(path)


def main():
    if len(sys.argv) != 3:
        print("usage: flavour_cells.py RULES OUT_DIR")
        return 2
    with open(sys.argv[1], "rb") as handle:
        value = {key: rule["value"] for key, rule in tomllib.load(handle)["rule"].items()}
    out_dir = sys.argv[2]
    # a mirrored copy's island comes twice as far away, so half of lvtn.2 passes
    half = value["lvtn_space"] / 2
    cells = {f"island_{round(d * 1000)}": island(d) for d in (round(half - STEP, 3), round(half, 3))}
    gate = value["hvtp_space_gate"]
    cells.update({f"hole_{round(s * 1000)}": hole(s, value) for s in (round(gate - STEP, 3), round(gate, 3))})
    lef = ["VERSION 5.7 ;"]
    for name, shapes in cells.items():
        write(os.path.join(out_dir, name + ".gds"), name, shapes)
        lef += [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0.000 0.000 ;", f"  SIZE {WIDTH:.3f} BY {HEIGHT:.3f} ;", f"END {name}"]
    with open(os.path.join(out_dir, "cells.lef"), "w") as handle:
        handle.write("\n".join(lef + ["END LIBRARY", ""]))
    print(" ".join(sorted(cells)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
