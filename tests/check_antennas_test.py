import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "generator" / "check_antennas.py"
CASES = ROOT / "tests" / "cases" / "antennas"


def check(report, log):
    run = subprocess.run([sys.executable, str(CHECK), str(report), str(log)], capture_output=True, text=True, timeout=60)
    return run.returncode, run.stdout + run.stderr


class CheckAntennas(unittest.TestCase):
    def test_a_clean_block_passes(self):
        code, said = check(CASES / "report_clean.rpt", CASES / "route_clean.txt")
        self.assertEqual(code, 0, said)
        self.assertIn("no antenna violation", said)

    def test_a_violation_repaired_before_the_last_check_passes(self):
        code, said = check(CASES / "report_clean.rpt", CASES / "route_repaired.txt")
        self.assertEqual(code, 0, said)

    def test_one_violating_net_fails(self):
        code, said = check(CASES / "report_one_net.rpt", CASES / "route_one_net.txt")
        self.assertEqual(code, 1, said)
        self.assertIn("report_one_net.rpt: nets in violation: sum_3", said)
        self.assertIn("route_one_net.txt: 1 net violations", said)
        self.assertIn("route_one_net.txt: 1 pin violations", said)

    def test_a_net_in_the_report_fails_when_the_log_counts_none(self):
        code, said = check(CASES / "report_one_net.rpt", CASES / "route_clean.txt")
        self.assertEqual(code, 1, said)
        self.assertIn("nets in violation: sum_3", said)

    def test_a_count_in_the_log_fails_when_the_report_is_empty(self):
        code, said = check(CASES / "report_clean.rpt", CASES / "route_one_net.txt")
        self.assertEqual(code, 1, said)
        self.assertIn("1 pin violations", said)

    def test_a_missing_report_fails(self):
        code, said = check(CASES / "no_such.rpt", CASES / "route_clean.txt")
        self.assertEqual(code, 1, said)
        self.assertIn("no_such.rpt: missing", said)

    def test_a_missing_log_fails(self):
        code, said = check(CASES / "report_clean.rpt", CASES / "no_such.log")
        self.assertEqual(code, 1, said)
        self.assertIn("no_such.log: missing", said)

    def test_a_log_without_counts_fails(self):
        code, said = check(CASES / "report_clean.rpt", CASES / "route_no_counts.txt")
        self.assertEqual(code, 1, said)
        self.assertIn("no count of net violations", said)
        self.assertIn("no count of pin violations", said)

    def test_garbled_parts_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "route.log"
            log.write_text((CASES / "route_clean.txt").read_text().replace("Found 0 pin", "Found some pin"))
            code, said = check(CASES / "report_clean.rpt", log)
            self.assertEqual(code, 1, said)
            self.assertIn("the count of pin violations does not read: 'some'", said)
            report = Path(folder) / "antennas.rpt"
            report.write_text("check_antennas: the design has no routing\n")
            code, said = check(report, CASES / "route_clean.txt")
            self.assertEqual(code, 1, said)
            self.assertIn("a line that does not read", said)


if __name__ == "__main__":
    unittest.main()
