import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ngspice_log  # noqa: E402

BENCH = ROOT / "benches" / "switch.sp"
FINGER_BENCH = ROOT / "tests" / "cases" / "switch" / "header_finger.sp"
NETLIST = ROOT / "build" / "extracted" / "sumplace__header_1.spice"
LIBERTY = ROOT / "lib" / "sumplace__tt_025C_1v80.lib"
CELL = "sumplace__header_1"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.spice"
CELL_TOML = ROOT / "cells" / CELL / "cell.toml"

LOAD_AMPERES = 100e-6
VDD_TYPICAL = 1.8
DROOP_TOLERANCE = 0.10
LEAKAGE_FACTOR = 1.25

FIGURES = ("droop_mv", "droop_pct", "on_resistance_ohm", "droop_from_resistance_mv", "leakage_off_nw")
FINGER_FIGURES = ("finger_drop_mv", "off_current_pa_per_um")

# The extracted header's droop over one bare finger's drop at its share of the
# load. Its straps only add resistance, about a third at tt and a quarter at ss.
DROOP_OVER_FINGER = (1.0, 1.5)


class FigureError(Exception):
    pass


def read_figures(log, names=FIGURES):
    """The bench's figures from an ngspice log, each printed once as a finite number."""
    printed = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = ?(.*)$", line.strip())
        if not match or match.group(1) not in names:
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
    missing = [name for name in names if name not in printed]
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


def run_deck(folder, bench, netlists, name):
    """A deck at tt, written by the generator's bench-deck with the models, the
    corner of the limits file and the netlists, as its ngspice log."""
    for needed in (bench, *netlists):
        if not needed.is_file():
            raise FigureError(f"{needed} is missing; make builds the extracted netlist")
    pdk = os.environ.get("PDK_ROOT")
    generator = os.environ.get("SUMPLACE")
    if not pdk or not generator:
        raise FigureError("PDK_ROOT and SUMPLACE, the generator that ctest names, must be set")
    models = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = Path(folder) / f"{name}.sp"
    made = subprocess.run([generator, "bench-deck", str(bench), *map(str, netlists), "--corner", "tt_025C_1v80",
                           "--kit-models", str(models), "--deck", str(deck),
                           "--limits", str(ROOT / "signoff" / "sumplace.limits.toml")],
                          capture_output=True, text=True)
    if made.returncode != 0:
        raise FigureError(f"bench-deck failed: {made.stderr.strip()}")

    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    try:
        ngspice_log.check(log, f"{name}.log")
    except ngspice_log.LogError as error:
        raise FigureError(str(error)) from None
    if done.returncode != 0:
        raise FigureError(f"ngspice exited with {done.returncode}: " + "; ".join(log.splitlines()[-5:]))
    return log


def run_bench(folder, netlist=NETLIST):
    """The bench on the extracted header."""
    return run_deck(folder, BENCH, [netlist], "switch_tt")


def run_finger(folder):
    """The bare-finger deck, which needs no netlist."""
    return run_deck(folder, FINGER_BENCH, [], "finger_tt")


def header_width_um(schematic):
    """The summed width of the schematic's hvt PMOS."""
    widths = re.findall(r"^X\S+ .* sky130_fd_pr__pfet_01v8_hvt .*\bw=([0-9.]+)", schematic, re.MULTILINE | re.IGNORECASE)
    if not widths:
        raise FigureError(f"{CELL}'s schematic has no pfet_01v8_hvt")
    return sum(float(width) for width in widths)


def deck_parameters(deck):
    """The values of the deck's .param lines."""
    parameters = {}
    for line in deck.splitlines():
        if line.lower().startswith(".param "):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                parameters[name] = value
    return parameters


def droop_within_finger(droop_mv, finger_drop_mv, bounds=DROOP_OVER_FINGER):
    low, high = bounds
    return droop_mv > 0 and finger_drop_mv > 0 and low <= droop_mv / finger_drop_mv <= high


def hand_leakage_nw(off_current_pa_per_um, width_um, vdd):
    return vdd * off_current_pa_per_um * width_um * 1e-3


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
        with tempfile.TemporaryDirectory(prefix="switch_finger_") as folder:
            cls.finger = read_figures(run_finger(folder), FINGER_FIGURES)
        cls.width_um = header_width_um(SCHEMATIC.read_text())

    def test_droop_is_the_on_resistance_times_the_load(self):
        droop_mv, resistance_ohm = self.figures["droop_mv"], self.figures["on_resistance_ohm"]
        self.assertTrue(droop_agrees(droop_mv, resistance_ohm),
                        f"droop {droop_mv} mV against {resistance_ohm} ohm x 100 uA, beyond {DROOP_TOLERANCE:.0%}")

    def test_leakage_is_the_liberty_state_for_sleep_high(self):
        bench_nw = self.figures["leakage_off_nw"]
        self.assertTrue(leakage_agrees(bench_nw, self.liberty_nw),
                        f"bench {bench_nw} nW against the Liberty's {self.liberty_nw} nW, beyond a factor of {LEAKAGE_FACTOR}")

    def test_the_finger_deck_states_the_header_and_its_load(self):
        parameters = deck_parameters(FINGER_BENCH.read_text())
        self.assertAlmostEqual(float(parameters["header_w"]), self.width_um)
        load_ua = tomllib.loads(CELL_TOML.read_text())["switch"]["load_current_ua"]
        self.assertEqual(parameters["load"], f"{load_ua}u")
        self.assertAlmostEqual(load_ua * 1e-6, LOAD_AMPERES)

    def test_droop_is_one_fingers_drop_and_the_straps(self):
        droop_mv, finger_mv = self.figures["droop_mv"], self.finger["finger_drop_mv"]
        self.assertTrue(droop_within_finger(droop_mv, finger_mv),
                        f"droop {droop_mv} mV against one finger's {finger_mv} mV, "
                        f"outside {DROOP_OVER_FINGER[0]} to {DROOP_OVER_FINGER[1]} times")

    def test_leakage_is_the_off_current_per_micron_times_the_width(self):
        bench_nw = self.figures["leakage_off_nw"]
        hand_nw = hand_leakage_nw(self.finger["off_current_pa_per_um"], self.width_um, VDD_TYPICAL)
        self.assertTrue(leakage_agrees(bench_nw, hand_nw),
                        f"bench {bench_nw} nW against {hand_nw} nW by hand, beyond a factor of {LEAKAGE_FACTOR}")


class DroopAgainstFinger(unittest.TestCase):
    # A finger dropping 40 mV admits a droop from 40 to 60 mV.
    def test_just_inside_either_end(self):
        for droop_mv in (40.01, 59.99):
            with self.subTest(droop_mv=droop_mv):
                self.assertTrue(droop_within_finger(droop_mv, 40))

    def test_just_outside_either_end(self):
        for droop_mv in (39.99, 60.01):
            with self.subTest(droop_mv=droop_mv):
                self.assertFalse(droop_within_finger(droop_mv, 40))

    def test_factor_of_two_fails(self):
        self.assertFalse(droop_within_finger(80, 40))
        self.assertFalse(droop_within_finger(52, 104))

    def test_swapped_sense_fails(self):
        self.assertFalse(droop_within_finger(-52, 40))
        self.assertFalse(droop_within_finger(52, -40))


class HandLeakage(unittest.TestCase):
    # 1.5 pA per micron over 10 um at 1.8 V is 27 pW.
    def test_the_product(self):
        self.assertAlmostEqual(hand_leakage_nw(1.5, 10, 1.8), 0.027)

    def test_a_factor_of_two_in_either_direction_disagrees(self):
        hand_nw = hand_leakage_nw(1.5, 10, 1.8)
        self.assertFalse(leakage_agrees(2 * hand_nw, hand_nw))
        self.assertFalse(leakage_agrees(hand_nw / 2, hand_nw))
        self.assertFalse(leakage_agrees(-hand_nw, hand_nw))

    def test_width_from_the_schematic(self):
        schematic = (".subckt nokit_header SLEEP VGND VNB VPB VPWR VVPWR\n"
                     "XMP1 VVPWR SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15\n"
                     "XMP2 VVPWR SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3.25 l=0.15\n.ends\n")
        self.assertAlmostEqual(header_width_um(schematic), 7.75)
        with self.assertRaisesRegex(FigureError, "no pfet_01v8_hvt"):
            header_width_um(".subckt nokit_header A Y\n.ends\n")


FINGER_LOG = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
drop                =  3.983064e-02
finger_drop_mv = 39.8306
off_current_pa_per_um = 1.53889
"""


class FingerLog(unittest.TestCase):
    def test_both_figures_read(self):
        self.assertEqual(read_figures(FINGER_LOG, FINGER_FIGURES),
                         {"finger_drop_mv": 39.8306, "off_current_pa_per_um": 1.53889})

    def test_missing_or_garbled_figure_fails(self):
        with self.assertRaisesRegex(FigureError, "not printed: finger_drop_mv"):
            read_figures(FINGER_LOG.replace("finger_drop_mv = 39.8306\n", ""), FINGER_FIGURES)
        with self.assertRaisesRegex(FigureError, "off_current_pa_per_um is not a number"):
            read_figures(FINGER_LOG.replace("= 1.53889", "= $&off_current_pa_per_um"), FINGER_FIGURES)

    def test_failed_measure_fails(self):
        failed = "Error: measure  drop  (WHEN) : out of interval\n meas dc drop when current=9.09091e-06 failed!\n"
        with self.assertRaises(ngspice_log.LogError):
            ngspice_log.check(FINGER_LOG + failed)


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
