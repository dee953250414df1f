import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import paper  # noqa: E402

GARBLED_DECK = ROOT / "tests" / "cases" / "paper" / "garbled_line.sp"

VDD = 1.8
HALF = VDD / 2
EDGE = 0.25e-9
STEP = 5e-12
NS = 1e-9


def level(edges, when, ramp):
    """A signal that starts low, at time when, from its edges as (50% time, rising) with straight ramps."""
    value = 0.0
    for middle, rising in edges:
        share = min(max((when - middle) / ramp + 0.5, 0.0), 1.0)
        if share == 0.0:
            break
        value = VDD * share if rising else VDD * (1.0 - share)
    return value


def synthetic(sources, cell, outputs, end=20 * NS):
    """A record on a 5 ps grid: sources and cell pins by input, outputs by name, each a list of (50% time, rising)."""
    steps = int(round(end / STEP))
    times = [k * STEP for k in range(steps + 1)]
    record = {"time": times}
    for name in paper.INPUTS:
        record[name + "_source"] = [level(sources[name], t, EDGE) for t in times]
        record[name] = [level(cell[name], t, 0.1 * NS) for t in times]
    for name in outputs:
        record[name] = [level(outputs[name], t, 0.1 * NS) for t in times]
    return record


def adder_record(sum_delay_first, cout_delay_last):
    """Four events that keep SUM = A ^ B ^ CIN and COUT = majority after every one.

    0.125 ns: A, B and CIN rise together and reach the cell at 0.20, 0.23 and 0.25 ns.
    5.125 ns: A falls, and SUM falls after sum_delay_first.
    10.125 ns: A rises and B falls together, which switches nothing.
    15.125 ns: CIN falls, SUM rises 0.35 ns later and COUT falls after cout_delay_last.
    """
    sources = {
        "a": [(0.125 * NS, True), (5.125 * NS, False), (10.125 * NS, True)],
        "b": [(0.125 * NS, True), (10.125 * NS, False)],
        "cin": [(0.125 * NS, True), (15.125 * NS, False)],
    }
    cell = {
        "a": [(0.20 * NS, True), (5.20 * NS, False), (10.20 * NS, True)],
        "b": [(0.23 * NS, True), (10.21 * NS, False)],
        "cin": [(0.25 * NS, True), (15.22 * NS, False)],
    }
    outputs = {
        "sum": [(0.50 * NS, True), (5.20 * NS + sum_delay_first, False), (15.57 * NS, True)],
        "cout": [(0.45 * NS, True), (15.22 * NS + cout_delay_last, False)],
    }
    return synthetic(sources, cell, outputs)


def powers(value=1e-5):
    return {pattern: value for pattern in paper.PATTERNS}


class DelayPicker(unittest.TestCase):
    def picked(self, record):
        switching = paper.events(record, HALF)
        return switching, sorted((name, rising, round(event / NS, 3), round(delay / NS, 3))
                                 for name, rising, event, delay in paper.delays(record, HALF, switching))

    def test_simultaneous_edges_are_one_event_timed_from_the_first_at_the_cell(self):
        switching, found = self.picked(adder_record(0.40 * NS, 0.70 * NS))
        self.assertEqual(len(switching), 4)
        self.assertAlmostEqual(switching[0][1] / NS, 0.20, places=3)
        self.assertIn(("sum", True, 0.2, 0.3), found)
        self.assertIn(("cout", True, 0.2, 0.25), found)

    def test_an_edge_that_switches_nothing_gives_no_delay(self):
        switching, found = self.picked(adder_record(0.40 * NS, 0.70 * NS))
        self.assertAlmostEqual(switching[2][1] / NS, 10.20, places=3)
        self.assertEqual(found, [
            ("cout", False, 15.22, 0.7),
            ("cout", True, 0.2, 0.25),
            ("sum", False, 5.2, 0.4),
            ("sum", True, 0.2, 0.3),
            ("sum", True, 15.22, 0.35),
        ])

    def test_worst_delay_is_the_largest_in_either_order(self):
        for first, last, worst in ((0.90, 0.30, 0.90), (0.30, 0.90, 0.90)):
            with self.subTest(first=first, last=last):
                records = {"a100_b100_cin100": adder_record(first * NS, last * NS)}
                figures, found, wrong, _ = paper.summarise(records, powers(), VDD)
                self.assertAlmostEqual(figures["worst_delay_ns"], worst, places=3)
                self.assertEqual(found[2], "sum" if first > last else "cout")
                self.assertEqual(wrong, [])

    def test_worst_delay_spans_patterns_in_either_order(self):
        slow = adder_record(0.40 * NS, 1.10 * NS)
        fast = adder_record(0.40 * NS, 0.60 * NS)
        for order in (("a100_b100_cin100", "a25_b25_cin25"), ("a25_b25_cin25", "a100_b100_cin100")):
            with self.subTest(order=order):
                records = {order[0]: slow, order[1]: fast}
                figures, found, _, _ = paper.summarise(records, powers(), VDD)
                self.assertAlmostEqual(figures["worst_delay_ns"], 1.10, places=3)
                self.assertEqual(found[1], order[0])
                self.assertAlmostEqual(figures["pdp_fj"], 10 * 1.10, places=2)

    def test_a_late_output_is_a_wrong_output(self):
        record = adder_record(5.5 * NS, 0.70 * NS)
        figures, _, wrong, _ = paper.summarise({"a50_b50_cin50": record}, powers(), VDD)
        self.assertEqual(figures["wrong_outputs"], 1)
        self.assertEqual(wrong[0][:2], ("a50_b50_cin50", "sum"))
        self.assertGreater(figures["sum_highest_zero_pct"], 90)

    def test_levels_are_shares_of_vdd(self):
        figures, _, _, _ = paper.summarise({"a25_b50_cin100": adder_record(0.4 * NS, 0.7 * NS)}, powers(), VDD)
        self.assertAlmostEqual(figures["sum_lowest_one_v"], VDD, places=6)
        self.assertAlmostEqual(figures["cout_highest_zero_pct"], 0.0, places=6)
        self.assertAlmostEqual(figures["cout_lowest_one_pct"], 100.0, places=6)


def scaled(record, name, start, end, low, high):
    """The record with output name moved, from start to end, onto low and high in place of the rails."""
    record[name] = [low + (high - low) * value / VDD if start <= when < end else value
                    for when, value in zip(record["time"], record[name])]
    return record


def uneven_record(first, second):
    """The adder record with SUM's levels as (low, high) before 12.5 ns and after it.

    SUM's ones are sampled at 5.125 and 20 ns and its zeros at 10.125 and 15.125 ns,
    one of each on either side. SUM lies low at 12.5 ns, and each pair of levels
    has its middle at 0.9 V, so its crossings stay where they were.
    """
    record = adder_record(0.40 * NS, 0.70 * NS)
    scaled(record, "sum", 0.0, 12.5 * NS, *first)
    return scaled(record, "sum", 12.5 * NS, 21 * NS, *second)


class LevelsAndPower(unittest.TestCase):
    LOWER = (0.10, 1.70)
    HIGHER = (0.05, 1.75)

    def test_the_lowest_one_and_highest_zero_of_a_pattern_in_either_order(self):
        for first, second in ((self.LOWER, self.HIGHER), (self.HIGHER, self.LOWER)):
            with self.subTest(first=first, second=second):
                figures, _, wrong, _ = paper.summarise({"a100_b50_cin25": uneven_record(first, second)}, powers(), VDD)
                self.assertEqual(wrong, [])
                self.assertAlmostEqual(figures["sum_lowest_one_v"], 1.70, places=6)
                self.assertAlmostEqual(figures["sum_highest_zero_v"], 0.10, places=6)

    def test_the_lowest_one_and_highest_zero_over_patterns_in_either_order(self):
        low = uneven_record(self.LOWER, self.LOWER)
        high = uneven_record(self.HIGHER, self.HIGHER)
        for order in (("a100_b100_cin100", "a25_b25_cin25"), ("a25_b25_cin25", "a100_b100_cin100")):
            for records in ({order[0]: low, order[1]: high}, {order[0]: high, order[1]: low}):
                with self.subTest(order=list(records)):
                    figures, _, _, _ = paper.summarise(records, powers(), VDD)
                    self.assertAlmostEqual(figures["sum_lowest_one_v"], 1.70, places=6)
                    self.assertAlmostEqual(figures["sum_highest_zero_v"], 0.10, places=6)
                    self.assertAlmostEqual(figures["sum_lowest_one_pct"], 100 * 1.70 / VDD, places=6)

    def test_average_power_is_the_mean_over_patterns_in_either_order(self):
        record = adder_record(0.40 * NS, 0.70 * NS)
        for first, second in ((10e-6, 40e-6), (40e-6, 10e-6)):
            with self.subTest(first=first, second=second):
                records = {"a100_b100_cin100": record, "a25_b25_cin25": record}
                measured = powers(99e-6)
                measured.update({"a100_b100_cin100": first, "a25_b25_cin25": second})
                figures, _, _, _ = paper.summarise(records, measured, VDD)
                self.assertAlmostEqual(figures["average_power_uw"], 25.0, places=6)
                self.assertAlmostEqual(figures["pdp_fj"], 25.0 * 0.70, places=3)


def chain_record(wrong_bit=None):
    """A chain whose outputs follow 15 a + 15 b + cin through four events, 0.3 ns after each reaches the adders.

    0.125 ns: A rises, 15. 5.125 ns: CIN rises, 16, a carry through all four.
    10.125 ns: B rises, 31. 15.125 ns: A falls, 16. wrong_bit leaves that output where it was at 15 ns.
    """
    sources = {"a": [(0.125 * NS, True), (15.125 * NS, False)], "b": [(10.125 * NS, True)],
               "cin": [(5.125 * NS, True)]}
    cell = {"a": [(0.20 * NS, True), (15.20 * NS, False)], "b": [(10.20 * NS, True)], "cin": [(5.20 * NS, True)]}
    totals = [(0.20 * NS, 15), (5.20 * NS, 16), (10.20 * NS, 31), (15.20 * NS, 16)]
    names = ["sum0", "sum1", "sum2", "sum3", "cout"]
    outputs = {name: [] for name in names}
    for when, total in totals:
        for bit, name in enumerate(names):
            if name == wrong_bit and when > 15 * NS:
                continue
            one = (total >> bit) & 1 == 1
            edges = outputs[name]
            if one != (edges[-1][1] if edges else False):
                edges.append((when + 0.3 * NS, one))
    return synthetic(sources, cell, outputs)


class Chain(unittest.TestCase):
    def test_outputs_are_the_bits_of_the_sum(self):
        for a, b, cin in ((0, 0, 0), (1, 0, 0), (0, 1, 1), (1, 1, 0), (1, 1, 1)):
            with self.subTest(a=a, b=b, cin=cin):
                total = 15 * a + 15 * b + cin
                expected = {f"sum{bit}": bool(total >> bit & 1) for bit in range(4)}
                expected["cout"] = total >= 16
                self.assertEqual(paper.chain_outputs(bool(a), bool(b), bool(cin)), expected)

    def test_a_carry_in_with_a_alone_ripples_through_all_four(self):
        self.assertEqual(paper.chain_outputs(True, False, True),
                         {"sum0": False, "sum1": False, "sum2": False, "sum3": False, "cout": True})

    def test_the_first_adder_matches_the_single_adder(self):
        for a in (False, True):
            for b in (False, True):
                for cin in (False, True):
                    self.assertEqual(paper.chain_outputs(a, b, cin)["sum0"], paper.expected_outputs(a, b, cin)["sum"])

    def test_a_chain_that_follows_the_arithmetic(self):
        figures, worst, wrong, _ = paper.summarise({"a100_b100_cin100": chain_record()}, powers(), VDD, paper.CHAIN)
        self.assertEqual(wrong, [])
        self.assertAlmostEqual(figures["worst_delay_ns"], 0.3, places=3)
        self.assertAlmostEqual(figures["sum_lowest_one_pct"], 100.0, places=6)
        self.assertAlmostEqual(figures["cout_highest_zero_pct"], 0.0, places=6)

    def test_a_wrong_middle_sum_counts_and_leaves_the_last_sum_level(self):
        figures, _, wrong, _ = paper.summarise({"a100_b100_cin100": chain_record("sum2")}, powers(), VDD, paper.CHAIN)
        self.assertEqual(figures["wrong_outputs"], 1)
        self.assertEqual(wrong[0][:2], ("a100_b100_cin100", "sum2"))
        self.assertAlmostEqual(figures["sum_highest_zero_pct"], 0.0, places=6)

    def test_a_wrong_last_sum_moves_its_level(self):
        figures, _, wrong, _ = paper.summarise({"a100_b100_cin100": chain_record("sum3")}, powers(), VDD, paper.CHAIN)
        self.assertEqual([miss[1] for miss in wrong], ["sum3"])
        self.assertAlmostEqual(figures["sum_highest_zero_pct"], 100.0, places=6)

    def test_the_chain_deck(self):
        folder = Path(tempfile.mkdtemp(prefix="paper_test_"))
        text = paper.write_deck("nokit_fa_1", [".include cell.spice"], folder, paper.CHAIN).read_text()
        self.assertEqual(text.count("nokit_fa_1"), 4)
        self.assertEqual(text.count(" paper_driver\n"), 9)
        self.assertNotIn("xdut a b cin", text)
        self.assertIn("xadder3 a3 b3 carry3 vgnd vgnd vpwr vpwr cout sum3 nokit_fa_1", text)
        self.assertIn("v(a) v(b) v(cin) v(sum0) v(sum1) v(sum2) v(sum3) v(cout)\n", text)
        for name in ("sum0", "sum1", "sum2", "sum3", "cout"):
            self.assertIn(f"c{name} {name} 0 10f", text)

    def test_the_single_adder_deck_writes_its_two_outputs(self):
        folder = Path(tempfile.mkdtemp(prefix="paper_test_"))
        text = paper.write_deck("nokit_fa_1", [".include cell.spice"], folder).read_text()
        self.assertEqual(text.count(" paper_driver\n"), 3)
        self.assertIn("v(a) v(b) v(cin) v(cout) v(sum)\n", text)
        self.assertNotIn("OUTPUTS", text)


class DroppedLines(unittest.TestCase):
    # Each as ngspice 45 prints it.
    WARNINGS = (
        "Warning: 'r.x1.r3 y 0 ' is not a valid resistor instance line, ignored!",
        "Warning: 'c3 y' is not a valid capacitor instance line, ignored!",
        "warning, can't find model '1.2.3f' from line",
        "Warning: Model issue on line 6 :\n  .model x1:mm2 nmos level=1 levl=3 ...\nunrecognized parameter (levl) - ignored",
        "Warning : IC on non-existent node - x1.nonode, ignored",
        "Warning: Could not set temperature to abc",
    )

    def log(self, extra=""):
        return "".join(f"power {pattern} = 1.5E-05\n" for pattern in paper.PATTERNS) + extra

    def test_each_wording_fails_with_its_line(self):
        for warning in self.WARNINGS:
            with self.subTest(warning=warning):
                with self.assertRaises(paper.BenchError) as caught:
                    paper.read_powers(self.log("Doing analysis at TEMP = 25\n" + warning + "\n"))
                self.assertIn("ngspice dropped a line or parameter", str(caught.exception))
                self.assertIn(warning.splitlines()[-1].strip(), str(caught.exception))

    def test_a_model_issue_is_quoted_from_its_first_line(self):
        with self.assertRaisesRegex(paper.BenchError, r"Warning: Model issue on line 6 : / \.model x1:mm2"):
            paper.check_log(self.WARNINGS[3])

    def test_an_unknown_subcircuit_or_parameter_fails(self):
        for line in ("Error: unknown subckt: x1.x3 y a 0 0 x1.sky130_fd_pr__nfet_01v8_nokit",
                     "  unknown parameter (bogus) "):
            with self.subTest(line=line):
                with self.assertRaises(paper.BenchError):
                    paper.check_log(line)

    def test_a_clean_log_passes(self):
        paper.check_log("Note: Compatibility modes selected: hs a\nUsing KLU as Direct Linear Solver\n"
                        "supply_current      =  -8.150823e-06 from=  0.000000e+00 to=  4.000000e-08\n")

    def test_a_garbled_netlist_line_fails_although_ngspice_exits_0(self):
        folder = Path(tempfile.mkdtemp(prefix="paper_test_"))
        (folder / ".spiceinit").write_text(paper.SPICE_INIT)
        result = subprocess.run(["ngspice", "-b", str(GARBLED_DECK)], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=60)
        self.assertEqual(result.returncode, 0)
        self.assertRegex(result.stdout, r"middle_v = 0\.899")
        with self.assertRaisesRegex(paper.BenchError, r"'r\.xdivider\.rw2 middle 0 ' is not a valid resistor"):
            paper.check_log(result.stdout + result.stderr)


class Failures(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="paper_test_"))

    def log(self, skip=None, extra=""):
        lines = [f"power {pattern} = 1.5E-05" for pattern in paper.PATTERNS if pattern != skip]
        return "\n".join(lines) + "\n" + extra

    def test_every_power_read(self):
        self.assertEqual(len(paper.read_powers(self.log())), 27)

    def test_missing_measure_fails(self):
        with self.assertRaisesRegex(paper.BenchError, "no power measure for a50_b25_cin100"):
            paper.read_powers(self.log(skip="a50_b25_cin100"))

    def test_failed_measure_fails(self):
        failed = "Error: measure  supply_current  (AVG) : out of interval\n meas tran supply_current avg i(vpwr) failed!\n"
        with self.assertRaisesRegex(paper.BenchError, "out of interval"):
            paper.read_powers(self.log(extra=failed))

    def test_measure_with_no_value_fails(self):
        log = self.log(skip="a25_b25_cin25") + "power a25_b25_cin25 = $&power\n"
        with self.assertRaisesRegex(paper.BenchError, "not a number"):
            paper.read_powers(log)

    def test_aborted_run_fails(self):
        aborted = "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-21: trouble with node \"sum\"\n" \
                  "tran simulation(s) aborted\n"
        with self.assertRaisesRegex(paper.BenchError, "Timestep too small"):
            paper.read_powers(self.log(extra=aborted))

    def write_waveform(self, name, rows):
        header = "time " + " ".join(f"v({column})" for column in paper.COLUMNS[1:])
        path = self.folder / name
        path.write_text(header + "\n" + "\n".join(rows) + "\n")
        return path

    def test_waveform_read(self):
        path = self.write_waveform("good.txt", ["0 0 0 0 0 0 0 0 0", "1e-12 1 1 1 1 1 1 1 1.8e+00"])
        self.assertEqual(paper.read_waveform(path)["sum"], [0.0, 1.8])

    def test_unparsed_line_fails(self):
        for bad in ("1e-12 1 1 1 1 1 1 1", "1e-12 1 1 1 1 1 1 1 1 1", "1e-12 1 1 1 1 1 1 1 nan",
                    "1e-12 1 1 1 1 1 1 1 x", "Error: no such vector v(sum)"):
            with self.subTest(line=bad):
                path = self.write_waveform("bad.txt", ["0 0 0 0 0 0 0 0 0", bad])
                with self.assertRaisesRegex(paper.BenchError, r"bad\.txt:3: cannot read"):
                    paper.read_waveform(path)

    def test_wrong_columns_fail(self):
        path = self.folder / "columns.txt"
        path.write_text("time v(a) v(b)\n0 0 0\n")
        with self.assertRaisesRegex(paper.BenchError, "columns"):
            paper.read_waveform(path)

    def fake_ngspice(self, body):
        program = self.folder / "ngspice"
        program.write_text("#!/bin/sh\n" + body)
        program.chmod(0o755)
        return str(program)

    def run_main(self, ngspice):
        netlist = self.folder / "cell.spice"
        netlist.write_text(".subckt nokit_fa_1 A B CIN VGND VNB VPB VPWR COUT SUM\n.ends\n")
        models = self.folder / "models.spice"
        models.write_text("")
        argv = ["nokit_fa_1", "--netlist", str(netlist), "--corner", "tt_025C_1v80",
                "--models", str(models), "--out", str(self.folder / "run")]
        stdout, stderr = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            status = paper.main(argv, ngspice=ngspice)
        return status, stdout.getvalue(), stderr.getvalue()

    def test_failed_run_exits_non_zero_and_prints_no_figure(self):
        ngspice = self.fake_ngspice("echo 'Error: unknown subckt: xdut'\nexit 1\n")
        status, stdout, stderr = self.run_main(ngspice)
        self.assertEqual(status, 1)
        self.assertEqual(stdout, "")
        self.assertIn("ngspice exited with 1", stderr)

    def test_run_with_a_dropped_line_exits_non_zero(self):
        lines = "".join(f"echo 'power {pattern} = 1.5E-05'\n" for pattern in paper.PATTERNS)
        warning = "echo \"Warning: 'r.xdut.rw7 sum__t1 sum ' is not a valid resistor instance line, ignored!\" >&2\n"
        status, stdout, stderr = self.run_main(self.fake_ngspice(lines + warning))
        self.assertEqual(status, 1)
        self.assertEqual(stdout, "")
        self.assertIn("'r.xdut.rw7 sum__t1 sum ' is not a valid resistor instance line, ignored!", stderr)

    def test_run_without_waveforms_exits_non_zero(self):
        lines = "".join(f"echo 'power {pattern} = 1.5E-05'\n" for pattern in paper.PATTERNS)
        status, stdout, stderr = self.run_main(self.fake_ngspice(lines))
        self.assertEqual(status, 1)
        self.assertEqual(stdout, "")
        self.assertIn("ngspice wrote no a100_b100_cin100.txt", stderr)

    def test_deck_names_the_cell_once(self):
        deck = paper.write_deck("nokit_fa_1", [".include cell.spice"], self.folder)
        text = deck.read_text()
        self.assertTrue(text.startswith("* Paper bench"))
        self.assertEqual(text.splitlines()[1], ".include cell.spice")
        self.assertEqual(text.count("nokit_fa_1"), 1)
        self.assertNotIn("CELL", text)

    def test_corners_come_from_the_limits_file(self):
        self.assertEqual(paper.corner_of("tt_025C_1v80"), ("tt", 25, 1.8))
        self.assertEqual(paper.corner_of("ss_100C_1v60"), ("ss", 100, 1.6))
        for name in ("ff_100C_1v60", "ff_n40C_1v95", "nokit_typical"):
            with self.subTest(corner=name):
                with self.assertRaisesRegex(paper.BenchError, f"'{name}' is not a corner of .*sumplace.limits.toml"):
                    paper.corner_of(name)

    def test_a_corner_that_is_not_in_the_limits_file_runs_nothing(self):
        ngspice = self.fake_ngspice("echo ran > ran.txt\nexit 1\n")
        netlist = self.folder / "cell.spice"
        netlist.write_text(".subckt nokit_fa_1 A B CIN VGND VNB VPB VPWR COUT SUM\n.ends\n")
        argv = ["nokit_fa_1", "--netlist", str(netlist), "--corner", "ff_100C_1v60", "--models", str(netlist),
                "--out", str(self.folder / "run")]
        stderr = io.StringIO()
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(stderr):
            self.assertEqual(paper.main(argv, ngspice=ngspice), 1)
        self.assertIn("'ff_100C_1v60' is not a corner of", stderr.getvalue())
        self.assertFalse((self.folder / "run" / "ran.txt").exists())

    def test_a_missing_or_garbled_limits_file_fails(self):
        cases = ROOT / "tests" / "cases" / "paper"
        for limits, message in ((self.folder / "absent.toml", "absent.toml"),
                                (cases / "garbled.limits.toml", "garbled.limits.toml"),
                                (cases / "corner_without_vdd.limits.toml", "needs a process, a temp and a positive vdd")):
            with self.subTest(limits=limits.name):
                with self.assertRaisesRegex(paper.BenchError, message):
                    paper.corner_of("tt_025C_1v80", limits)


if __name__ == "__main__":
    unittest.main()
