import argparse
import csv
import itertools
import math
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
PAPER = ROOT / "benches" / "paper.py"
BENCH_FILES = (PAPER, ROOT / "benches" / "paper.sp", ROOT / "benches" / "paper_drivers.sp",
               ROOT / "benches" / "paper_chain.sp")
SIGNOFF_CONFIG = ROOT / "signoff" / "sumplace.toml"

KIT_PREFIX = "sky130_fd_pr__"
POLARITY = {"nfet_01v8": "n", "nfet_01v8_lvt": "n", "pfet_01v8_hvt": "p", "pfet_01v8": "p"}
SECOND_FLAVOUR = {"nfet_01v8": "nfet_01v8_lvt", "pfet_01v8_hvt": "pfet_01v8"}
ROLES = ("pass", "keeper", "inverter", "static")
SIZING_FORM = "CELL DEVICE n=N w=W rule=W role=ROLE flavour=FLAVOUR allowed=FLAVOUR[,FLAVOUR] ok"
SIZING_LINE = re.compile(
    r"(?P<cell>\S+) (?P<device>\S+) n=[1-9]\d* w=(?P<width>\d+\.\d{3}) rule=\d+\.\d{3} "
    r"role=(?P<role>\S+) flavour=(?P<flavour>\S+) allowed=(?P<allowed>\S+) ok")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
REMARK_LINE = re.compile(r"^(worst delay|wrong output): ")
WIDTH_TOLERANCE_UM = 0.0005

FIGURES = ("wrong_outputs", "worst_delay_ns", "average_power_uw", "pdp_fj",
           "cout_lowest_one_v", "cout_highest_zero_v", "sum_lowest_one_v", "sum_highest_zero_v",
           "cout_lowest_one_pct", "cout_highest_zero_pct", "sum_lowest_one_pct", "sum_highest_zero_pct")
LIMITED = ("wrong_outputs", "cout_lowest_one_pct", "cout_highest_zero_pct",
           "sum_lowest_one_pct", "sum_highest_zero_pct")
TT = "tt_025C_1v80"
SS = "ss_100C_1v60"
RUN_TIMEOUT_S = 3600
CLOSEST_SHOWN = 5


class StudyError(Exception):
    pass


class Case(NamedTuple):
    name: str
    netlist: str
    chain: bool
    corner: str


# The extracted cell at ss screens every variant; the rest run only on those that pass it.
SCREEN = Case("extracted_ss", "extracted", False, SS)
CASES = (SCREEN,
         Case("extracted_tt", "extracted", False, TT),
         Case("schematic_tt", "schematic", False, TT),
         Case("schematic_ss", "schematic", False, SS),
         Case("chain_tt", "schematic", True, TT),
         Case("chain_ss", "schematic", True, SS))


class Device(NamedTuple):
    line: int
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    flavour: str
    width: float

    @property
    def key(self):
        return self.polarity, self.gate, frozenset((self.drain, self.source))


class Candidate(NamedTuple):
    device: str
    role: str
    default: str
    second: str


class Variant(NamedTuple):
    name: str
    changes: tuple


HVT = Variant("hvt", ())


def variant(changes):
    return Variant("+".join(sorted(changes)), tuple(sorted(changes))) if changes else HVT


# Netlists

def read_device(text, number, where):
    """A transistor line 'X... drain gate source body model w=.. l=..' as a Device."""
    fields = text.split()
    parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
    model = fields[5] if len(fields) > 5 else ""
    flavour = model[len(KIT_PREFIX):] if model.startswith(KIT_PREFIX) else ""
    try:
        width = float(parameters["w"])
        float(parameters["l"])
    except (KeyError, ValueError):
        width = None
    if (len(fields) < 8 or flavour not in POLARITY or width is None
            or len(parameters) != len(fields) - 6):
        raise StudyError(f"{where}:{number + 1}: cannot read '{text.strip()}' as a transistor of the kit's 1.8 V flavours")
    return Device(number, fields[0], POLARITY[flavour], fields[1], fields[2], fields[3], flavour, width)


def subcircuit_lines(lines, cell, where):
    """Line numbers of the body of .subckt cell."""
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise StudyError(f"{where} defines .subckt {cell} {len(starts)} times, not once")
    for k in range(starts[0] + 1, len(lines)):
        if lines[k].split()[:1] == [".ends"]:
            return range(starts[0] + 1, k)
    raise StudyError(f"{where}: .subckt {cell} has no .ends")


def read_schematic(lines, cell, where):
    devices = []
    for k in subcircuit_lines(lines, cell, where):
        text = lines[k].strip()
        if not text or text.startswith("*"):
            continue
        if text[0] not in "Xx":
            raise StudyError(f"{where}:{k + 1}: cannot read '{text}' as a transistor of the kit's 1.8 V flavours")
        devices.append(read_device(text, k, where))
    if not devices:
        raise StudyError(f"{where}: .subckt {cell} holds no transistor")
    return devices


def extracted_net(name):
    """Magic names a net's pieces NET__SUFFIX, as in h__a_496_195t4 and VPWR__label6xt0."""
    return name.split("__", 1)[0]


def read_extracted(lines, cell, where):
    devices = []
    for k in subcircuit_lines(lines, cell, where):
        if lines[k][:1] in ("X", "x"):
            device = read_device(lines[k], k, where)
            devices.append(device._replace(drain=extracted_net(device.drain), gate=extracted_net(device.gate),
                                           source=extracted_net(device.source)))
    if not devices:
        raise StudyError(f"{where}: .subckt {cell} holds no transistor")
    return devices


def map_devices(schematic, extracted, where):
    """The extracted devices of each schematic device, by polarity, gate and the pair of source and drain."""
    by_key = {}
    for device in schematic:
        if device.key in by_key:
            raise StudyError(f"{by_key[device.key].name} and {device.name} share polarity, gate, source and drain, "
                             f"so their extracted devices cannot be told apart")
        by_key[device.key] = device

    mapping = {device.name: [] for device in schematic}
    for found in extracted:
        owner = by_key.get(found.key)
        if owner is None:
            raise StudyError(f"{where}:{found.line + 1}: {found.name}, {found.polarity}fet with gate {found.gate} "
                             f"between {found.drain} and {found.source}, matches no schematic device")
        if found.flavour != owner.flavour:
            raise StudyError(f"{where}:{found.line + 1}: {found.name} is {found.flavour} and {owner.name} is "
                             f"{owner.flavour} in the schematic; extract the cell again")
        mapping[owner.name].append(found)

    for device in schematic:
        fingers = mapping[device.name]
        if not fingers:
            raise StudyError(f"{device.name} of the schematic has no extracted device in {where}")
        width = sum(finger.width for finger in fingers)
        if abs(width - device.width) > WIDTH_TOLERANCE_UM:
            raise StudyError(f"{device.name}: its {len(fingers)} extracted devices add up to {width:.3f} um, "
                             f"not the schematic's {device.width:.3f} um")
    return mapping


def exchange(lines, devices, flavours):
    """The netlist with each device's model set to its flavour; devices maps a name to its lines' devices."""
    result = list(lines)
    for name, flavour in flavours.items():
        for device in devices[name]:
            fields = result[device.line].split()
            if POLARITY[flavour] != device.polarity:
                raise StudyError(f"{name} is a {device.polarity}fet and cannot take {flavour}")
            fields[5] = KIT_PREFIX + flavour
            result[device.line] = " ".join(fields)
    return result


# Candidates from the generator

def read_sizing(text, cell, schematic, where):
    """Each device's flavours from check-sizing, as candidates for those that may take a second one."""
    by_name = {device.name: device for device in schematic}
    seen = {}
    candidates = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        verdict = line.split()[-1]
        if verdict != "ok":
            raise StudyError(f"{where}:{number}: ends in '{verdict}', not ok: '{line.strip()}'")
        match = SIZING_LINE.fullmatch(line.strip())
        if not match:
            raise StudyError(f"{where}:{number}: '{line.strip()}' is not of the form '{SIZING_FORM}'")
        name = match["device"]
        if match["cell"] != cell:
            raise StudyError(f"{where}:{number}: names cell {match['cell']}, not {cell}")
        if name not in by_name:
            raise StudyError(f"{where}:{number}: {name} is no device of {cell}")
        if name in seen:
            raise StudyError(f"{where}:{number}: {name} again, after line {seen[name]}")
        seen[name] = number

        device = by_name[name]
        allowed = match["allowed"].split(",")
        role, flavour = match["role"], match["flavour"]
        if role not in ROLES:
            raise StudyError(f"{where}:{number}: {name} has role '{role}', not one of {', '.join(ROLES)}")
        if flavour != device.flavour:
            raise StudyError(f"{where}:{number}: {name} is {flavour} here and {device.flavour} in the schematic")
        if abs(float(match["width"]) - device.width) > WIDTH_TOLERANCE_UM:
            raise StudyError(f"{where}:{number}: {name} is {match['width']} um wide here "
                             f"and {device.width:.3f} um in the schematic")
        if flavour not in allowed or len(allowed) > 2 or any(each not in POLARITY for each in allowed):
            raise StudyError(f"{where}:{number}: {name} allows '{match['allowed']}', "
                             f"which is not its own flavour {flavour} and at most one other")
        if len(allowed) == 2:
            if SECOND_FLAVOUR.get(allowed[0]) != allowed[1]:
                raise StudyError(f"{where}:{number}: {name} allows {allowed[0]} and {allowed[1]}, "
                                 f"which is not one of the exchanges "
                                 + ", ".join(f"{a} to {b}" for a, b in SECOND_FLAVOUR.items()))
            if role == "static":
                raise StudyError(f"{where}:{number}: {name} is static and yet allows a second flavour")
            candidates.append(Candidate(name, role, allowed[0], allowed[1]))

    missing = [device.name for device in schematic if device.name not in seen]
    if missing:
        raise StudyError(f"{where}: no line for {', '.join(missing)}")
    return candidates


def run_check_sizing(generator, cell):
    if not Path(generator).is_file():
        raise StudyError(f"no generator binary at {generator}")
    result = subprocess.run([str(generator), "check-sizing", f"cells/{cell}"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"{generator} check-sizing cells/{cell} exited with {result.returncode}: "
                         f"{(result.stdout + result.stderr).strip()}")
    return result.stdout


# Limits and the choice

def read_limits(config, cell):
    """The rows that sign-off holds the cell's paper bench to, as figure: (min, max)."""
    settings = tomllib.loads(Path(config).read_text())
    benches = [bench["name"] for bench in settings.get("bench", [])
               if bench.get("cell") == cell and "benches/paper.py" in bench.get("command", "")]
    if len(benches) != 1:
        raise StudyError(f"{config} has {len(benches)} paper benches for {cell}, not one")
    limits = {}
    for row in settings.get("spec", []):
        bench, _, figure = row.get("figure", "").partition(".")
        if bench == benches[0] and not row.get("stretch", False):
            limits[figure] = (row.get("min"), row.get("max"))
    missing = [figure for figure in LIMITED if figure not in limits]
    if missing:
        raise StudyError(f"{config} holds {benches[0]} to no row on {', '.join(missing)}")
    return limits


def failures(figures, limits):
    found = []
    for figure, (low, high) in limits.items():
        value = figures[figure]
        if low is not None and value < low:
            found.append(f"{figure} {value:.4g} < {low}")
        if high is not None and value > high:
            found.append(f"{figure} {value:.4g} > {high}")
    return found


def choose(winners, delays):
    """Fewest changes, then the least worst delay on the screen, then the name."""
    return min(winners, key=lambda each: (len(each.changes), delays[each.name], each.name))


def shortfall(figures, limits):
    """How far the levels lie outside their limits, in % of VDD, for ranking near misses."""
    total = 0.0
    for figure, (low, high) in limits.items():
        if figure.endswith("_pct"):
            value = figures[figure]
            total += max(0.0, (low if low is not None else value) - value)
            total += max(0.0, value - (high if high is not None else value))
    return total


# Runs

def read_figures(text, where):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                raise StudyError(f"{where}: {match[1]} is '{match[2]}', not a number") from None
            if not math.isfinite(value):
                raise StudyError(f"{where}: {match[1]} is {match[2]}")
            figures[match[1]] = value
        elif not REMARK_LINE.match(line):
            raise StudyError(f"{where}: cannot read '{line}'")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise StudyError(f"{where}: no {', '.join(missing)}")
    return figures


class Study:
    def __init__(self, options, cell, schematic_lines, schematic, extracted_lines, mapping, candidates, limits):
        self.options = options
        self.cell = cell
        self.folder = Path(options.out) / cell
        self.schematic_lines = schematic_lines
        self.schematic = {device.name: [device] for device in schematic}
        self.extracted_lines = extracted_lines
        self.mapping = mapping
        self.candidates = candidates
        self.limits = limits
        self.results = {}
        self.seconds = {}

    def flavours(self, each):
        return {candidate.device: candidate.second if candidate.device in each.changes else candidate.default
                for candidate in self.candidates}

    def netlists(self, each):
        folder = self.folder / each.name
        folder.mkdir(parents=True, exist_ok=True)
        flavours = self.flavours(each)
        paths = {"schematic": folder / "schematic.spice", "extracted": folder / "extracted.spice"}
        texts = {"schematic": "\n".join(exchange(self.schematic_lines, self.schematic, flavours)) + "\n",
                 "extracted": "\n".join(exchange(self.extracted_lines, self.mapping, flavours)) + "\n"}
        # A netlist is written only where its text changed, so that its time tells --reuse whether a run is stale.
        for kind, path in paths.items():
            if not path.exists() or path.read_text() != texts[kind]:
                path.write_text(texts[kind])
        return paths

    def earlier(self, folder, netlist):
        """The figures of an earlier run in `folder`, where they are newer than its netlist and the bench."""
        figures = folder / "figures.txt"
        if not self.options.reuse or not figures.exists():
            return None
        made = figures.stat().st_mtime
        if any(path.stat().st_mtime > made for path in (Path(netlist), *BENCH_FILES)):
            return None
        try:
            return read_figures(figures.read_text(), figures)
        except StudyError:
            return None

    def run_one(self, each, case, netlist):
        folder = self.folder / each.name / case.name
        folder.mkdir(parents=True, exist_ok=True)
        figures = self.earlier(folder, netlist)
        if figures is not None:
            self.results[each.name, case.name] = figures
            self.seconds[each.name, case.name] = 0.0
            missed = failures(figures, self.limits)
            print(f"  {each.name} {case.name}: {figures['worst_delay_ns']:.3f} ns, "
                  f"{'passes' if not missed else 'fails ' + ', '.join(missed)} (earlier run)", flush=True)
            return None
        command = [sys.executable, str(PAPER), self.cell, "--netlist", str(netlist),
                   "--corner", case.corner, "--out", str(folder)]
        if case.chain:
            command.append("--chain")
        if self.options.models:
            command += ["--models", self.options.models]
        start = time.monotonic()
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            return f"{each.name} {case.name}: no result after {RUN_TIMEOUT_S} s"
        seconds = time.monotonic() - start
        (folder / "figures.txt").write_text(result.stdout)
        if result.returncode != 0:
            return f"{each.name} {case.name}: {result.stderr.strip() or f'paper.py exited with {result.returncode}'}"
        try:
            figures = read_figures(result.stdout, folder / "figures.txt")
        except StudyError as error:
            return str(error)
        self.results[each.name, case.name] = figures
        self.seconds[each.name, case.name] = seconds
        missed = failures(figures, self.limits)
        print(f"  {each.name} {case.name}: {figures['worst_delay_ns']:.3f} ns, "
              f"{'passes' if not missed else 'fails ' + ', '.join(missed)} ({seconds:.0f} s)", flush=True)
        return None

    def run(self, jobs):
        """Runs (variant, case) pairs, jobs at a time, and fails after all have run if any failed."""
        netlists = {}
        for each, _ in jobs:
            if each.name not in netlists:
                netlists[each.name] = self.netlists(each)
        with ThreadPoolExecutor(max_workers=self.options.jobs) as pool:
            errors = list(pool.map(lambda job: self.run_one(job[0], job[1], netlists[job[0].name][job[1].netlist]),
                                   jobs))
        errors = [error for error in errors if error]
        if errors:
            raise StudyError("runs failed:\n  " + "\n  ".join(errors))

    def passes(self, each, case):
        return not failures(self.results[each.name, case.name], self.limits)

    def search(self):
        """The chosen variant, or None when nothing up to the bound passes every case."""
        print(f"{self.cell}: hvt version, every case", flush=True)
        self.run([(HVT, case) for case in CASES])
        self.tried = [HVT]
        names = [candidate.device for candidate in self.candidates]
        for changes in range(self.options.least, self.options.bound + 1):
            variants = [HVT] if changes == 0 else [variant(each) for each in itertools.combinations(names, changes)]
            if changes:
                print(f"{self.cell}: {len(variants)} variants of {changes} changes, {SCREEN.name}", flush=True)
                self.run([(each, SCREEN) for each in variants])
                self.tried += variants
            screened = [each for each in variants if self.passes(each, SCREEN)]
            if changes and screened:
                print(f"{self.cell}: {len(screened)} of {changes} changes pass {SCREEN.name}, every other case",
                      flush=True)
                self.run([(each, case) for each in screened for case in CASES if case != SCREEN])
            winners = [each for each in screened if all(self.passes(each, case) for case in CASES)]
            print(f"{self.cell}: {changes} changes: {len(variants)} variants, {len(screened)} pass "
                  f"{SCREEN.name}, {len(winners)} pass every case", flush=True)
            if winners:
                delays = {each.name: self.results[each.name, SCREEN.name]["worst_delay_ns"] for each in winners}
                return choose(winners, delays), winners
        return None, []

    def closest(self):
        def distance(each):
            ran = [case for case in CASES if (each.name, case.name) in self.results]
            failing = sum(1 for case in ran if not self.passes(each, case)) + len(CASES) - len(ran)
            return failing, shortfall(self.results[each.name, SCREEN.name], self.limits), each.name
        return sorted(self.tried, key=distance)[:CLOSEST_SHOWN]

    def write_csv(self, path):
        with open(path, "w", newline="") as output:
            writer = csv.writer(output)
            writer.writerow(("cell", "variant", "changes", "case", "netlist", "chain", "corner", "passes",
                             "failures", "seconds") + FIGURES)
            for each in self.tried:
                for case in CASES:
                    figures = self.results.get((each.name, case.name))
                    if figures is None:
                        continue
                    missed = failures(figures, self.limits)
                    writer.writerow((self.cell, each.name, len(each.changes), case.name, case.netlist,
                                     int(case.chain), case.corner, int(not missed), "; ".join(missed),
                                     f"{self.seconds[each.name, case.name]:.1f}")
                                    + tuple(f"{figures[name]:.6g}" for name in FIGURES))


TABLE_COLUMNS = (("delay ns", "worst_delay_ns", "{:.3f}"), ("power uW", "average_power_uw", "{:.2f}"),
                 ("PDP fJ", "pdp_fj", "{:.2f}"), ("COUT 1 %", "cout_lowest_one_pct", "{:.1f}"),
                 ("COUT 0 %", "cout_highest_zero_pct", "{:.1f}"), ("SUM 1 %", "sum_lowest_one_pct", "{:.1f}"),
                 ("SUM 0 %", "sum_highest_zero_pct", "{:.1f}"), ("wrong", "wrong_outputs", "{:.0f}"))


def table(study, shown):
    width = max(len("variant"), *(len(each.name) for each in shown))
    lines = [f"{'case':<13} {'variant':<{width}} " + " ".join(f"{title:>9}" for title, _, _ in TABLE_COLUMNS)]
    for case in CASES:
        for each in shown:
            figures = study.results[each.name, case.name]
            lines.append(f"{case.name:<13} {each.name:<{width}} "
                         + " ".join(f"{form.format(figures[name]):>9}" for _, name, form in TABLE_COLUMNS))
    return "\n".join(lines)


# Command line

def arguments(argv):
    parser = argparse.ArgumentParser(
        description="The fewest exchanges of pass devices, keepers and the inverters behind them to a second "
                    "1.8 V flavour that make the paper bench pass on the extracted cell, its schematic and "
                    "a chain of four schematics, at tt and ss.")
    parser.add_argument("cell", help="cell name, with its schematic in cells/CELL/CELL.spice")
    parser.add_argument("--generator", default=str(ROOT / "build" / "cmake" / "sumplace"),
                        help="sumplace binary whose check-sizing names the candidates (default: build/cmake/sumplace)")
    parser.add_argument("--sizing", help="check-sizing's output read from this file instead of the generator")
    parser.add_argument("--extracted", help="extracted netlist (default: build/extracted/CELL.spice)")
    parser.add_argument("--models", help="the kit's sky130.lib.spice (default: under $PDK_ROOT)")
    parser.add_argument("--bound", type=int, default=3, help="most changes tried (default: 3)")
    parser.add_argument("--least", type=int, default=0,
                        help="fewest changes tried, where an earlier run found none with fewer (default: 0)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each (default: 1)")
    parser.add_argument("--out", default=str(ROOT / "build" / "study"), help="run folder (default: build/study)")
    parser.add_argument("--reuse", action="store_true",
                        help="take the figures of an earlier run whose folder holds them, newer than its netlist and the bench")
    options = parser.parse_args(argv)
    if options.bound < 0 or options.jobs < 1:
        parser.error("--bound must be 0 or more and --jobs 1 or more")
    if not 0 <= options.least <= options.bound:
        parser.error("--least must lie between 0 and --bound")
    return options


def prepare(options):
    cell = options.cell
    schematic_path = ROOT / "cells" / cell / f"{cell}.spice"
    extracted_path = Path(options.extracted) if options.extracted else ROOT / "build" / "extracted" / f"{cell}.spice"
    for path in (schematic_path, extracted_path):
        if not path.is_file():
            raise StudyError(f"no netlist {path}")
    if options.sizing:
        if not Path(options.sizing).is_file():
            raise StudyError(f"no check-sizing output {options.sizing}")
        sizing, sizing_where = Path(options.sizing).read_text(), options.sizing
    else:
        sizing, sizing_where = run_check_sizing(options.generator, cell), f"{options.generator} check-sizing"

    schematic_lines = schematic_path.read_text().splitlines()
    schematic = read_schematic(schematic_lines, cell, schematic_path)
    candidates = read_sizing(sizing, cell, schematic, sizing_where)
    extracted_lines = extracted_path.read_text().splitlines()
    extracted = read_extracted(extracted_lines, cell, extracted_path)
    mapping = map_devices(schematic, extracted, extracted_path)
    limits = read_limits(SIGNOFF_CONFIG, cell)
    return Study(options, cell, schematic_lines, schematic, extracted_lines, mapping, candidates, limits)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    print("command: " + shlex.join(["python3", "benches/pass_study.py", *argv]), flush=True)
    options = arguments(argv)
    start = time.monotonic()
    try:
        study = prepare(options)
        print(f"{study.cell}: {len(study.candidates)} candidates: "
              + ", ".join(f"{each.device} ({each.role}, {each.default} to {each.second})"
                          for each in study.candidates), flush=True)
        shutil.rmtree(study.folder, ignore_errors=True)
        study.folder.mkdir(parents=True)
        chosen, winners = study.search()
        study.write_csv(study.folder / "study.csv")
    except (StudyError, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"pass_study.py: {options.cell}: {error}", file=sys.stderr)
        return 1

    runs = len(study.results)
    print(f"{study.cell}: {runs} runs in {time.monotonic() - start:.0f} s, "
          f"{sum(study.seconds.values()):.0f} s of ngspice runs; {study.folder / 'study.csv'}")
    if chosen is None:
        print(f"{study.cell}: no variant of {options.least} to {options.bound} changes passes every case; the closest:")
        for each in study.closest():
            for case in CASES:
                figures = study.results.get((each.name, case.name))
                if figures is not None:
                    missed = failures(figures, study.limits)
                    print(f"  {each.name} {case.name}: {'; '.join(missed) if missed else 'passes'}")
        return 1

    print(f"{study.cell}: chosen {chosen.name}, {len(chosen.changes)} changes, the least worst delay "
          f"on {SCREEN.name} of the {len(winners)} that pass every case")
    print(table(study, [HVT] if chosen == HVT else [HVT, chosen]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
