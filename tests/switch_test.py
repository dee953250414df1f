import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ngspice_log  # noqa: E402

BENCH = ROOT / "benches" / "switch.sp"
NETLIST = ROOT / "build" / "extracted" / "sumplace__header_1.spice"
LIBERTY = ROOT / "lib" / "sumplace__tt_025C_1v80.lib"
CELL = "sumplace__header_1"

LOAD_AMPERES = 100e-6
DROOP_TOLERANCE = 0.10
LEAKAGE_FACTOR = 1.25

FIGURES = ("droop_mv", "droop_pct", "on_resistance_ohm", "droop_from_resistance_mv", "leakage_off_nw")


class FigureError(Exception):
    pass


def read_figures(log):
    """The bench's figures from an ngspice log, each printed once as a finite number."""
    printed = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = ?(.*)$", line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, text = match.groups()
        if name in printed:
            raise FigureError(f"{name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{name} is not a number: {text!r}")
        printed[name] = value
    missing = [name for name in FIGURES if name not in printed]
    if missing:
        raise FigureError("not printed: " + ", ".join(missing))
    return printed


def leakage_states(liberty, cell):
    """The leakage_power values of one cell in nW, by their when condition."""
    start = liberty.find(f'cell ("{cell}")')
    if start < 0:
        raise FigureError(f"{cell} is not in the Liberty")
    end = liberty.find("cell (", start + 1)
    body = liberty[start:end if end > 0 else len(liberty)]
    states = {}
    for group in re.findall(r"leakage_power \(\) \{([^}]*)\}", body):
        when = re.search(r'when : "([^"]*)";', group)
        value = re.search(r"value : ([^;]+);", group)
        if not when or not value:
            raise FigureError(f"{cell}: a leakage_power group lacks when or value")
        states[when.group(1)] = float(value.group(1))
    return states


def sleep_leakage_nw(liberty):
    states = leakage_states(liberty, CELL)
    if "SLEEP" not in states:
        raise FigureError(f"{CELL} has no leakage state for SLEEP high")
    return states["SLEEP"]


def droop_agrees(droop_mv, resistance_ohm, tolerance=DROOP_TOLERANCE):
    predicted_mv = resistance_ohm * LOAD_AMPERES * 1e3
    return droop_mv > 0 and predicted_mv > 0 and abs(droop_mv - predicted_mv) <= tolerance * predicted_mv


def leakage_agrees(bench_nw, liberty_nw, factor=LEAKAGE_FACTOR):
    return bench_nw > 0 and liberty_nw > 0 and 1 / factor <= bench_nw / liberty_nw <= factor


def run_bench(folder, netlist=NETLIST):
    """The bench at tt on the extracted header, as its ngspice log."""
    for needed in (BENCH, netlist):
        if not needed.is_file():
            raise FigureError(f"{needed} is missing; make builds the extracted netlist")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FigureError("PDK_ROOT is not set")
    models = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

    # The generator's bench-deck adds the models, the corner of the limits file and the netlist.
    generator = os.environ.get("SUMPLACE")
    if not generator:
        raise FigureError("SUMPLACE, the generator that ctest names, is not set")
    deck = Path(folder) / "switch_tt.sp"
    made = subprocess.run([generator, "bench-deck", str(BENCH), str(netlist), "--corner", "tt_025C_1v80",
                           "--kit-models", str(models), "--deck", str(deck),
                           "--limits", str(ROOT / "signoff" / "sumplace.limits.toml")],
                          capture_output=True, text=True)
    if made.returncode != 0:
        raise FigureError(f"bench-deck failed: {made.stderr.strip()}")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (Path(folder) / "switch_tt.log").write_text(log)
    try:
        ngspice_log.check(log, "switch_tt.log")
    except ngspice_log.LogError as error:
        raise FigureError(str(error)) from None
    if done.returncode != 0:
        raise FigureError(f"ngspice exited with {done.returncode}: " + "; ".join(log.splitlines()[-5:]))
    return log


LOG = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
droop_mv = 74.3293
droop_pct = 4.12941
leakage_off_nw = 0.021504
rail_low            =  1.733336e+00
rail_high           =  1.717955e+00
on_resistance_ohm = 769.05
droop_from_resistance_mv = 76.905
"""

LIBERTY_TEXT = """
    cell ("nokit_inv_1") {
        leakage_power () {
            when : "SLEEP";
            value : 9.5;
        }
    }
    cell ("sumplace__header_1") {
        cell_leakage_power : 0.0236996;
        leakage_power () {
            when : "!SLEEP";
            value : -0.00000139672;
        }
        leakage_power () {
            when : "SLEEP";
            value : 0.0474006;
        }
    }
"""


class Parser(unittest.TestCase):
    def test_every_figure_read(self):
        figures = read_figures(LOG)
        self.assertEqual(figures["droop_mv"], 74.3293)
        self.assertEqual(figures["on_resistance_ohm"], 769.05)
        self.assertEqual(figures["leakage_off_nw"], 0.021504)
        self.assertEqual(sorted(figures), sorted(FIGURES))

    def test_missing_figure_fails(self):
        log = LOG.replace("leakage_off_nw = 0.021504\n", "")
        with self.assertRaisesRegex(FigureError, "not printed: leakage_off_nw"):
            read_figures(log)

    def test_garbled_figure_fails(self):
        for garbled in ("", "$&droop_mv", "74.3.2", "nan", "inf", "74 mV"):
            with self.subTest(value=garbled):
                log = LOG.replace("droop_mv = 74.3293", f"droop_mv = {garbled}")
                with self.assertRaisesRegex(FigureError, "droop_mv is not a number"):
                    read_figures(log)

    def test_figure_printed_twice_fails(self):
        with self.assertRaisesRegex(FigureError, "printed twice"):
            read_figures(LOG + "droop_pct = 4.2\n")

    def test_liberty_states_of_the_header_only(self):
        self.assertEqual(leakage_states(LIBERTY_TEXT, CELL), {"!SLEEP": -0.00000139672, "SLEEP": 0.0474006})
        self.assertEqual(sleep_leakage_nw(LIBERTY_TEXT), 0.0474006)

    def test_liberty_without_the_sleep_state_fails(self):
        text = LIBERTY_TEXT.replace('when : "SLEEP";\n            value : 0.0474006;', 'when : "!SLEEP";\n            value : 0;')
        with self.assertRaisesRegex(FigureError, "no leakage state for SLEEP high"):
            sleep_leakage_nw(text)


class DroopAgainstResistance(unittest.TestCase):
    # 800 ohm at 100 uA predicts 80 mV, and the tolerance is 8 mV either way.
    def test_just_inside_either_side(self):
        for droop_mv in (87.9, 72.1):
            with self.subTest(droop_mv=droop_mv):
                self.assertTrue(droop_agrees(droop_mv, 800))

    def test_just_outside_either_side(self):
        for droop_mv in (88.1, 71.9):
            with self.subTest(droop_mv=droop_mv):
                self.assertFalse(droop_agrees(droop_mv, 800))

    def test_factor_of_two_fails(self):
        self.assertFalse(droop_agrees(160, 800))
        self.assertFalse(droop_agrees(40, 800))

    def test_swapped_sense_fails(self):
        self.assertFalse(droop_agrees(-80, 800))
        self.assertFalse(droop_agrees(80, -800))


class LeakageAgainstLiberty(unittest.TestCase):
    # A factor of 1.25 around 0.040 nW spans 0.032 to 0.050 nW.
    def test_just_inside_either_side(self):
        for bench_nw in (0.0499, 0.0321):
            with self.subTest(bench_nw=bench_nw):
                self.assertTrue(leakage_agrees(bench_nw, 0.040))

    def test_just_outside_either_side(self):
        for bench_nw in (0.0501, 0.0319):
            with self.subTest(bench_nw=bench_nw):
                self.assertFalse(leakage_agrees(bench_nw, 0.040))

    def test_factor_of_two_fails(self):
        self.assertFalse(leakage_agrees(0.080, 0.040))
        self.assertFalse(leakage_agrees(0.020, 0.040))

    def test_swapped_sense_fails(self):
        self.assertFalse(leakage_agrees(0.040, -0.00000139672))
        self.assertFalse(leakage_agrees(180000.0, 0.040))


class BenchAtTypical(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with tempfile.TemporaryDirectory(prefix="switch_test_") as folder:
            cls.figures = read_figures(run_bench(folder))
        cls.liberty_nw = sleep_leakage_nw(LIBERTY.read_text())

    def test_droop_is_the_on_resistance_times_the_load(self):
        droop_mv, resistance_ohm = self.figures["droop_mv"], self.figures["on_resistance_ohm"]
        self.assertTrue(droop_agrees(droop_mv, resistance_ohm),
                        f"droop {droop_mv} mV against {resistance_ohm} ohm x 100 uA, beyond {DROOP_TOLERANCE:.0%}")

    def test_leakage_is_the_liberty_state_for_sleep_high(self):
        bench_nw = self.figures["leakage_off_nw"]
        self.assertTrue(leakage_agrees(bench_nw, self.liberty_nw),
                        f"bench {bench_nw} nW against the Liberty's {self.liberty_nw} nW, beyond a factor of {LEAKAGE_FACTOR}")


class GarbledNetlist(unittest.TestCase):
    # The header with a wire resistor whose value is lost, which ngspice drops
    # with a warning before it runs on to the end.
    def test_a_dropped_line_fails_the_bench_by_name(self):
        garbled = ROOT / "tests" / "cases" / "characterise" / "garbled_header.spice"
        with tempfile.TemporaryDirectory(prefix="switch_test_") as folder:
            with self.assertRaisesRegex(FigureError, r"switch_tt\.log:\d+: ngspice dropped a line or parameter: "
                                                     r"Warning: 'r\.xon\.rw0 .*' is not a valid resistor instance line"):
                run_bench(folder, garbled)


if __name__ == "__main__":
    unittest.main()
