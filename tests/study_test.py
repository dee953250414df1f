import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pass_study  # noqa: E402

CASES = ROOT / "tests" / "cases" / "study"
SS16T = "sumplace__fa_ss16t_1"
HYBRID = "sumplace__fa_hybrid26t_1"

SCHEMATIC = """\
.subckt nokit_pass A B EN ENB VGND VNB VPB VPWR Y
XMN1 Y EN A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y ENB A VPB sky130_fd_pr__pfet_01v8_hvt w=1.20 l=0.15
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""

# XMP1 is drawn as two fingers, one each way round, and every net has Magic's piece suffixes.
EXTRACTED = """\
* nokit_pass, extracted by Magic
.subckt nokit_pass A B EN ENB VGND VNB VPB VPWR Y
X0 Y__a_10_20t1 EN__label2xt0 A__label0xt1 VNB__label7xt0 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 A__label0xt2 ENB__label3xt0 Y__a_10_20t2 VPB__label8xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.6 l=0.15
X2 Y__a_10_20t3 ENB__label3xt1 A VPB__label8xt1 sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.6 l=0.15
X3 VGND__label5xt0 B Y VNB__label7xt1 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
Rw0 Y__a_10_20t1 Y 12.5
Rw1 Y__a_10_20t2 Y 20.1
Rw2 Y__a_10_20t3 Y 31.0
C0 Y VGND 0.52f
.ends
"""

SIZING = """\
nokit_pass XMN1 n=1 w=0.420 rule=0.420 role=pass flavour=nfet_01v8 allowed=nfet_01v8,nfet_01v8_lvt ok
nokit_pass XMP1 n=2 w=1.200 rule=1.200 role=pass flavour=pfet_01v8_hvt allowed=pfet_01v8_hvt,pfet_01v8 ok
nokit_pass XMN2 n=1 w=0.420 rule=0.420 role=static flavour=nfet_01v8 allowed=nfet_01v8 ok
"""


def schematic(text=SCHEMATIC):
    return pass_study.read_schematic(text.splitlines(), "nokit_pass", "nokit_pass.spice")


def extracted(text=EXTRACTED):
    return pass_study.read_extracted(text.splitlines(), "nokit_pass", "extracted.spice")


def real_schematic(cell):
    return pass_study.read_schematic((ROOT / "cells" / cell / f"{cell}.spice").read_text().splitlines(),
                                     cell, f"{cell}.spice")


class SizingLines(unittest.TestCase):
    def test_a_good_line(self):
        line = ("sumplace__fa_ss16t_1 XMN_SUM_MUX n=1 w=0.420 rule=0.420 role=pass flavour=nfet_01v8_lvt "
                "allowed=nfet_01v8,nfet_01v8_lvt ok\n")
        others = "".join(other for other in (CASES / f"{SS16T}.txt").read_text().splitlines(keepends=True)
                         if " XMN_SUM_MUX " not in other)
        candidates = pass_study.read_sizing(line + others, SS16T, real_schematic(SS16T), "check-sizing")
        self.assertIn(pass_study.Candidate("XMN_SUM_MUX", "pass", "nfet_01v8", "nfet_01v8_lvt"), candidates)

    def test_the_case_files_name_every_device_of_their_schematics(self):
        expected = {
            HYBRID: ["XMP1", "XMP2", "XMN2", "XMN1", "XMN3", "XMP3", "XMN5", "XMP5", "XMP6", "XMN13", "XMP13"],
            SS16T: ["XMN_XOR_PASS", "XMP_XOR_PASS", "XMN_XOR_INV", "XMP_XOR_INV", "XMP_COUT_MUX",
                    "XMN_SUM_MUX", "XMP_SUM_MUX", "XMN_COUT_INV", "XMP_COUT_INV", "XMN_SUM_INV", "XMP_SUM_INV"],
        }
        for cell, names in expected.items():
            with self.subTest(cell=cell):
                candidates = pass_study.read_sizing((CASES / f"{cell}.txt").read_text(), cell,
                                                    real_schematic(cell), f"{cell}.txt")
                self.assertEqual([each.device for each in candidates], names)

    def test_the_multiplexer_pmos_of_ss16t_default_to_hvt(self):
        candidates = pass_study.read_sizing((CASES / f"{SS16T}.txt").read_text(), SS16T,
                                            real_schematic(SS16T), f"{SS16T}.txt")
        by_name = {each.device: each for each in candidates}
        self.assertEqual(by_name["XMP_COUT_MUX"].default, "pfet_01v8_hvt")
        self.assertEqual(by_name["XMP_SUM_MUX"].second, "pfet_01v8")

    def read(self, text):
        return pass_study.read_sizing(text, "nokit_pass", schematic(), "check-sizing")

    def test_candidates_are_the_devices_with_two_flavours(self):
        self.assertEqual([each.device for each in self.read(SIZING)], ["XMN1", "XMP1"])

    def fails(self, old, new, message):
        text = SIZING.replace(old, new)
        self.assertNotEqual(text, SIZING)
        with self.assertRaisesRegex(pass_study.StudyError, message):
            self.read(text)

    def test_a_garbled_line_fails_by_number(self):
        self.fails("XMP1 n=2 w=1.200 rule=1.200 role=pass ", "XMP1 n=2 w=1.200 rule=1.200 ", r"check-sizing:2: .* form")
        self.fails("XMN1 n=1 w=0.420", "XMN1 n=1 w=0.42", r"check-sizing:1: .* form")
        self.fails("XMN2 n=1 w=0.420 rule=0.420 role=static", "XMN2 n=1 w=0.420 rule=0.420 role=", r"check-sizing:3:")

    def test_a_line_not_ending_in_ok_fails(self):
        self.fails("allowed=nfet_01v8 ok", "allowed=nfet_01v8 wide", r"check-sizing:3: ends in 'wide', not ok")
        self.fails("allowed=nfet_01v8 ok", "allowed=nfet_01v8", r"check-sizing:3: ends in 'allowed=nfet_01v8'")

    def test_a_missing_line_fails_by_device(self):
        self.fails(SIZING.splitlines(keepends=True)[1], "", r"no line for XMP1")

    def test_a_device_twice_fails(self):
        self.fails(SIZING.splitlines(keepends=True)[2], SIZING.splitlines(keepends=True)[0] * 2,
                   r"check-sizing:3: XMN1 again")

    def test_an_unknown_device_or_cell_fails(self):
        self.fails("nokit_pass XMN2", "nokit_pass XMN9", r"XMN9 is no device of nokit_pass")
        self.fails("nokit_pass XMN2", "nokit_other XMN2", r"names cell nokit_other")

    def test_flavours_outside_the_two_exchanges_fail(self):
        self.fails("allowed=pfet_01v8_hvt,pfet_01v8 ", "allowed=pfet_01v8_hvt,pfet_01v8_lvt ", "allows")
        self.fails("allowed=pfet_01v8_hvt,pfet_01v8 ", "allowed=pfet_01v8,pfet_01v8_hvt ", "not one of the exchanges")
        self.fails("role=static flavour=nfet_01v8 allowed=nfet_01v8 ",
                   "role=static flavour=nfet_01v8 allowed=nfet_01v8,nfet_01v8_lvt ", "static and yet")
        self.fails("role=pass flavour=nfet_01v8 allowed=nfet_01v8,", "role=switch flavour=nfet_01v8 allowed=nfet_01v8,",
                   "role 'switch'")

    def test_a_line_that_disagrees_with_the_schematic_fails(self):
        self.fails("XMN1 n=1 w=0.420 rule=0.420", "XMN1 n=1 w=0.425 rule=0.425", "0.425 um wide here")
        self.fails("role=pass flavour=nfet_01v8 allowed=nfet_01v8,", "role=pass flavour=nfet_01v8_lvt allowed=nfet_01v8,",
                   "nfet_01v8_lvt here and nfet_01v8 in the schematic")


class DeviceMapping(unittest.TestCase):
    def test_folded_devices_map_to_one_schematic_device(self):
        mapping = pass_study.map_devices(schematic(), extracted(), "extracted.spice")
        self.assertEqual({name: [each.name for each in found] for name, found in mapping.items()},
                         {"XMN1": ["X0"], "XMP1": ["X1", "X2"], "XMN2": ["X3"]})

    def test_nets_are_cut_at_their_first_double_underscore(self):
        self.assertEqual(pass_study.extracted_net("h__a_496_195t4"), "h")
        self.assertEqual(pass_study.extracted_net("VPWR__label6xt0"), "VPWR")
        self.assertEqual(pass_study.extracted_net("nc2"), "nc2")

    def test_a_schematic_device_with_no_extracted_device_fails(self):
        text = "".join(line for line in EXTRACTED.splitlines(keepends=True) if not line.startswith("X3 "))
        with self.assertRaisesRegex(pass_study.StudyError, "XMN2 of the schematic has no extracted device"):
            pass_study.map_devices(schematic(), extracted(text), "extracted.spice")

    def test_an_extracted_device_with_no_schematic_device_fails(self):
        text = EXTRACTED.replace("X3 VGND__label5xt0 B Y", "X3 VGND__label5xt0 A Y")
        with self.assertRaisesRegex(pass_study.StudyError, r"extracted.spice:6: X3, nfet with gate A .* matches no"):
            pass_study.map_devices(schematic(), extracted(text), "extracted.spice")

    def test_two_schematic_devices_with_one_key_fail(self):
        text = SCHEMATIC.replace("XMN2 Y B VGND", "XMN2 A EN Y")
        with self.assertRaisesRegex(pass_study.StudyError, "XMN1 and XMN2 share polarity, gate, source and drain"):
            pass_study.map_devices(schematic(text), extracted(), "extracted.spice")

    def test_a_garbled_extracted_line_fails_by_number(self):
        for old, new in (("X2 Y__a_10_20t3 ENB__label3xt1 A VPB__label8xt1 sky130_fd_pr__pfet_01v8_hvt",
                          "X2 Y__a_10_20t3 ENB__label3xt1 A sky130_fd_pr__pfet_01v8_hvt"),
                         ("w=0.6 l=0.15\nX2", "w=0.6\nX2"),
                         ("sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\nRw0",
                          "sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15 x\nRw0"),
                         ("X3 VGND__label5xt0 B Y VNB__label7xt1 sky130_fd_pr__nfet_01v8",
                          "X3 VGND__label5xt0 B Y VNB__label7xt1 nokit_nfet")):
            with self.subTest(new=new):
                text = EXTRACTED.replace(old, new)
                self.assertNotEqual(text, EXTRACTED)
                with self.assertRaisesRegex(pass_study.StudyError, r"extracted.spice:\d: cannot read"):
                    extracted(text)

    def test_fingers_that_do_not_add_up_fail(self):
        text = EXTRACTED.replace("sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.6 l=0.15\nX2",
                                 "sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.15\nX2")
        with self.assertRaisesRegex(pass_study.StudyError, "XMP1: its 2 extracted devices add up to 1.100 um"):
            pass_study.map_devices(schematic(), extracted(text), "extracted.spice")

    def test_an_extraction_of_other_flavours_fails(self):
        text = EXTRACTED.replace("X3 VGND__label5xt0 B Y VNB__label7xt1 sky130_fd_pr__nfet_01v8 ",
                                 "X3 VGND__label5xt0 B Y VNB__label7xt1 sky130_fd_pr__nfet_01v8_lvt ")
        with self.assertRaisesRegex(pass_study.StudyError, "X3 is nfet_01v8_lvt and XMN2 is nfet_01v8"):
            pass_study.map_devices(schematic(), extracted(text), "extracted.spice")

    def test_a_missing_subcircuit_fails(self):
        with self.assertRaisesRegex(pass_study.StudyError, r"defines .subckt nokit_pass 0 times"):
            extracted(EXTRACTED.replace(".subckt nokit_pass", ".subckt nokit_other"))


class ModelExchange(unittest.TestCase):
    def test_every_finger_of_an_exchanged_device_and_nothing_else(self):
        lines = EXTRACTED.splitlines()
        mapping = pass_study.map_devices(schematic(), extracted(), "extracted.spice")
        result = pass_study.exchange(lines, mapping, {"XMP1": "pfet_01v8", "XMN1": "nfet_01v8"})
        changed = [(old, new) for old, new in zip(lines, result) if old != new]
        self.assertEqual(len(changed), 2)
        for old, new in changed:
            self.assertEqual(new.split()[5], "sky130_fd_pr__pfet_01v8")
            self.assertEqual(old.split()[:5] + old.split()[6:], new.split()[:5] + new.split()[6:])
        self.assertEqual(lines[2], result[2])

    def test_the_schematic_takes_the_same_exchange(self):
        lines = SCHEMATIC.splitlines()
        devices = {device.name: [device] for device in schematic()}
        result = pass_study.exchange(lines, devices, {"XMN1": "nfet_01v8_lvt"})
        self.assertEqual(result[1], "XMN1 Y EN A VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15")
        self.assertEqual(result[2:], lines[2:])

    def test_a_flavour_of_the_other_polarity_fails(self):
        devices = {device.name: [device] for device in schematic()}
        with self.assertRaisesRegex(pass_study.StudyError, "XMN1 is a nfet and cannot take pfet_01v8"):
            pass_study.exchange(SCHEMATIC.splitlines(), devices, {"XMN1": "pfet_01v8"})

    def test_a_variant_is_named_by_its_sorted_changes(self):
        self.assertEqual(pass_study.variant(("XMP3", "XMN1")), pass_study.Variant("XMN1+XMP3", ("XMN1", "XMP3")))
        self.assertEqual(pass_study.variant(()), pass_study.HVT)


class Choice(unittest.TestCase):
    def pick(self, delays):
        winners = [pass_study.variant(name.split("+")) for name in delays]
        return pass_study.choose(winners, delays).name

    def test_fewest_changes_first(self):
        self.assertEqual(self.pick({"XMN1+XMP1": 1.0, "XMP2": 3.0}), "XMP2")
        self.assertEqual(self.pick({"XMP2": 3.0, "XMN1+XMP1": 1.0}), "XMP2")

    def test_least_delay_wins_in_either_order(self):
        self.assertEqual(self.pick({"XMN1": 2.0, "XMP1": 1.5}), "XMP1")
        self.assertEqual(self.pick({"XMP1": 1.5, "XMN1": 2.0}), "XMP1")
        self.assertEqual(self.pick({"XMP1": 2.0, "XMN1": 1.5}), "XMN1")
        self.assertEqual(self.pick({"XMN1": 1.5, "XMP1": 2.0}), "XMN1")

    def test_a_tie_goes_to_the_name(self):
        self.assertEqual(self.pick({"XMP1": 1.5, "XMN1": 1.5}), "XMN1")
        self.assertEqual(self.pick({"XMN1": 1.5, "XMP1": 1.5}), "XMN1")


LIMITS = {"wrong_outputs": (None, 0), "cout_lowest_one_pct": (90, None), "cout_highest_zero_pct": (None, 10),
          "sum_lowest_one_pct": (90, None), "sum_highest_zero_pct": (None, 10)}


def figures(**changes):
    values = {name: 1.0 for name in pass_study.FIGURES}
    values.update(wrong_outputs=0, cout_lowest_one_pct=99.0, sum_lowest_one_pct=99.0,
                  cout_highest_zero_pct=1.0, sum_highest_zero_pct=1.0)
    values.update(changes)
    return values


class Limits(unittest.TestCase):
    def test_the_sign_off_rows_of_each_cell(self):
        for cell in (HYBRID, SS16T):
            with self.subTest(cell=cell):
                self.assertEqual(pass_study.read_limits(pass_study.SIGNOFF_CONFIG, cell), LIMITS)

    def test_a_missing_row_fails(self):
        folder = Path(tempfile.mkdtemp(prefix="study_test_"))
        config = folder / "nokit.toml"
        config.write_text('[[bench]]\nname = "paper_nokit"\ncell = "nokit_fa_1"\n'
                          'command = "python3 benches/paper.py nokit_fa_1"\n\n'
                          '[[spec]]\nname = "paper_nokit_wrong_outputs"\nfigure = "paper_nokit.wrong_outputs"\nmax = 0\n')
        with self.assertRaisesRegex(pass_study.StudyError, "no row on cout_lowest_one_pct"):
            pass_study.read_limits(config, "nokit_fa_1")

    def test_at_each_limit_passes(self):
        self.assertEqual(pass_study.failures(figures(cout_lowest_one_pct=90.0, sum_lowest_one_pct=90.0,
                                                     cout_highest_zero_pct=10.0, sum_highest_zero_pct=10.0),
                                             LIMITS), [])

    def test_just_past_each_limit_fails(self):
        for name, value in (("wrong_outputs", 1), ("cout_lowest_one_pct", 89.99), ("sum_lowest_one_pct", 89.99),
                            ("cout_highest_zero_pct", 10.01), ("sum_highest_zero_pct", 10.01)):
            with self.subTest(name=name):
                found = pass_study.failures(figures(**{name: value}), LIMITS)
                self.assertEqual(len(found), 1)
                self.assertTrue(found[0].startswith(name))


class NearMisses(unittest.TestCase):
    def test_the_shortfall_adds_how_far_each_level_lies_past_its_limit(self):
        self.assertEqual(pass_study.shortfall(figures(), LIMITS), 0.0)
        self.assertAlmostEqual(pass_study.shortfall(figures(cout_lowest_one_pct=70.5, sum_highest_zero_pct=12.0),
                                                    LIMITS), 21.5)

    def study(self, tried):
        options = pass_study.arguments(["nokit_fa_1", "--out", tempfile.mkdtemp(prefix="study_test_")])
        study = pass_study.Study(options, "nokit_fa_1", [], [], [], {}, [], LIMITS)
        study.tried = tried
        return study

    def test_the_nearer_miss_ranks_first_in_either_order(self):
        near, far = pass_study.variant(("XMP1",)), pass_study.variant(("XMN1",))
        for tried in ([near, far], [far, near]):
            study = self.study(tried)
            study.results = {(near.name, "extracted_ss"): figures(sum_highest_zero_pct=12.0),
                             (far.name, "extracted_ss"): figures(cout_lowest_one_pct=70.5)}
            self.assertEqual(study.closest(), [near, far])

    def test_a_variant_that_passes_more_cases_ranks_first(self):
        screened, failed = pass_study.variant(("XMP2",)), pass_study.variant(("XMN1",))
        study = self.study([failed, screened])
        study.results = {(screened.name, case.name): figures() for case in pass_study.CASES}
        study.results[screened.name, "chain_ss"] = figures(sum_highest_zero_pct=40.0)
        study.results[failed.name, "extracted_ss"] = figures(sum_highest_zero_pct=10.5)
        self.assertEqual(study.closest(), [screened, failed])


class EarlierRuns(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="study_test_"))
        self.netlist = self.folder / "extracted.spice"
        self.netlist.write_text(EXTRACTED)
        self.figures = self.folder / "figures.txt"
        self.figures.write_text("".join(f"{name} = 1.5\n" for name in pass_study.FIGURES))
        # the figures an hour newer than the bench and the netlist
        later = max(path.stat().st_mtime for path in pass_study.BENCH_FILES) + 3600
        os.utime(self.netlist, (later - 60, later - 60))
        os.utime(self.figures, (later, later))

    def study(self, *flags):
        options = pass_study.arguments(["nokit_fa_1", "--out", str(self.folder), *flags])
        return pass_study.Study(options, "nokit_fa_1", [], [], [], {}, [], LIMITS)

    def test_figures_newer_than_the_netlist_and_the_bench_are_taken(self):
        figures = self.study("--reuse").earlier(self.folder, self.netlist)
        self.assertEqual(figures["pdp_fj"], 1.5)

    def test_without_reuse_nothing_is_taken(self):
        self.assertIsNone(self.study().earlier(self.folder, self.netlist))

    def test_a_netlist_newer_than_the_figures_runs_again(self):
        made = self.figures.stat().st_mtime
        os.utime(self.netlist, (made + 1, made + 1))
        self.assertIsNone(self.study("--reuse").earlier(self.folder, self.netlist))

    def test_garbled_figures_run_again(self):
        made = self.figures.stat().st_mtime
        self.figures.write_text("pdp_fj = 3.1.2\n")
        os.utime(self.figures, (made, made))
        self.assertIsNone(self.study("--reuse").earlier(self.folder, self.netlist))


class Figures(unittest.TestCase):
    def output(self, skip=None, extra=""):
        lines = ["worst delay: sum rise in a25_b100_cin50, 2.284 ns after the event at 25.315 ns"]
        lines += [f"{name} = 1.5" for name in pass_study.FIGURES if name != skip]
        return "\n".join(lines) + "\n" + extra

    def test_every_figure_read(self):
        self.assertEqual(len(pass_study.read_figures(self.output(), "figures.txt")), len(pass_study.FIGURES))

    def test_a_missing_figure_fails(self):
        with self.assertRaisesRegex(pass_study.StudyError, "figures.txt: no pdp_fj"):
            pass_study.read_figures(self.output(skip="pdp_fj"), "figures.txt")

    def test_a_garbled_line_fails(self):
        with self.assertRaisesRegex(pass_study.StudyError, "cannot read 'pdp_fj: 3'"):
            pass_study.read_figures(self.output(extra="pdp_fj: 3\n"), "figures.txt")
        with self.assertRaisesRegex(pass_study.StudyError, "not a number"):
            pass_study.read_figures(self.output(extra="pdp_fj = 3.1.2\n"), "figures.txt")


class MissingInputs(unittest.TestCase):
    def run_main(self, argv):
        stdout, stderr = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            status = pass_study.main(argv)
        return status, stdout.getvalue(), stderr.getvalue()

    def test_a_missing_extracted_netlist_fails_by_name(self):
        folder = Path(tempfile.mkdtemp(prefix="study_test_"))
        status, stdout, stderr = self.run_main([SS16T, "--extracted", str(folder / "none.spice"),
                                                "--sizing", str(CASES / f"{SS16T}.txt"), "--out", str(folder)])
        self.assertEqual(status, 1)
        self.assertTrue(stdout.startswith("command: python3 benches/pass_study.py sumplace__fa_ss16t_1 --extracted"))
        self.assertIn(f"no netlist {folder / 'none.spice'}", stderr)

    def test_least_past_the_bound_is_refused(self):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            pass_study.arguments([SS16T, "--least", "4", "--bound", "3"])
        self.assertEqual(pass_study.arguments([SS16T, "--least", "3", "--bound", "3"]).least, 3)

    def test_a_missing_schematic_fails_by_name(self):
        folder = Path(tempfile.mkdtemp(prefix="study_test_"))
        status, _, stderr = self.run_main(["nokit_fa_1", "--extracted", str(CASES / f"{SS16T}.txt"),
                                           "--out", str(folder)])
        self.assertEqual(status, 1)
        self.assertIn("no netlist", stderr)
        self.assertIn("cells/nokit_fa_1/nokit_fa_1.spice", stderr)

    def test_a_missing_generator_fails_by_name(self):
        folder = Path(tempfile.mkdtemp(prefix="study_test_"))
        status, _, stderr = self.run_main([SS16T, "--extracted", str(CASES / f"{SS16T}.txt"),
                                           "--generator", str(folder / "sumplace"), "--out", str(folder)])
        self.assertEqual(status, 1)
        self.assertIn(f"no generator binary at {folder / 'sumplace'}", stderr)

    def test_a_generator_without_the_flavour_fields_fails(self):
        folder = Path(tempfile.mkdtemp(prefix="study_test_"))
        generator = folder / "sumplace"
        generator.write_text("#!/bin/sh\necho 'sumplace__fa_ss16t_1 XMN_CIN_INV n=1 w=0.420 rule=0.420 ok'\n")
        generator.chmod(0o755)
        status, _, stderr = self.run_main([SS16T, "--extracted", str(CASES / f"{SS16T}.txt"),
                                           "--generator", str(generator), "--out", str(folder)])
        self.assertEqual(status, 1)
        self.assertIn("check-sizing:1: 'sumplace__fa_ss16t_1 XMN_CIN_INV n=1 w=0.420 rule=0.420 ok' is not of the form",
                      stderr)


if __name__ == "__main__":
    unittest.main()
