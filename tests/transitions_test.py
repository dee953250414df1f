import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import paper  # noqa: E402
import transitions  # noqa: E402

VDD = 1.6
STATE = transitions.STATE_S
NS = 1e-9


def correct_record(states, late=(), stuck=None, levels=None):
    """Ideal outputs: each state's outputs cross 1 ns after it starts and hold to its end.

    late = [(k, output, ns)] moves each output's crossing in state k to ns after the start.
    stuck = (k, output, volts) holds that output at volts from 1 ns into state k to its end.
    levels = {k: (output, volts)} sets the output's value at the end of state k alone.
    """
    def level(state, name):
        return VDD if paper.expected_outputs(*transitions.bits(state))[name] else 0.0

    times = [0.0]
    record = {name: [level(states[0], name)] for name in paper.OUTPUTS}
    for k, state in enumerate(states):
        crossing = {name: 1 * NS for name in paper.OUTPUTS}
        for state_index, name, ns in late:
            if state_index == k:
                crossing[name] = ns * NS
        moments = sorted({0.3 * NS, STATE, *crossing.values(), *(when - 0.1 * NS for when in crossing.values())})
        for offset in moments:
            times.append(k * STATE + offset)
            for name in paper.OUTPUTS:
                before = level(states[k - 1], name) if k else level(state, name)
                value = level(state, name) if offset >= crossing[name] else before
                if stuck and stuck[:2] == (k, name) and offset >= 1 * NS:
                    value = stuck[2]
                if levels and k in levels and levels[k][0] == name and offset == STATE:
                    value = levels[k][1]
                record[name].append(value)
    record["time"] = times
    return record


class Sequence(unittest.TestCase):
    def test_every_ordered_pair_of_states_once(self):
        states = transitions.state_sequence()
        self.assertEqual(len(states), 57)
        self.assertEqual((states[0], states[-1]), (0, 0))
        pairs = list(zip(states, states[1:]))
        self.assertEqual(len(set(pairs)), 56)
        self.assertTrue(all(before != after for before, after in pairs))

    def test_a_is_the_highest_bit(self):
        self.assertEqual(transitions.bits(4), (1, 0, 0))
        self.assertEqual(transitions.label(3), "011")

    def test_each_source_follows_its_bit(self):
        states = [0, 5, 7, 2]
        lines = transitions.source_lines(states, VDD)
        self.assertEqual(lines[0], "va a_source 0 pwl(0.0000n 0 50.0000n 0 50.2500n 1.6 150.0000n 1.6 "
                                   "150.2500n 0 200.0000n 0)")
        self.assertEqual(lines[1], "vb b_source 0 pwl(0.0000n 0 100.0000n 0 100.2500n 1.6 200.0000n 1.6)")
        self.assertEqual(lines[2], "vcin cin_source 0 pwl(0.0000n 0 50.0000n 0 50.2500n 1.6 150.0000n 1.6 "
                                   "150.2500n 0 200.0000n 0)")


class Judge(unittest.TestCase):
    def setUp(self):
        self.states = transitions.state_sequence()

    def test_correct_outputs(self):
        figures, wrong = transitions.judge(correct_record(self.states), self.states, VDD)
        self.assertEqual(wrong, [])
        self.assertEqual(figures["wrong_outputs"], 0)
        self.assertAlmostEqual(figures["sum_lowest_one_pct"], 100.0)
        self.assertAlmostEqual(figures["cout_highest_zero_pct"], 0.0)

    def test_an_output_held_at_the_wrong_level_counts_once_and_names_its_transition(self):
        k = next(k for k, state in enumerate(self.states) if k and not transitions.bits(state)[2]
                 and transitions.bits(state)[0] == transitions.bits(state)[1])
        figures, wrong = transitions.judge(correct_record(self.states, stuck=(k, "sum", VDD)), self.states, VDD)
        self.assertEqual(figures["wrong_outputs"], 1)
        name, previous, state, when, value = wrong[0]
        self.assertEqual((name, previous, state), ("sum", transitions.label(self.states[k - 1]),
                                                   transitions.label(self.states[k])))
        self.assertAlmostEqual(when, (k + 1) * STATE)

    def test_either_side_of_half_vdd(self):
        k = next(k for k, state in enumerate(self.states) if k and not paper.expected_outputs(
            *transitions.bits(state))["cout"])
        for volts, count in ((VDD / 2 - 0.001, 0), (VDD / 2 + 0.001, 1)):
            with self.subTest(volts=volts):
                record = correct_record(self.states, levels={k: ("cout", volts)})
                figures, _ = transitions.judge(record, self.states, VDD)
                self.assertEqual(figures["wrong_outputs"], count)
                self.assertAlmostEqual(figures["cout_highest_zero_pct"], 100 * volts / VDD)

    def test_the_lowest_one_and_the_highest_zero_in_either_order(self):
        # output, the level it is due at, the figure, the picked value and the other one
        for name, due, figure, picked, other in (("sum", True, "sum_lowest_one_pct", 1.40, 1.50),
                                                 ("cout", False, "cout_highest_zero_pct", 0.30, 0.20)):
            states = [k for k, state in enumerate(self.states)
                      if paper.expected_outputs(*transitions.bits(state))[name] == due]
            first, last = states[0], states[-1]
            for where, elsewhere in ((first, last), (last, first)):
                with self.subTest(figure=figure, where=where):
                    record = correct_record(self.states, levels={where: (name, picked), elsewhere: (name, other)})
                    figures, _ = transitions.judge(record, self.states, VDD)
                    self.assertAlmostEqual(figures[figure], 100 * picked / VDD)

    def test_the_latest_crossing_in_either_order(self):
        def changes(name):
            return [k for k in range(1, len(self.states))
                    if paper.expected_outputs(*transitions.bits(self.states[k]))[name]
                    != paper.expected_outputs(*transitions.bits(self.states[k - 1]))[name]]

        for sum_ns, cout_ns in ((30, 20), (20, 30)):
            with self.subTest(sum_ns=sum_ns, cout_ns=cout_ns):
                late = [(changes("sum")[0], "sum", sum_ns), (changes("cout")[-1], "cout", cout_ns)]
                record = correct_record(self.states, late=late)
                figures, _ = transitions.judge(record, self.states, VDD)
                self.assertAlmostEqual(figures["latest_crossing_ns"], 29.95, places=3)


class HandCount(unittest.TestCase):
    """tests/cases/transitions/nokit_fa_rc.spice through the real bench at tt.

    Its SUM follows A and its COUT follows B. Each state but 000 comes seven
    times in the walk, SUM is wrong in 001, 010, 101 and 110 and COUT in 010 and
    101, so 6 x 7 = 42 outputs are wrong. SUM's slowest crossing is the RC's
    10 ns x ln 2 = 6.93 ns after A crosses at the pin, which itself lags the
    state's start by half the 0.25 ns edge and the driver's two inverters.
    """

    def test_wrong_outputs_and_the_latest_crossing(self):
        folder = Path(tempfile.mkdtemp(prefix="transitions_test_"))
        self.addCleanup(shutil.rmtree, folder)
        netlist = ROOT / "tests" / "cases" / "transitions" / "nokit_fa_rc.spice"
        stdout = io.StringIO()
        with contextlib.redirect_stdout(stdout):
            status = transitions.main(["nokit_fa_rc", "--netlist", str(netlist), "--corner", "tt_025C_1v80",
                                       "--out", str(folder)])
        self.assertEqual(status, 0)
        figures = dict(line.split(" = ") for line in stdout.getvalue().splitlines() if " = " in line)
        self.assertEqual(int(figures["wrong_outputs"]), 42)
        self.assertGreater(float(figures["latest_crossing_ns"]), 6.93 + 0.125)
        self.assertLess(float(figures["latest_crossing_ns"]), 6.93 + 0.4)


class Command(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="transitions_test_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def fake_ngspice(self, body):
        program = self.folder / "ngspice"
        program.write_text("#!/bin/sh\n" + body)
        program.chmod(0o755)
        return str(program)

    def run_main(self, ngspice, extra=()):
        netlist = self.folder / "cell.spice"
        netlist.write_text(".subckt nokit_fa_1 A B CIN VGND VNB VPB VPWR COUT SUM\n.ends\n")
        models = self.folder / "models.spice"
        models.write_text("")
        argv = ["nokit_fa_1", "--netlist", str(netlist), "--corner", "ss_100C_1v60",
                "--models", str(models), "--out", str(self.folder / "run"), *extra]
        stdout, stderr = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            status = transitions.main(argv, ngspice=ngspice)
        return status, stdout.getvalue(), stderr.getvalue()

    def waveform(self, rows):
        header = "time " + " ".join(f"v({column})" for column in paper.COLUMNS[1:])
        text = header + "\n" + "\n".join(rows) + "\n"
        path = self.folder / "waveform.txt"
        path.write_text(text)
        return f"cp {path} {transitions.WAVEFORM}\n"

    def test_the_deck_names_the_cell_and_the_mismatch_models(self):
        status, _, _ = self.run_main(self.fake_ngspice("exit 1\n"), ["--seed", "7"])
        self.assertEqual(status, 1)
        text = (self.folder / "run" / "transitions.sp").read_text()
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("* Transition bench"))
        self.assertTrue(lines[1].startswith(".lib ") and lines[1].endswith(" ss_mm"))
        self.assertEqual(lines[2], ".option seed=7")
        self.assertEqual(text.count("nokit_fa_1"), 1)
        self.assertIn(".subckt paper_driver in out vpwr vgnd", text)
        self.assertIn("tran 10p 2850n 0 200p", text)
        for mark in ("ADDER", "CELL", "SOURCES", "STOP"):
            self.assertNotRegex(text, rf"\b{mark}\b")

    def test_without_a_seed_the_corner_is_nominal(self):
        self.run_main(self.fake_ngspice("exit 1\n"))
        lines = (self.folder / "run" / "transitions.sp").read_text().splitlines()
        self.assertTrue(lines[1].endswith(" ss"))
        self.assertNotIn("seed", "".join(lines))

    def test_a_failed_run_exits_non_zero_and_prints_no_figure(self):
        status, stdout, stderr = self.run_main(self.fake_ngspice("echo 'Error: unknown subckt: xdut'\nexit 1\n"))
        self.assertEqual((status, stdout), (1, ""))
        self.assertIn("ngspice exited with 1", stderr)

    def test_a_dropped_line_fails_although_ngspice_exits_0(self):
        warning = "echo \"Warning: 'c3 y' is not a valid capacitor instance line, ignored!\"\n"
        status, stdout, stderr = self.run_main(self.fake_ngspice(warning + self.waveform(["0 0 0 0 0 0 0 0 0"])))
        self.assertEqual((status, stdout), (1, ""))
        self.assertIn("is not a valid capacitor instance line", stderr)

    def test_a_missing_waveform_fails(self):
        status, stdout, stderr = self.run_main(self.fake_ngspice("exit 0\n"))
        self.assertEqual((status, stdout), (1, ""))
        self.assertIn(f"ngspice wrote no {transitions.WAVEFORM}", stderr)

    def test_a_garbled_or_short_waveform_fails(self):
        for rows, message in ((["0 0 0 0 0 0 0 0 0", "1e-9 0 0 0 0 0 0 x 0"], "cannot read"),
                              (["0 0 0 0 0 0 0 0 0", "1e-6 0 0 0 0 0 0 0 0"], "ends at 1000.000 ns, not 2850 ns")):
            with self.subTest(message=message):
                status, stdout, stderr = self.run_main(self.fake_ngspice(self.waveform(rows)))
                self.assertEqual((status, stdout), (1, ""))
                self.assertIn(message, stderr)

    def test_a_seed_needs_a_netlist(self):
        stderr = io.StringIO()
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(stderr):
            self.assertEqual(transitions.main(["nokit_fa_1", "--seed", "3"]), 1)
        self.assertIn("--seed", stderr.getvalue())


if __name__ == "__main__":
    unittest.main()
