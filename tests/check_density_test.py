import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "generator" / "check_density.py"
CASES = ROOT / "tests" / "cases" / "block_density"
KIT_DECK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "klayout" / "drc" / "met_min_ca_density.lydrc"

BOUNDARY = (235, 4)
MET1 = (68, 20)


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("CASE")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))


def check(deck, gds, folder):
    run = subprocess.run([sys.executable, str(CHECK), str(deck), str(gds), str(folder)], capture_output=True, text=True, timeout=600)
    return run.returncode, run.stdout + run.stderr


class CheckDensity(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="check_density_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def run_on(self, shapes, deck=KIT_DECK):
        gds = self.folder / "case.gds"
        write_gds(gds, shapes)
        return check(deck, gds, self.folder / "run")

    # A 10 um square with 2 um of met1 on a side is 4% drawn; 8 um is 64%,
    # past the 60% that the deck's 0.4 of clear area allows.
    def test_a_sparse_block_passes_with_its_figure(self):
        code, said = self.run_on([(BOUNDARY, (0, 0, 10, 10)), (MET1, (1, 1, 3, 3))])
        self.assertEqual(code, 0, said)
        self.assertIn("m1: 4.0% of the area drawn, 96.0% clear", said)
        self.assertIn("no violation of the kit's density rules", said)

    def test_a_block_just_under_the_limit_passes(self):
        code, said = self.run_on([(BOUNDARY, (0, 0, 10, 10)), (MET1, (0, 0, 10, 5.9))])
        self.assertEqual(code, 0, said)
        self.assertIn("m1: 59.0% of the area drawn", said)

    def test_a_block_just_past_the_limit_fails(self):
        code, said = self.run_on([(BOUNDARY, (0, 0, 10, 10)), (MET1, (0, 0, 10, 6.1))])
        self.assertEqual(code, 1, said)
        self.assertIn("m1: 61.0% of the area drawn", said)
        self.assertIn("1 violations of m1.pd.1d", said)

    def test_a_dense_block_fails(self):
        code, said = self.run_on([(BOUNDARY, (0, 0, 10, 10)), (MET1, (1, 1, 9, 9))])
        self.assertEqual(code, 1, said)
        self.assertIn("m1: 64.0% of the area drawn, 36.0% clear", said)
        self.assertIn("1 violations of m1.pd.1d", said)

    def test_a_block_without_its_boundary_fails(self):
        code, said = self.run_on([(MET1, (1, 1, 9, 9))])
        self.assertEqual(code, 1, said)
        self.assertIn("m1_ca_density is -Infinity, not a share between 0 and 1", said)

    def test_a_missing_gds_fails(self):
        code, said = check(KIT_DECK, self.folder / "no_such.gds", self.folder / "run")
        self.assertEqual(code, 1, said)
        self.assertIn("no_such.gds: missing", said)

    def test_a_missing_report_fails(self):
        code, said = self.run_on([(BOUNDARY, (0, 0, 10, 10))], deck=CASES / "no_report.drc")
        self.assertEqual(code, 1, said)
        self.assertIn("density.lyrdb: not readable", said)

    def test_a_missing_figure_fails(self):
        code, said = self.run_on([(BOUNDARY, (0, 0, 10, 10))], deck=CASES / "no_m5.drc")
        self.assertEqual(code, 1, said)
        self.assertIn("no density for m5", said)

    def test_a_figure_logged_twice_fails(self):
        code, said = self.run_on([(BOUNDARY, (0, 0, 10, 10))], deck=CASES / "twice.drc")
        self.assertEqual(code, 1, said)
        self.assertIn("m1 is logged twice", said)

    def test_a_deck_that_does_not_run_fails(self):
        deck = self.folder / "broken.drc"
        deck.write_text("source($input)\nno_such_command(1)\n")
        code, said = self.run_on([(BOUNDARY, (0, 0, 10, 10))], deck=deck)
        self.assertEqual(code, 1, said)
        self.assertIn("klayout exited with", said)


if __name__ == "__main__":
    unittest.main()
