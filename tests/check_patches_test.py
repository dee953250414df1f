import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "generator" / "check_patches.py"
CASES = ROOT / "tests" / "cases" / "patches"


def check(*arguments, root=CASES / "tree"):
    run = subprocess.run([sys.executable, str(CHECK), "--root", str(root), *map(str, arguments)], capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


class CheckPatches(unittest.TestCase):
    def test_an_exact_patch_passes(self):
        code, said = check(CASES / "exact.patch")
        self.assertEqual(code, 0, said)
        self.assertIn("1 patches apply exactly", said)

    def test_an_offset_fails(self):
        code, said = check(CASES / "offset.patch")
        self.assertEqual(code, 1, said)
        self.assertIn("offset.patch: Hunk #1 succeeded at 3 (offset -2 lines).", said)

    def test_fuzz_fails(self):
        code, said = check(CASES / "fuzz.patch")
        self.assertEqual(code, 1, said)
        self.assertIn("fuzz.patch: Hunk #1 succeeded at 3 with fuzz 1.", said)

    def test_one_bad_patch_fails_the_list_in_either_order(self):
        for order in ((CASES / "exact.patch", CASES / "offset.patch"), (CASES / "offset.patch", CASES / "exact.patch")):
            code, said = check(*order)
            self.assertEqual(code, 1, said)
            self.assertIn("offset -2 lines", said)
            self.assertNotIn("exact.patch:", said)

    def test_a_garbled_patch_fails(self):
        code, said = check(CASES / "garbled.patch")
        self.assertEqual(code, 1, said)
        self.assertIn("garbled.patch: patch found no file to change", said)

    def test_a_patch_for_a_missing_file_fails(self):
        code, said = check(CASES / "unknown_file.patch")
        self.assertEqual(code, 1, said)
        self.assertIn("unknown_file.patch: 1 out of 1 hunk ignored", said)

    def test_a_missing_patch_fails(self):
        code, said = check(CASES / "no_such.patch")
        self.assertEqual(code, 1, said)
        self.assertIn("no_such.patch: no such patch", said)

    def test_a_folder_without_patches_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, said = check(folder)
        self.assertEqual(code, 1, said)
        self.assertIn("holds no .patch file", said)

    def test_the_tree_is_left_as_it_was(self):
        before = (CASES / "tree" / "stages.txt").read_text()
        check(CASES / "exact.patch")
        self.assertEqual((CASES / "tree" / "stages.txt").read_text(), before)


if __name__ == "__main__":
    unittest.main()
