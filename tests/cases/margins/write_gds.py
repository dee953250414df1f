"""Writes two small layouts for the margin check at the rule table's values:
clean.gds, which every rule passes, and one_violation.gds, the same layout
with its two li wires one grid step closer than li_space."""
import os
import sys
import tomllib

import klayout.db as db

LAYERS = {"li": (67, 20), "mcon": (67, 44), "met1": (68, 20)}
STEP = 0.005


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("MARGINS")
    for layer, (x0, y0, x1, y1) in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))
    layout.write(path)


def shapes(value, li_gap):
    """Two li wires li_gap apart, two met1 wires at m1_space, and an mcon landing."""
    li, m1 = value["li_width"], value["m1_width"]
    out = [("li", (1.0, 1.0, 1.0 + li, 2.0)), ("li", (1.0 + li + li_gap, 1.0, 1.0 + 2 * li + li_gap, 2.0))]
    out += [("met1", (3.0, 1.0, 3.0 + m1, 2.0)), ("met1", (3.0 + m1 + value["m1_space"], 1.0, 3.0 + 2 * m1 + value["m1_space"], 2.0))]
    # an mcon at (5, 1) with li and met1 at exactly their enclosures
    size = value["mcon_size"]
    x0, y0, x1, y1 = 5.0, 1.0, 5.0 + size, 1.0 + size
    out.append(("mcon", (x0, y0, x1, y1)))
    li_x = value["li_enclose_mcon"]
    out.append(("li", (x0 - li_x, y0 - 0.2, x1 + li_x, y1 + 0.2)))
    m1_x, m1_y = value["m1_enclose_mcon_one"], value["m1_enclose_mcon"]
    out.append(("met1", (x0 - m1_x, y0 - m1_y - 0.1, x1 + m1_x, y1 + m1_y + 0.1)))
    return out


def main():
    rules, out_dir = sys.argv[1], sys.argv[2]
    with open(rules, "rb") as handle:
        table = tomllib.load(handle)
    value = {key: rule["value"] for key, rule in table["rule"].items()}
    write(os.path.join(out_dir, "clean.gds"), shapes(value, value["li_space"]))
    write(os.path.join(out_dir, "one_violation.gds"), shapes(value, round(value["li_space"] - STEP, 3)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
