import os
import stat
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "deck_split.py"


def transient(k):
    return [f'echo "sumplace {k} begin"', "alter @v_A[pwl] = [ 0 0 1 0 ]", "tran 5e-12 2e-08 0 1e-09",
            "meas tran tin1 when v(A)=0.9 rise=1", "let ea = 1", "if ea > 2", "  let ea = 2", "end",
            f'echo "sumplace {k} tin1 $&tin1"', "destroy all"]


def both_edges(k):
    edge = lambda n, a: ["alter @v_A[pwl] = [ 0 0 1 0 ]", "tran 5e-12 2e-08 0 1e-09", f"meas tran tin{n} when v(A)=0.9 {a}=1",
                         f'echo "sumplace {k} tin{n} $&tin{n}"', "destroy all"]
    return [f'echo "sumplace {k} begin"', *edge(1, "rise"), *edge(2, "fall")]


DECK = "\n".join(["* sumplace characterise: nokit_cell at tt", ".control", "set num_threads=1", "save v(A) i(vpower)",
                  *transient(0), *transient(1), *transient(2), "option gmin=1e-15", "op", "quit", ".endc", ".end"]) + "\n"

# Counts a deck's instructions from its lines: 10 G to load the models,
# 0.2 G for each operating point, 3 G for each transient, 0.05 G for each
# measure, and 0.1 G more for each transient that saves every vector.
FAKE_VALGRIND = """#!/usr/bin/env python3
import sys
out = next(a for a in sys.argv if a.startswith("--callgrind-out-file=")).split("=", 1)[1]
assert sys.argv[-1] == "deck.sp"
deck = open(sys.argv[-1]).read().splitlines()
trans = sum(line.startswith("tran ") for line in deck)
count = 10e9 + 0.2e9 * sum(line == "op" for line in deck) + 3e9 * trans
count += 0.05e9 * sum(line.startswith("meas ") for line in deck)
count += 0 if any(line.startswith("save ") for line in deck) else 0.1e9 * trans
open(out, "w").write("summary: %d\\n" % count)
print("==4242== Callgrind, a call-graph generating cache profiler", file=sys.stderr)
if "GARBLED" in open(sys.argv[-1]).read():
    print("Warning: 'r.xdut.rw5 xdut.a__t1 a ' is not a valid resistor instance line, ignored!", file=sys.stderr)
print(open(sys.argv[-1]).read().count("FAIL") and "Error: measure  tin1  when(WHEN) : out of interval" or "done")
"""


class DeckSplit(unittest.TestCase):
    def setUp(self):
        self.dir = Path(tempfile.mkdtemp(prefix="deck_split_"))
        bin_dir = self.dir / "bin"
        bin_dir.mkdir()
        fake = bin_dir / "valgrind"
        fake.write_text(FAKE_VALGRIND)
        fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
        self.env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}")

    def run_split(self, deck_text, transients=2):
        deck = self.dir / "deck.sp"
        deck.write_text(deck_text)
        # the folders are given as a user gives them, relative to the working folder
        return subprocess.run([sys.executable, str(SCRIPT), "deck.sp", "--transients", str(transients), "--out", "out"],
                              cwd=self.dir, capture_output=True, text=True, env=self.env)

    def test_the_shares_follow_the_cuts(self):
        run = self.run_split(DECK)
        self.assertEqual(run.returncode, 0, run.stderr)
        lines = {line.split(" G")[0].rsplit(None, 1)[0].strip(): line for line in run.stdout.splitlines()[1:]}
        self.assertIn("  10.00 G in all", lines["models"])
        # the first two transients only: 10 + 2 x (3 + 0.05)
        self.assertIn("16.10 G in all", lines["as written"])
        self.assertIn("3.050 G", lines["one transient"])
        self.assertIn("0.200 G    6.6% of a transient", lines["operating point and set-up"])
        self.assertIn("0.050 G    1.6% of a transient", lines["measures"])
        self.assertIn("0.100 G    3.3% of a transient", lines["vector storage"])
        self.assertIn("2.800 G   91.8% of a transient", lines["time steps"])
        self.assertNotIn("sumplace 2 begin", (self.dir / "out" / "as_written" / "deck.sp").read_text())

    def test_a_transient_holds_one_run_per_edge(self):
        leakage = ["option gmin=1e-15", "alter @v_A[pwl] = [ 0 0 1 0 ]", "op", 'echo "sumplace leak 0 $&leak"', "destroy all"]
        deck = "\n".join(["* sumplace characterise: nokit_cell at tt", ".control", "set num_threads=1", "save v(A) i(vpower)",
                          *both_edges(0), *both_edges(1), *leakage, "quit", ".endc", ".end"]) + "\n"
        run = self.run_split(deck)
        self.assertEqual(run.returncode, 0, run.stderr)
        lines = {line.split(" G")[0].rsplit(None, 1)[0].strip(): line for line in run.stdout.splitlines()[1:]}
        # two transients of two runs each: 10 + 2 x (2 x 3 + 2 x 0.05)
        self.assertIn("22.20 G in all", lines["as written"])
        self.assertIn("6.100 G", lines["one transient"])
        self.assertIn("0.400 G    6.6% of a transient", lines["operating point and set-up"])
        written = (self.dir / "out" / "as_written" / "deck.sp").read_text()
        self.assertIn('echo "sumplace 1 tin2 $&tin2"', written)
        self.assertNotIn("sumplace leak", written)

    def test_a_deck_with_too_few_transients_fails(self):
        run = self.run_split(DECK, transients=4)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("deck.sp: the deck holds 3 transients, fewer than 4", run.stderr)

    def test_an_ngspice_error_fails(self):
        run = self.run_split(DECK.replace("tin1 when", "tin1 FAIL when", 1))
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("ngspice: Error: measure  tin1", run.stderr)

    # ngspice prints a dropped line's warning on stderr, where valgrind writes too.
    def test_a_dropped_netlist_line_fails(self):
        run = self.run_split(DECK.replace("* sumplace characterise: nokit_cell at tt", "* sumplace characterise: nokit_cell at tt\n* GARBLED"))
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("ngspice.log:2: ngspice dropped a line or parameter: Warning: 'r.xdut.rw5 xdut.a__t1 a ' is not a valid", run.stderr)

    def test_a_deck_without_its_control_block_fails(self):
        run = self.run_split(DECK.replace("set num_threads=1\n", ""))
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("set num_threads=1", run.stderr)


if __name__ == "__main__":
    unittest.main()
