import os
import re
import subprocess
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sumplace.limits.toml"
CONFIGURATION = ROOT / "signoff" / "sumplace.toml"
APT_LIST = ROOT / "apt-packages.txt"
CI = ROOT / ".ci" / "run"

NUMBER = re.compile(r"(?<![\w.])\d+(?:\.\d+)?(?![\w.])")


class FactError(Exception):
    pass


def corners(path=LIMITS):
    tables = tomllib.loads(path.read_text()).get("corner", [])
    if not tables:
        raise FactError(f"{path} names no corner")
    return tables


def apt_packages(path=APT_LIST):
    lines = path.read_text().splitlines()
    if not lines:
        raise FactError(f"{path} lists no package")
    for number, line in enumerate(lines, start=1):
        if not re.fullmatch(r"[a-z0-9][a-z0-9+.-]*", line):
            raise FactError(f"{path}:{number}: '{line}' is not one package name")
    return lines


def make_variables(folder=ROOT, makefile=ROOT / "Makefile"):
    """The simple variables that make prints for the clean goal, which needs no tool."""
    result = subprocess.run(["make", "-f", str(makefile), "-C", str(folder), "-pnq", "clean"],
                            capture_output=True, text=True)
    if "***" in result.stderr:
        raise FactError(result.stderr.strip())
    return dict(re.findall(r"^(\w+) := (.*)$", result.stdout, flags=re.MULTILINE))


def definition(text, name):
    found = re.findall(rf"^{name}\s*:?=(.*)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FactError(f"{name} is defined {len(found)} times, not once")
    return found[0]


def spec_limit(name, path=CONFIGURATION):
    rows = [row for row in tomllib.loads(path.read_text()).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise FactError(f"{path} has no single [[spec]] {name} with a max")
    return rows[0]["max"]


def numbers(text):
    return [float(token) for token in NUMBER.findall(text)]


def files_holding(value, paths):
    return [os.path.relpath(path, ROOT) for path in paths if value in numbers(path.read_text())]


def ci_install(folder, home):
    """Runs the install function of .ci/run in folder with apt-get, sudo, id and python3 replaced."""
    text = CI.read_text()
    start = text.find("install() {")
    end = text.find("\n}\n", start)
    if start < 0 or end < 0:
        raise FactError(f"{CI} has no install function")
    stubs = Path(folder) / "stubs"
    stubs.mkdir()
    record = Path(folder) / "apt-get.txt"
    for name, body in (("apt-get", f'echo "$*" >> {record}'), ("id", "echo 0"),
                       ("python3", f"echo {stubs / 'python'}"), ("python", "exit 0")):
        (stubs / name).write_text(f"#!/bin/sh\n{body}\n")
        (stubs / name).chmod(0o755)
    environment = dict(os.environ, PATH=f"{stubs}:{os.environ['PATH']}", HOME=str(home))
    result = subprocess.run(["bash", "-c", text[start:end + 3] + "install\n"], cwd=folder,
                            capture_output=True, text=True, env=environment)
    installed = [line.split()[3:] for line in record.read_text().splitlines()
                 if line.startswith("install")] if record.exists() else []
    return result.returncode, installed, result.stdout + result.stderr


class Corners(unittest.TestCase):
    def test_make_takes_the_corners_of_the_limits_file(self):
        self.assertEqual(make_variables()["CORNERS"].split(), [corner["name"] for corner in corners()])

    def test_the_makefile_types_no_corner(self):
        typed = definition((ROOT / "Makefile").read_text(), "CORNERS")
        self.assertIn("signoff/sumplace.limits.toml", typed)
        for corner in corners():
            self.assertNotIn(corner["name"], typed)

    def test_a_limits_file_without_corners_stops_make(self):
        with tempfile.TemporaryDirectory(prefix="one_home_") as folder:
            (Path(folder) / "signoff").mkdir()
            (Path(folder) / "signoff" / "sumplace.limits.toml").write_text('kind = "cells"\nkit = "nokit"\n')
            (Path(folder) / "apt-packages.txt").write_text(APT_LIST.read_text())
            with self.assertRaisesRegex(FactError, "names no corner"):
                make_variables(folder)


class Supply(unittest.TestCase):
    READERS = ("tests/cases/characterise/offgrid.sp", "tests/unit/built_library_test.cpp", "tests/paper_second_test.py")

    def test_no_reader_types_a_corners_supply(self):
        for corner in corners():
            with self.subTest(corner=corner["name"]):
                self.assertEqual(files_holding(corner["vdd"], [ROOT / path for path in self.READERS]), [])

    def test_a_typed_supply_is_found(self):
        with tempfile.NamedTemporaryFile("w", suffix=".sp") as deck:
            deck.write("vvpwr vpwr 0 1.8\nva a 0 pwl(0 0 1n 0 1.13333n {vdd})\n")
            deck.flush()
            self.assertEqual(len(files_holding(1.8, [Path(deck.name)])), 1)
            self.assertEqual(files_holding(1.6, [Path(deck.name)]), [])


class AptPackages(unittest.TestCase):
    def test_make_takes_the_list(self):
        self.assertEqual(make_variables()["APT_PACKAGES"].split(), apt_packages())

    def test_ci_installs_the_list_with_an_empty_home(self):
        with tempfile.TemporaryDirectory(prefix="one_home_") as folder, tempfile.TemporaryDirectory() as home:
            (Path(folder) / "apt-packages.txt").write_text(APT_LIST.read_text())
            status, installed, output = ci_install(folder, home)
            self.assertEqual(status, 0, output)
            self.assertEqual(installed, [apt_packages()])

    def test_ci_stops_on_an_empty_list(self):
        with tempfile.TemporaryDirectory(prefix="one_home_") as folder, tempfile.TemporaryDirectory() as home:
            (Path(folder) / "apt-packages.txt").write_text("")
            status, installed, output = ci_install(folder, home)
            self.assertNotEqual(status, 0)
            self.assertIn("lists no package", output)
            self.assertEqual(installed, [])

    def test_make_stops_without_the_list(self):
        with tempfile.TemporaryDirectory(prefix="one_home_") as folder:
            (Path(folder) / "signoff").mkdir()
            (Path(folder) / "signoff" / "sumplace.limits.toml").write_text(LIMITS.read_text())
            with self.assertRaisesRegex(FactError, "lists no package"):
                make_variables(folder)

    def test_no_second_list(self):
        packages = apt_packages()
        for path in (ROOT / "Makefile", CI, ROOT / "README.md"):
            for number, line in enumerate(path.read_text().splitlines(), start=1):
                named = {name for name in packages if re.search(rf"(?<![\w.+-]){re.escape(name)}(?![\w.+-])", line)}
                with self.subTest(where=f"{path.name}:{number}"):
                    self.assertLess(len(named), 3, f"{path.name}:{number} lists {sorted(named)}")

    def test_a_garbled_list_fails(self):
        with tempfile.TemporaryDirectory(prefix="one_home_") as folder:
            for text, message in (("", "lists no package"), ("cmake g++\n", "not one package name"),
                                  ("cmake\n\nccache\n", "not one package name")):
                with self.subTest(text=text):
                    path = Path(folder) / "apt-packages.txt"
                    path.write_text(text)
                    with self.assertRaisesRegex(FactError, message):
                        apt_packages(path)


class HeaderLeakage(unittest.TestCase):
    def test_only_the_signoff_configuration_holds_the_limit(self):
        limit = spec_limit("header_leakage")
        paths = [path for pattern in ("benches/*", "doc/*.rst", "README.md", "signoff/*.toml", "tests/*.py", "tests/unit/*")
                 for path in sorted(ROOT.glob(pattern)) if path != CONFIGURATION and path.is_file()]
        self.assertEqual(files_holding(limit, paths), [])

    def test_a_missing_row_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".toml") as configuration:
            configuration.write('[[spec]]\nname = "header_droop"\nfigure = "switch.droop_pct"\nmax = 5\n')
            configuration.flush()
            with self.assertRaisesRegex(FactError, "no single"):
                spec_limit("header_leakage", Path(configuration.name))


if __name__ == "__main__":
    unittest.main()
