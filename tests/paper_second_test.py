import csv
import math
import re
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import paper  # noqa: E402

CELL = "sumplace__fa_ccmos28t_1"
CORNER = "tt_025C_1v80"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "lib" / f"sumplace__{CORNER}.lib"
LIMITS = ROOT / "signoff" / "sumplace.limits.toml"
VDD = next(corner["vdd"] for corner in tomllib.loads(LIMITS.read_text())["corner"] if corner["name"] == CORNER)
LOAD_PF = 0.010
PATTERN_NS = 40.0

# A falls alone at 15 ns, from A B CIN = 101 to 001, so SUM rises through the negative A arc.
DELAY_PATTERN = "a100_b50_cin25"
DELAY_EDGE = ("sum", "rise", 15.0)
DELAY_ARC = ("A", "SUM", "negative_unate", "cell_rise")
DELAY_TOLERANCE = 0.10

# Every pattern's power is held to the estimate. The bench ran 13% to 21% of
# the estimate under it across the 27 patterns on the build of commit 91b5341.
# An edge that moves both outputs adds two internal energies, and each of them
# was characterised with the other output switching as well.
POWER_PATTERN = "a100_b25_cin25"
POWER_TOLERANCE = 0.30

# The first inverter drives the second one's gates, 0.6 and 0.42 um wide and
# 0.15 um long. Their 0.153 um2 of 4.15 nm oxide hold 1.3 fF, and the gate
# overlaps bring that to about 2 fF.
SECOND_INVERTER_GATE_PF = 0.002

LIBERTY_STATEMENT = re.compile(
    r'\s*(?:(?P<group>\w+)\s*\((?P<arguments>[^)]*)\)\s*(?P<end>[{;])'
    r'|(?P<name>\w+)\s*:\s*(?P<value>[^;{}]*?)\s*;'
    r'|(?P<close>\}))')


class FigureError(Exception):
    pass


# Liberty

def read_liberty(text):
    """Groups as dictionaries of kind, name, attributes and groups."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL).replace("\\\n", " ")
    top = {"kind": "", "name": "", "attributes": {}, "groups": []}
    stack = [top]
    position = 0
    while text[position:].strip():
        match = LIBERTY_STATEMENT.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise FigureError(f"Liberty line {line}: cannot read '{text[position:].strip().splitlines()[0]}'")
        position = match.end()
        if match["close"]:
            if len(stack) == 1:
                raise FigureError("Liberty closes a group it never opened")
            stack.pop()
        elif match["name"]:
            stack[-1]["attributes"][match["name"]] = match["value"].strip('"')
        elif match["end"] == ";":
            stack[-1]["attributes"][match["group"]] = match["arguments"]
        else:
            group = {"kind": match["group"], "name": match["arguments"].strip().strip('"'),
                     "attributes": {}, "groups": []}
            stack[-1]["groups"].append(group)
            stack.append(group)
    if len(stack) != 1:
        raise FigureError("Liberty ends inside a group")
    return top


def only(groups, what):
    if len(groups) != 1:
        raise FigureError(f"{len(groups)} groups for {what}, not one")
    return groups[0]


def child(group, kind, name=None, **attributes):
    return [each for each in group["groups"] if each["kind"] == kind and name in (None, each["name"])
            and all(each["attributes"].get(key) == value for key, value in attributes.items())]


def output_pin(library, cell, output):
    cell_group = only(child(only(library["groups"], "the library"), "cell", cell), cell)
    return only(child(cell_group, "pin", output), f"{cell} pin {output}")


def numbers(text):
    return [float(field) for field in text.replace('"', " ").replace(",", " ").split()]


def table(group):
    """Input slews, loads and rows of values of one lookup table."""
    slews = numbers(group["attributes"]["index_1"])
    loads = numbers(group["attributes"]["index_2"])
    values = numbers(group["attributes"]["values"])
    if len(values) != len(slews) * len(loads):
        raise FigureError(f"{group['kind']} has {len(values)} values for a {len(slews)} by {len(loads)} table")
    rows = [values[k * len(loads):(k + 1) * len(loads)] for k in range(len(slews))]
    return slews, loads, rows


def bilinear(lookup, slew, load):
    slews, loads, rows = lookup

    def bracket(axis, value):
        k = 0
        while k < len(axis) - 2 and value > axis[k + 1]:
            k += 1
        return k, (value - axis[k]) / (axis[k + 1] - axis[k])

    i, x = bracket(slews, slew)
    j, y = bracket(loads, load)
    return ((1 - x) * (1 - y) * rows[i][j] + x * (1 - y) * rows[i + 1][j]
            + (1 - x) * y * rows[i][j + 1] + x * y * rows[i + 1][j + 1])


def delay_table(library, cell, arc):
    related, output, sense, kind = arc
    timing = only(child(output_pin(library, cell, output), "timing", related_pin=related, timing_sense=sense),
                  f"{output} timing from {related}, {sense}")
    return table(only(child(timing, kind), f"{kind} of {output} from {related}"))


def energy_table(library, cell, related, output, rising):
    power = only(child(output_pin(library, cell, output), "internal_power", related_pin=related),
                 f"{output} internal_power from {related}")
    kind = "rise_power" if rising else "fall_power"
    return table(only(child(power, kind), f"{kind} of {output} from {related}"))


def input_capacitance(library, cell, related):
    cell_group = only(child(only(library["groups"], "the library"), "cell", cell), cell)
    return float(only(child(cell_group, "pin", related), f"{cell} pin {related}")["attributes"]["capacitance"])


# Bench run

def run_bench(folder, netlist=NETLIST):
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "paper.py"), CELL, "--netlist", str(netlist),
         "--corner", CORNER, "--out", str(folder)], capture_output=True, text=True)
    if result.returncode != 0:
        raise FigureError(f"paper.py exited with {result.returncode}: {result.stderr.strip()}")
    return result.stdout


def bench_delay(path, pattern, output, edge, after_ns):
    """The delay in ns and the event time at the cell in ns of the first such edge after after_ns."""
    with open(path, newline="") as file:
        rows = list(csv.reader(file))
    if not rows or rows[0] != ["pattern", "output", "edge", "event_ns", "delay_ns"]:
        raise FigureError(f"{path} has no delays.csv header")
    found = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            name, out, direction, event, delay = row
            event, delay = float(event), float(delay)
            if not (math.isfinite(event) and math.isfinite(delay)):
                raise ValueError
        except ValueError:
            raise FigureError(f"{path}:{number}: cannot read {','.join(row)}") from None
        if (name, out, direction) == (pattern, output, edge) and event > after_ns:
            found.append((event, delay))
    if not found:
        raise FigureError(f"{path} has no {output} {edge} in {pattern} after {after_ns} ns")
    event, delay = min(found)
    return delay, event


def bench_power(log, pattern):
    try:
        return paper.read_powers(log)[pattern]
    except paper.BenchError as error:
        raise FigureError(str(error)) from None


# Waveforms

def slew(record, name, when):
    """The 20% to 80% time in s of the edge of one signal that crosses 50% nearest to when."""
    times, values = record["time"], record[name]
    middle = min(paper.crossings(times, values, VDD / 2), key=lambda crossing: abs(crossing[0] - when))
    points = []
    for share in (0.2, 0.8):
        found = [t for t, rising in paper.crossings(times, values, share * VDD) if rising == middle[1]]
        if not found:
            raise FigureError(f"{name} never crosses {share:.0%} of VDD")
        points.append(min(found, key=lambda t: abs(t - middle[0])))
    return abs(points[1] - points[0])


def switching_events(pattern):
    """Each event of a pattern as (source time in ns, inputs that switch, levels before, levels after)."""
    megahertz = dict(zip(paper.INPUTS, map(int, re.findall(r"\d+", pattern))))
    half_periods = {name: 500 / frequency for name, frequency in megahertz.items()}
    times = sorted({k * half for half in half_periods.values() for k in range(int(PATTERN_NS / half))})
    levels = {name: False for name in paper.INPUTS}
    events = []
    for when in times:
        moving = [name for name in paper.INPUTS if when % half_periods[name] == 0]
        after = dict(levels, **{name: not levels[name] for name in moving})
        events.append((when, moving, levels, after))
        levels = after
    return events


def event_arc(pattern, edge):
    """The arc of an output edge at an event where one input switches, as named in the Liberty."""
    output, direction, when_ns = edge
    matches = [event for event in switching_events(pattern) if event[0] == when_ns]
    if len(matches) != 1 or len(matches[0][1]) != 1:
        raise FigureError(f"{pattern} has no event of one input at {when_ns} ns")
    _, [name], before, after = matches[0]
    old = paper.expected_outputs(*(before[each] for each in paper.INPUTS))[output]
    new = paper.expected_outputs(*(after[each] for each in paper.INPUTS))[output]
    if old == new or ("rise" if new else "fall") != direction:
        raise FigureError(f"{output} does not {direction} at {when_ns} ns in {pattern}")
    sense = "positive_unate" if after[name] == new else "negative_unate"
    return name.upper(), output.upper(), sense, "cell_" + direction


# Second methods

def delay_estimate(library, record, event_ns):
    """The Liberty delay in ns of the delay arc at the measured slew of its input at the cell, and that slew in ns."""
    input_slew = slew(record, DELAY_ARC[0].lower(), event_ns * 1e-9) * 1e9
    return bilinear(delay_table(library, CELL, DELAY_ARC), input_slew, LOAD_PF), input_slew


def first_at_cell(record, moving, when_ns):
    """The input of an event that crosses 50% at the cell first, and its slew there in ns."""
    arrivals = []
    for name in moving:
        later = [t for t, _ in paper.crossings(record["time"], record[name], VDD / 2) if t > when_ns * 1e-9]
        if not later:
            raise FigureError(f"{name} never reaches the cell after {when_ns} ns")
        arrivals.append((later[0], name))
    arrival, first = min(arrivals)
    return first, slew(record, first, arrival) * 1e9


def power_estimate(library, record, pattern):
    """Average power in W over the pattern from the Liberty's energies, the loads and the inverters."""
    energy_pj = 0.0
    for when, moving, before, after in switching_events(pattern):
        # Input inverters
        for name in moving:
            driven = input_capacitance(library, CELL, name.upper()) if after[name] else SECOND_INVERTER_GATE_PF
            energy_pj += driven * VDD ** 2

        # Output edges
        old = paper.expected_outputs(*(before[name] for name in paper.INPUTS))
        new = paper.expected_outputs(*(after[name] for name in paper.INPUTS))
        if old == new:
            continue
        # An event of several inputs takes the energy tables of the one that
        # reaches the cell first, since the bench times the event from it.
        first, input_slew = first_at_cell(record, moving, when)
        for output in paper.OUTPUTS:
            if old[output] != new[output]:
                lookup = energy_table(library, CELL, first.upper(), output.upper(), new[output])
                energy_pj += bilinear(lookup, input_slew, LOAD_PF) + (LOAD_PF * VDD ** 2 if new[output] else 0.0)

    return energy_pj * 1e-12 / (PATTERN_NS * 1e-9)


def agrees(bench, estimate, tolerance):
    return abs(bench - estimate) <= tolerance * abs(estimate)


# Tests

class BenchAgainstLiberty(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="paper_second_")
        cls.addClassCleanup(cls.folder.cleanup)
        run_bench(cls.folder.name)
        cls.library = read_liberty(LIBERTY.read_text())

    def record(self, pattern):
        return paper.read_waveform(Path(self.folder.name) / f"{pattern}.txt")

    def test_delay_matches_the_liberty_arc(self):
        delay, event = bench_delay(Path(self.folder.name) / "delays.csv", DELAY_PATTERN, *DELAY_EDGE)
        self.assertEqual(event_arc(DELAY_PATTERN, DELAY_EDGE), DELAY_ARC)
        estimate, input_slew = delay_estimate(self.library, self.record(DELAY_PATTERN), event)
        print(f"\n{DELAY_PATTERN} {' '.join(map(str, DELAY_EDGE))} ns: bench {delay:.4f} ns, "
              f"Liberty {estimate:.4f} ns at {input_slew:.4f} ns and {LOAD_PF} pF", file=sys.stderr)
        self.assertTrue(agrees(delay, estimate, DELAY_TOLERANCE),
                        f"bench {delay:.4f} ns against Liberty {estimate:.4f} ns")

    def test_power_matches_the_energy_estimate(self):
        log = (Path(self.folder.name) / "paper.log").read_text()
        for pattern in paper.PATTERNS:
            with self.subTest(pattern=pattern):
                power = bench_power(log, pattern)
                estimate = power_estimate(self.library, self.record(pattern), pattern)
                print(f"\n{pattern}: bench {power * 1e6:.3f} uW, estimate {estimate * 1e6:.3f} uW", file=sys.stderr)
                self.assertTrue(agrees(power, estimate, POWER_TOLERANCE),
                                f"bench {power * 1e6:.3f} uW against estimate {estimate * 1e6:.3f} uW")


class MadeUpFigures(unittest.TestCase):
    def assert_tolerance_edges(self, estimate, tolerance):
        for factor, expected in ((1 + tolerance - 1e-3, True), (1 + tolerance + 1e-3, False),
                                 (1 - tolerance + 1e-3, True), (1 - tolerance - 1e-3, False),
                                 (2.0, False), (0.5, False)):
            with self.subTest(factor=factor):
                self.assertEqual(agrees(estimate * factor, estimate, tolerance), expected)

    def test_delay_tolerance_edges(self):
        self.assert_tolerance_edges(0.69e-9, DELAY_TOLERANCE)

    def test_power_tolerance_edges(self):
        self.assert_tolerance_edges(21e-6, POWER_TOLERANCE)

    def test_swapped_delay_edge_fails(self):
        library = read_liberty(LIBERTY.read_text())
        swapped = {"cell_rise": "cell_fall", "cell_fall": "cell_rise"}[DELAY_ARC[3]]
        own = bilinear(delay_table(library, CELL, DELAY_ARC), 0.1, LOAD_PF)
        other = bilinear(delay_table(library, CELL, DELAY_ARC[:3] + (swapped,)), 0.1, LOAD_PF)
        self.assertFalse(agrees(other, own, DELAY_TOLERANCE))

    def test_event_arcs(self):
        self.assertEqual(event_arc("a100_b50_cin25", ("sum", "fall", 5.0)), ("A", "SUM", "positive_unate", "cell_fall"))
        self.assertEqual(event_arc("a25_b50_cin100", ("cout", "fall", 15.0)), ("CIN", "COUT", "positive_unate", "cell_fall"))
        with self.assertRaisesRegex(FigureError, "no event of one input"):
            event_arc("a100_b50_cin25", ("sum", "fall", 10.0))
        with self.assertRaisesRegex(FigureError, "does not fall"):
            event_arc("a100_b50_cin25", ("sum", "fall", 15.0))

    def test_bilinear_interpolation(self):
        lookup = ([0.1, 0.3], [0.01, 0.03], [[1.0, 2.0], [3.0, 5.0]])
        self.assertAlmostEqual(bilinear(lookup, 0.2, 0.02), 2.75)
        self.assertAlmostEqual(bilinear(lookup, 0.1, 0.03), 2.0)
        self.assertAlmostEqual(bilinear(lookup, 0.4, 0.01), 4.0)

    def test_liberty_table_read(self):
        related, output, sense, kind = DELAY_ARC
        text = (f'library ("nokit") {{\n cell ("nokit_fa_1") {{\n  pin ("{output}") {{\n   timing () {{\n'
                f'    related_pin : "{related}";\n    timing_sense : "{sense}";\n    {kind} ("t") {{\n'
                '     index_1 ("0.1, 0.3");\n     index_2 ("0.01, 0.03");\n'
                '     values ("1, 2", \\\n      "3, 5");\n    }\n   }\n  }\n }\n}\n')
        lookup = delay_table(read_liberty(text), "nokit_fa_1", DELAY_ARC)
        self.assertEqual(lookup, ([0.1, 0.3], [0.01, 0.03], [[1.0, 2.0], [3.0, 5.0]]))

    def test_unparsed_liberty_line_fails(self):
        for bad in ('library ("nokit") {\n  cell ("x") {\n    area = 3;\n  }\n}\n',
                    'library ("nokit") {\n  cell ("x") {\n', 'library ("nokit") {\n}\n}\n'):
            with self.subTest(text=bad), self.assertRaises(FigureError):
                read_liberty(bad)

    def test_missing_arc_fails(self):
        library = read_liberty(LIBERTY.read_text())
        with self.assertRaisesRegex(FigureError, "0 groups"):
            delay_table(library, CELL, DELAY_ARC[:2] + ("non_unate",) + DELAY_ARC[3:])
        with self.assertRaisesRegex(FigureError, "0 groups"):
            delay_table(library, "nokit_fa_1", DELAY_ARC)

    def write_delays(self, rows):
        folder = tempfile.TemporaryDirectory(prefix="paper_second_")
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "delays.csv"
        path.write_text("pattern,output,edge,event_ns,delay_ns\n" + "".join(row + "\n" for row in rows))
        return path

    def test_delay_row_read(self):
        output, edge, after = DELAY_EDGE
        path = self.write_delays([f"{DELAY_PATTERN},{output},{edge},{after - 5:.4f},0.9000",
                                  f"{DELAY_PATTERN},{output},{edge},{after + 0.3:.4f},0.7000"])
        self.assertEqual(bench_delay(path, DELAY_PATTERN, *DELAY_EDGE), (0.7, after + 0.3))

    def test_missing_delay_row_fails(self):
        output, edge, after = DELAY_EDGE
        other = {"rise": "fall", "fall": "rise"}[edge]
        path = self.write_delays([f"{DELAY_PATTERN},{output},{other},{after + 0.3:.4f},0.7000",
                                  f"{DELAY_PATTERN},{output},{edge},{after - 5:.4f},0.7000"])
        with self.assertRaisesRegex(FigureError, f"no {output} {edge}"):
            bench_delay(path, DELAY_PATTERN, *DELAY_EDGE)

    def test_unparsed_delay_row_fails(self):
        output, edge, after = DELAY_EDGE
        good = f"{DELAY_PATTERN},{output},{edge},{after + 0.3:.4f},0.7000"
        for bad in (good.rsplit(",", 1)[0], good[:-6] + "nan", "Error: no such vector v(sum)"):
            with self.subTest(row=bad):
                path = self.write_delays([bad, good])
                with self.assertRaisesRegex(FigureError, "cannot read"):
                    bench_delay(path, DELAY_PATTERN, *DELAY_EDGE)

    def test_missing_power_fails(self):
        log = "".join(f"power {pattern} = 1.5E-05\n" for pattern in paper.PATTERNS if pattern != POWER_PATTERN)
        with self.assertRaisesRegex(FigureError, f"no power measure for {POWER_PATTERN}"):
            bench_power(log, POWER_PATTERN)

    def test_failed_run_fails(self):
        with tempfile.TemporaryDirectory(prefix="paper_second_") as folder:
            with self.assertRaisesRegex(FigureError, "exited with 1"):
                run_bench(folder, netlist=Path(folder) / "nokit_fa_1.spice")


if __name__ == "__main__":
    unittest.main()
