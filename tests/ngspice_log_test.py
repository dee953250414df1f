import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ngspice_log  # noqa: E402

SCRIPT = ROOT / "benches" / "ngspice_log.py"
CASES = ROOT / "tests" / "cases"


def run_ngspice(deck, folder):
    """Runs a deck with one thread in folder; its log, both streams."""
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    return done.returncode, done.stdout + done.stderr


def run_script(log, deck):
    return subprocess.run([sys.executable, str(SCRIPT), str(log), "--deck", str(deck)], capture_output=True, text=True)


class Messages(unittest.TestCase):
    def test_each_message_is_judged_as_listed(self):
        judged = 0
        for line in (CASES / "ngspice" / "messages.txt").read_text().splitlines():
            if not line or line.startswith("#"):
                continue
            verdict, text = line.split("\t", 1)
            with self.subTest(line=text):
                self.assertEqual(ngspice_log.judge(text), verdict)
            judged += 1
        self.assertGreaterEqual(judged, 20)

    def test_each_line_that_is_not_clean_is_named_by_number(self):
        log = ("Note: No compatibility mode selected!\n"
               "Warning: 'c1 b' is not a valid capacitor instance line, ignored!\n"
               "Warning: Eta0 = -0.0286127 is negative.\n"
               "Error: measure  x1  find(AT) : out of interval\n")
        with self.assertRaises(ngspice_log.LogError) as caught:
            ngspice_log.check(log, "run.log")
        self.assertEqual(str(caught.exception),
                         "run.log:2: ngspice dropped a line or parameter: "
                         "Warning: 'c1 b' is not a valid capacitor instance line, ignored!; "
                         "run.log:4: ngspice: Error: measure  x1  find(AT) : out of interval")

    def test_a_clean_log_passes(self):
        ngspice_log.check("Note: No compatibility mode selected!\nWarning: Eta0 = -0.0286127 is negative.\n"
                          "droop_mv = 74.3293\n", "run.log")


class Figures(unittest.TestCase):
    LOG = ("rc_rise             =  7.344776e-10 targ=  2.234478e-09 trig=  1.500000e-09\n"
           "rc_rise_ns = 7.344776e-01\n"
           "pass_one_v = 1.23\n")

    def test_every_figure_is_read_in_order(self):
        found = ngspice_log.figures(self.LOG + "rc_rise_ns = 0.8\n", ["rc_rise", "rc_rise_ns", "rc_rise_ns", "pass_one_v"])
        self.assertEqual(found, {"rc_rise": [7.344776e-10], "rc_rise_ns": [0.7344776, 0.8], "pass_one_v": [1.23]})

    def test_a_figure_printed_too_few_or_too_many_times_fails(self):
        with self.assertRaisesRegex(ngspice_log.LogError, r"run\.log: rc_rise_ns printed 1 time\(s\), not 2"):
            ngspice_log.figures(self.LOG, ["rc_rise_ns", "rc_rise_ns"], "run.log")
        with self.assertRaisesRegex(ngspice_log.LogError, r"pass_one_v printed 2 time\(s\), not 1"):
            ngspice_log.figures(self.LOG + "pass_one_v = 1.3\n", ["pass_one_v"], "run.log")
        with self.assertRaisesRegex(ngspice_log.LogError, r"supply_ua printed 0 time\(s\), not 1"):
            ngspice_log.figures(self.LOG, ["supply_ua"], "run.log")

    def test_a_figure_without_a_number_fails(self):
        for garbled in ("", "$&supply", "1.2.3", "nan", "inf"):
            with self.subTest(value=garbled):
                with self.assertRaisesRegex(ngspice_log.LogError, r"run\.log:4: pass_one_v is not a number"):
                    ngspice_log.figures(self.LOG + f"pass_one_v = {garbled}\n", ["pass_one_v", "pass_one_v"], "run.log")

    def test_the_deck_names_its_figures(self):
        with tempfile.TemporaryDirectory(prefix="ngspice_log_") as folder:
            deck = Path(folder) / "deck.sp"
            deck.write_text("* probe\n.control\nop\nmeas tran rc_rise trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1\n"
                            "print rc_rise_ns\necho \"pass_one_v = $&v(high)\"\necho \"sumplace 0 begin\"\nprint length(time)\n"
                            ".endc\n.end\n")
            self.assertEqual(ngspice_log.deck_figures(deck), ["rc_rise", "rc_rise_ns", "pass_one_v", "length(time)"])
            deck.write_text("* probe\n.control\nop\n.endc\n.end\n")
            with self.assertRaisesRegex(ngspice_log.LogError, "no meas, print or echo line"):
                ngspice_log.deck_figures(deck)


class Runs(unittest.TestCase):
    """Real ngspice runs, read through the script as the Makefile's probes read them."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="ngspice_log_"))

    def run_case(self, deck):
        status, log = run_ngspice(deck, self.folder)
        path = self.folder / "run.log"
        path.write_text(log)
        return status, run_script(path, deck)

    def test_a_garbled_netlist_line_fails_although_ngspice_exits_0(self):
        status, read = self.run_case(CASES / "paper" / "garbled_line.sp")
        self.assertEqual(status, 0)
        self.assertNotEqual(read.returncode, 0)
        self.assertRegex(read.stderr, r"run\.log:\d+: ngspice dropped a line or parameter: "
                                      r"Warning: 'r\.xdivider\.rw2 middle 0 ' is not a valid resistor instance line")
        self.assertEqual(read.stdout, "")

    def test_a_failed_measure_fails_although_ngspice_exits_0(self):
        status, read = self.run_case(CASES / "ngspice" / "failed_second_setting.sp")
        self.assertEqual(status, 0)
        self.assertNotEqual(read.returncode, 0)
        self.assertIn(": ngspice: Error: measure  rc_rise  trig(TARG) : out of interval", read.stderr)
        self.assertEqual(read.stdout, "")

    def test_the_figures_of_a_clean_run_are_printed(self):
        deck = self.folder / "clean.sp"
        deck.write_text((CASES / "ngspice" / "failed_second_setting.sp").read_text().replace("alter r1 = 100k", "alter r1 = 2k"))
        status, read = self.run_case(deck)
        self.assertEqual(status, 0)
        self.assertEqual(read.returncode, 0, read.stderr)
        lines = read.stdout.splitlines()
        self.assertEqual([line.split(" = ")[0] for line in lines], ["rc_rise", "rc_rise_ns", "rc_rise", "rc_rise_ns"])
        # ln 2 of the 1 ns time constant, since the 0.3 ns ramp is short beside it
        self.assertAlmostEqual(float(lines[1].split(" = ")[1]), math.log(2), delta=0.01)

    def test_a_missing_log_fails(self):
        read = run_script(self.folder / "absent.log", CASES / "ngspice" / "failed_second_setting.sp")
        self.assertNotEqual(read.returncode, 0)
        self.assertIn("absent.log", read.stderr)


if __name__ == "__main__":
    unittest.main()
