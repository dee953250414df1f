"""Builds one small GDS per margin-deck case, runs the deck on it and checks
that exactly the expected rule reports. Each rule has a case at its table
value, which must pass, and one a grid step past it, which must fail; a
contact size fails a grid step either side of it. A rule without cases fails
the run. With --oblong, the run holds only contacts a grid step longer one way.
With --flavour, the deck runs only its hvtp and lvtn rules, and every other
case must pass."""
import os
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYERS = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "hvtp": (78, 44), "lvtn": (125, 44), "nwell": (64, 20), "nsdm": (93, 44), "psdm": (94, 20),
          "npc": (95, 20)}
STEP = 0.005


def layout(shapes):
    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell("CASE")
    for layer, (x0, y0, x1, y1) in shapes:
        top.shapes(out.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))
    return out


def pair(layer, width, gap, height=1.0):
    return [(layer, (0, 1.0, width, 1.0 + height)), (layer, (width + gap, 1.0, 2 * width + gap, 1.0 + height))]


def enclosed(outer, inner, size, margin, base=(1.0, 1.0)):
    x, y = base
    return [(outer, (x - margin, y - margin, x + size + margin, y + size + margin)), (inner, (x, y, x + size, y + size))]


def transistor(endcap, source_drain, width=0.6):
    """An nfet with its gate at x = source_drain; diff 1.0 um above the origin."""
    return [("nsdm", (-1, 0, 3, 3)), ("diff", (0, 1.0, 2 * source_drain + 0.15, 1.0 + width)),
            ("poly", (source_drain, 1.0 - endcap, source_drain + 0.15, 1.0 + width + endcap))]


def pfet(extra):
    """A pfet with its gate at x = 0.5 to 0.65 and diffusion from y = 1.0 to 1.6, in nwell and psdm."""
    return [("nwell", (-1, 0, 3, 3)), ("psdm", (-1, 0, 3, 3)), ("diff", (0, 1.0, 1.15, 1.6)), ("poly", (0.5, 0.8, 0.65, 1.8))] + extra


def licon(width, height=None):
    """A cut of the given size at (1, 1) in diffusion and li that enclose it well past their rules."""
    height = width if height is None else height
    return [("diff", (0.8, 0.8, 1.2 + width, 1.2 + height)), ("licon", (1, 1, 1 + width, 1 + height)),
            ("li", (0.9, 0.98, 1.1 + width, 1.02 + height))]


def mcon(width, height=None):
    """An mcon of the given size at (1, 1) in li and met1 that enclose it well past their rules."""
    height = width if height is None else height
    return [("li", (0.9, 0.8, 1.1 + width, 1.2 + height)), ("mcon", (1, 1, 1 + width, 1 + height)),
            ("met1", (0.92, 0.9, 1.08 + width, 1.1 + height))]


def via(width, height=None):
    """A via of the given size at (1, 1) in met1 and met2 that enclose it well past their rules."""
    height = width if height is None else height
    return [("met1", (0.8, 0.8, 1.2 + width, 1.2 + height)), ("via", (1, 1, 1 + width, 1 + height)),
            ("met2", (0.8, 0.8, 1.2 + width, 1.2 + height))]


def oblong_cases(v):
    """Contacts of the right width that are a grid step longer one way."""
    return [("licon_size a step longer", "licon.1", licon(v["licon_size"], round(v["licon_size"] + STEP, 3))),
            ("mcon_size a step longer", "ct.1", mcon(v["mcon_size"], round(v["mcon_size"] + STEP, 3))),
            ("via_size a step longer", "via.1a", via(v["via_size"], round(v["via_size"] + STEP, 3)))]


def cases(v):
    """(name, expected failing rule or None, shapes) for table values v."""
    out = []
    def both(key, rule, build):
        out.append((key + " at table value", None, build(v[key])))
        out.append((key + " a step past", rule, build(round(v[key] - STEP, 3))))
    both("diff_width", "difftap.1", lambda w: [("diff", (0, 0, w, 1))])
    both("poly_width", "poly.1a", lambda w: [("poly", (0, 0, w, 1))])
    both("gate_width", "difftap.2", lambda w: transistor(v["poly_extend_gate"], v["diff_extend_gate"], w))
    both("li_width", "li.1", lambda w: [("li", (0, 0, w, 1))])
    both("m1_width", "m1.1", lambda w: [("met1", (0, 0, w, 1))])
    both("npc_width", "npc.1", lambda w: [("npc", (0, 0, w, 1))])
    both("m2_width", "m2.1", lambda w: [("met2", (0, 0, w, 1))])
    both("hvtp_width", "hvtp.1", lambda w: [("hvtp", (0, 0, w, 1))])
    both("hvtp_space", "hvtp.2", lambda s: pair("hvtp", 0.5, s))
    both("hvtp_enclose_gate", "hvtp.3", lambda e: pfet([("hvtp", (0.5 - e, 1.0 - e, 0.65 + e, 1.6 + e))]))
    both("hvtp_space_gate", "hvtp.4", lambda s: pfet([("hvtp", (0.65 + s, 0.5, 1.65 + s, 2.1))]))
    out.append(("hvtp_space_gate across the band's edge", "hvtp.4", pfet([("hvtp", (0.6, 0.5, 1.6, 2.1))])))
    both("hvtp_area", "hvtp.5", lambda a: [("hvtp", (0, 0, 0.5, round(a / 0.5 + 0.0005, 3)))])
    # an nfet_01v8_lvt gate is x = 0.5 to 0.65 by y = 1.0 to 1.6
    lvt_gate = transistor(v["poly_extend_gate"], 0.5)
    both("lvtn_width", "lvtn.1a", lambda w: [("lvtn", (0, 0, w, 1))])
    both("lvtn_space", "lvtn.2", lambda s: pair("lvtn", 0.5, s))
    both("lvtn_space_gate", "lvtn.3a", lambda s: lvt_gate + [("lvtn", (0.65 + s, 0.5, 1.65 + s, 2.1))])
    out.append(("lvtn_space_gate across the island's edge", "lvtn.3a", lvt_gate + [("lvtn", (0.6, 0.5, 1.6, 2.1))]))
    both("lvtn_space_pdiff", "lvtn.3b", lambda s: pfet([("lvtn", (1.15 + s, 0.5, 1.65 + s, 2.1))]))
    both("lvtn_enclose_gate", "lvtn.4b", lambda e: lvt_gate + [("lvtn", (0.5 - e, 1.0 - e, 0.65 + e, 1.6 + e))])
    both("lvtn_space_hvtp", "lvtn.9", lambda s: [("lvtn", (0, 1.0, 0.5, 2.0)), ("hvtp", (0.5 + s, 1.0, 1.0 + s, 2.0))])
    out.append(("lvtn_space_hvtp overlapping", "lvtn.9", [("lvtn", (0, 1.0, 0.5, 2.0)), ("hvtp", (0.4, 1.0, 0.9, 2.0))]))
    both("lvtn_area", "lvtn.13", lambda a: [("lvtn", (0, 0, 0.5, round(a / 0.5 + 0.0005, 3)))])
    both("diff_space", "difftap.3", lambda s: pair("diff", 0.5, s))
    both("poly_space", "poly.2", lambda s: pair("poly", 0.5, s))
    both("li_space", "li.3", lambda s: pair("li", 0.5, s))
    both("m1_space", "m1.2", lambda s: pair("met1", 0.5, s))
    both("npc_space", "npc.2", lambda s: pair("npc", 0.5, s))
    both("m2_space", "m2.2", lambda s: pair("met2", 0.5, s))
    both("via_space", "via.2", lambda s: [("met1", (-0.1, 0.9, 0.6, 1.25)), ("met2", (-0.1, 0.9, 0.6, 1.25))] + pair("via", 0.15, s, 0.15))
    both("npc_space_gate", "npc.4", lambda s: transistor(0.2, 0.5) + [("npc", (0.4, 1.6 + s, 0.8, 2.1 + s))])
    both("licon_space", "licon.2", lambda s: [("diff", (-0.2, 0.8, 1.0, 1.4))] + [(l, r) for l, r in pair("licon", 0.17, s, 0.17)] +
         [("li", (-0.1, 0.9, 0.9, 1.27))])
    both("mcon_space", "ct.2", lambda s: [("li", (-0.1, 0.9, 0.6, 1.27)), ("met1", (-0.1, 0.9, 0.6, 1.27))] + pair("mcon", 0.17, s, 0.17))
    both("poly_space_diff", "poly.4", lambda s: [("diff", (0, 0, 1, 1)), ("poly", (1 + s, 0, 1.5 + s, 1))])
    def cut(outer, e, along, extra=()):
        """A cut at (1, 1) with `outer` enclosing it by e above and below and by `along` at the sides."""
        return [(outer, (1 - along, 1 - e, 1.17 + along, 1.17 + e)), ("licon", (1, 1, 1.17, 1.17))] + list(extra)
    li_over = [("li", (0.91, 0.99, 1.26, 1.18))]
    both("diff_enclose_licon", "licon.5a", lambda e: cut("diff", e, v["diff_enclose_licon_one"], li_over))
    both("diff_enclose_licon_one", "licon.5c", lambda e: cut("diff", v["diff_enclose_licon"], e, li_over))
    both("poly_enclose_licon", "licon.8", lambda e: cut("poly", e, v["poly_enclose_licon_one"], li_over + [("npc", (0.7, 0.7, 1.5, 1.5))]))
    both("poly_enclose_licon_one", "licon.8a", lambda e: cut("poly", v["poly_enclose_licon"], e, li_over + [("npc", (0.7, 0.7, 1.5, 1.5))]))
    both("li_enclose_licon_one", "li.5", lambda e: [("diff", (0.8, 0.8, 1.4, 1.4)), ("licon", (1, 1, 1.17, 1.17)),
                                                    ("li", (1 - v["li_enclose_licon"], 1 - e, 1.17 + v["li_enclose_licon"], 1.17 + e))])
    both("li_enclose_licon", "li.5", lambda e: [("diff", (0.8, 0.8, 1.4, 1.4)), ("licon", (1, 1, 1.17, 1.17)), ("li", (1 - e, 1 - 0.09, 1.17 + e, 1.17 + 0.09))])
    both("li_enclose_mcon", "ct.4", lambda e: [("li", (1 - e, 1 - 0.2, 1.17 + e, 1.37)), ("mcon", (1, 1, 1.17, 1.17)), ("met1", (0.9, 0.8, 1.27, 1.37))])
    both("m1_enclose_mcon", "m1.4", lambda e: [("li", (0.9, 0.8, 1.27, 1.37)), ("mcon", (1, 1, 1.17, 1.17)),
                                               ("met1", (1 - v["m1_enclose_mcon_one"], 1 - e - 0.2, 1.17 + v["m1_enclose_mcon_one"], 1.17 + e))])
    both("m1_enclose_mcon_one", "m1.5", lambda e: [("li", (0.9, 0.8, 1.27, 1.37)), ("mcon", (1, 1, 1.17, 1.17)),
                                                   ("met1", (1 - e, 1 - v["m1_enclose_mcon"], 1.17 + e, 1.17 + v["m1_enclose_mcon"] + 0.2))])
    def via_in(outer, e, along):
        """A via at (1, 1) with `outer` enclosing it by e above and below and by `along` at the sides."""
        other = "met2" if outer == "met1" else "met1"
        return [(outer, (1 - along, 1 - e, 1.15 + along, 1.15 + e)), ("via", (1, 1, 1.15, 1.15)), (other, (0.8, 0.8, 1.35, 1.35))]
    both("m1_enclose_via", "via.4a", lambda e: via_in("met1", e, v["m1_enclose_via_one"]))
    both("m1_enclose_via_one", "via1.5a", lambda e: via_in("met1", v["m1_enclose_via"], e))
    both("m2_enclose_via", "m2.4", lambda e: via_in("met2", e, v["m2_enclose_via_one"]))
    both("m2_enclose_via_one", "m2.5", lambda e: via_in("met2", v["m2_enclose_via"], e))
    both("npc_enclose_poly_licon", "licon.15", lambda e: enclosed("poly", "licon", 0.17, 0.09) + enclosed("li", "licon", 0.17, 0.09) +
         enclosed("npc", "licon", 0.17, e))
    both("nwell_enclose_pdiff", "difftap.8", lambda e: [("psdm", (0, 0, 3, 3)), ("diff", (1, 1, 1.5, 1.5)), ("nwell", (1 - e, 1 - e, 1.5 + e, 1.5 + e))])
    both("nsdm_enclose_diff", "nsd.5a", lambda e: [("diff", (1, 1, 1.5, 1.5)), ("nsdm", (1 - e, 1 - e, 1.5 + e, 1.5 + e))])
    both("psdm_enclose_diff", "psd.5a", lambda e: [("nwell", (0, 0, 3, 3)), ("diff", (1, 1, 1.5, 1.5)), ("psdm", (1 - e, 1 - e, 1.5 + e, 1.5 + e))])
    both("nwell_space_ndiff", "difftap.9", lambda s: [("nsdm", (0, 0, 1, 1)), ("diff", (0.2, 0.2, 0.8, 0.8)), ("nwell", (0.8 + s, 0, 3, 1))])
    both("diff_extend_gate", "poly.7", lambda s: transistor(v["poly_extend_gate"], s))
    both("poly_extend_gate", "poly.8", lambda e: transistor(e, v["diff_extend_gate"]))
    both("licon_space_gate", "licon.11", lambda s: transistor(0.2, 0.5) + [("licon", (0.5 + 0.15 + s, 1.1, 0.5 + 0.15 + s + 0.17, 1.27)),
                                                                               ("li", (0.5 + 0.15 + s - 0.01, 1.0, 0.5 + 0.15 + s + 0.18, 1.37))])
    both("poly_licon_space_diff", "licon.14", lambda s: enclosed("poly", "licon", 0.17, 0.09, (1, 1)) + enclosed("li", "licon", 0.17, 0.09, (1, 1)) +
         enclosed("npc", "licon", 0.17, 0.2, (1, 1)) + [("diff", (1.17 + s, 1, 2, 1.17))])
    both("psdm_space_poly_licon", "licon.9", lambda s: enclosed("poly", "licon", 0.17, 0.09, (1, 1)) + enclosed("li", "licon", 0.17, 0.09, (1, 1)) +
         enclosed("npc", "licon", 0.17, 0.2, (1, 1)) + [("psdm", (1.17 + s, 0, 3, 3))])
    both("diff_licon_space_npc", "licon.13", lambda s: enclosed("diff", "licon", 0.17, 0.1, (1, 1)) + enclosed("li", "licon", 0.17, 0.09, (1, 1)) +
         [("npc", (1.17 + s, 0, 2, 3))])
    # a contact has one size, so a grid step smaller or larger fails
    size = v["licon_size"]
    out.append(("licon_size at table value", None, licon(size)))
    out.append(("licon_size a step smaller", "licon.1", licon(round(size - STEP, 3))))
    out.append(("licon_size a step larger", "licon.1", licon(round(size + STEP, 3))))
    size = v["mcon_size"]
    out.append(("mcon_size at table value", None, mcon(size)))
    out.append(("mcon_size a step smaller", "ct.1", mcon(round(size - STEP, 3))))
    out.append(("mcon_size a step larger", "ct.1", mcon(round(size + STEP, 3))))
    both("li_area", "li.6", lambda a: [("li", (0, 0, 0.17, round(a / 0.17 + 0.0005, 3)))])
    both("m1_area", "m1.6", lambda a: [("met1", (0, 0, 0.2, round(a / 0.2 + 0.0005, 3)))])
    both("m2_area", "m2.6", lambda a: [("met2", (0, 0, 0.2, round(a / 0.2 + 0.0005, 3)))])
    size = v["via_size"]
    out.append(("via_size at table value", None, via(size)))
    out.append(("via_size a step smaller", "via.1a", via(round(size - STEP, 3))))
    out.append(("via_size a step larger", "via.1a", via(round(size + STEP, 3))))
    # the rails keep the kit's mcon: no margin is asked of an mcon inside the rail band
    out.append(("rail mcon with the kit's enclosure", None, [("li", (0, -0.085, 1, 0.085)), ("mcon", (0.145, -0.085, 0.315, 0.085)),
                                                             ("met1", (0, -0.24, 1, 0.24))]))
    out.append(("inner mcon with the kit's enclosure", "ct.4", [("li", (0, 1.0, 1, 1.17)), ("mcon", (0.145, 1.0, 0.315, 1.17)),
                                                               ("met1", (0, 0.9, 1, 1.27))]))
    return out


PITCH = 5.0    # um between cases, far beyond any rule; up to 200 cases stay inside the deck's rail band


def main():
    if len(sys.argv) not in (3, 4) or sys.argv[3:] not in ([], ["--oblong"], ["--flavour"]):
        print("usage: deck_cases.py DECK VALUES [--oblong | --flavour]")
        return 2
    deck, values_file = sys.argv[1], sys.argv[2]
    option = sys.argv[3] if len(sys.argv) == 4 else ""
    values = {}
    with open(values_file) as handle:
        for line in handle:
            key, value = line.split()
            values[key] = float(value)
    if option == "--oblong":
        all_cases = oblong_cases(values)
    else:
        all_cases = cases(values)
        if option == "--flavour":
            # the flavour run reports the hvtp and lvtn rules and nothing else
            all_cases = [(name, rule if rule and rule.startswith(("hvtp.", "lvtn.")) else None, shapes) for name, rule, shapes in all_cases]
        # every rule of the table has its cases, named by its key
        missing = sorted(set(values) - {name.split()[0] for name, _, _ in all_cases})
        if missing:
            print(f"FAIL no cases for {', '.join(missing)}")
            return 1
    # every case in one layout, each shifted along x, so that one run checks all
    shapes = []
    for index, (_, _, case_shapes) in enumerate(all_cases):
        for layer, (x0, y0, x1, y1) in case_shapes:
            shapes.append((layer, (x0 + index * PITCH, y0, x1 + index * PITCH, y1)))
    with tempfile.TemporaryDirectory() as work:
        gds = os.path.join(work, "cases.gds")
        report = os.path.join(work, "cases.lyrdb")
        layout(shapes).write(gds)
        rules = "flavour" if option == "--flavour" else "all"
        run = subprocess.run(["klayout", "-b", "-r", deck, "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", f"rules={rules}"],
                             capture_output=True, text=True)
        if run.returncode != 0 or not os.path.exists(report):
            print(f"FAIL klayout did not finish: {run.stderr[-400:]}")
            return 1
        found = [set() for _ in all_cases]
        root = ElementTree.parse(report).getroot()
        for item in root.find("items").findall("item"):
            rule = item.findtext("category").strip("'").split()[0]
            text = item.find("values").findtext("value")
            x = float(text.split("(")[1].split(",")[0])
            found[int((x + PITCH / 2) // PITCH)].add(rule)
    failures = 0
    for (name, rule, _), got in zip(all_cases, found):
        expected = {rule} if rule else set()
        if got != expected:
            print(f"FAIL {name}: expected {sorted(expected)}, got {sorted(got)}")
            failures += 1
        else:
            print(f"ok   {name}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
