import argparse
import bisect
import itertools
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path
from typing import Callable, NamedTuple, Optional

import ngspice_log

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "paper.sp"
DRIVERS = ROOT / "benches" / "paper_drivers.sp"
CHAIN_BLOCK = ROOT / "benches" / "paper_chain.sp"
BLOCK_START = "* Adder under test"
BLOCK_END = "* End of the adder under test"

INPUTS = ("a", "b", "cin")
OUTPUTS = ("cout", "sum")
SOURCES = tuple(name + "_source" for name in INPUTS)
COLUMNS = ("time",) + SOURCES + INPUTS + OUTPUTS
FREQUENCIES_MHZ = (100, 50, 25)
PATTERNS = tuple(f"a{a}_b{b}_cin{cin}" for a, b, cin in itertools.product(FREQUENCIES_MHZ, repeat=3))
PATTERN_S = 40e-9

# The sources of one event cross 50% at the same instant, up to rounding.
SAME_EVENT_S = 1e-12

SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
LIMITS = ROOT / "signoff" / "sumplace.limits.toml"
POWER_LINE = re.compile(r"^power (\S+) = (\S+)$")

USAGE = """\
Under signoff, as a command bench (corner, models, netlist and folder come from SIGNOFF_*):
  python3 benches/paper.py sumplace__fa_ss16t_1

On any netlist that defines the cell, extracted or not, with the kit's models from $PDK_ROOT:
  python3 benches/paper.py sky130_fd_sc_hd__fa_1 --netlist build/extracted/sky130_fd_sc_hd__fa_1.spice \\
      --corner tt_025C_1v80 --out build/paper/sky130_fd_sc_hd__fa_1/tt_025C_1v80
  python3 benches/paper.py sky130_fd_sc_hd__fa_1 \\
      --netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \\
      --corner ss_100C_1v60 --out build/paper-schematic/sky130_fd_sc_hd__fa_1/ss_100C_1v60

Four adders in a ripple chain (benches/paper_chain.sp):
  python3 benches/paper.py sumplace__fa_ss16t_1 --chain \\
      --netlist cells/sumplace__fa_ss16t_1/sumplace__fa_ss16t_1.spice \\
      --corner tt_025C_1v80 --out build/paper-chain/sumplace__fa_ss16t_1/tt_025C_1v80

Figures go to stdout as 'name = number', and delays.csv in the run folder lists every delay.
"""


class BenchError(Exception):
    pass


# Single adder and chain

def expected_outputs(a, b, cin):
    return {"cout": a + b + cin >= 2, "sum": (a + b + cin) % 2 == 1}


def chain_outputs(a, b, cin):
    """A and B drive every bit of the chain, so it adds 15 a + 15 b + cin."""
    total = 15 * a + 15 * b + cin
    outputs = {f"sum{bit}": (total >> bit) & 1 == 1 for bit in range(4)}
    outputs["cout"] = total >= 16
    return outputs


class Arrangement(NamedTuple):
    block: Optional[Path]
    instances: int
    outputs: tuple
    levels: tuple
    expected: Callable

    @property
    def columns(self):
        return ("time",) + SOURCES + INPUTS + self.outputs


# levels pairs each figure's prefix with the output it is measured on.
ADDER = Arrangement(None, 1, OUTPUTS, (("cout", "cout"), ("sum", "sum")), expected_outputs)
CHAIN = Arrangement(CHAIN_BLOCK, 4, ("sum0", "sum1", "sum2", "sum3", "cout"),
                    (("cout", "cout"), ("sum", "sum3")), chain_outputs)


# Reading the run

def read_waveform(path, arrangement=ADDER):
    columns = arrangement.columns
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise BenchError(f"{path}: empty waveform file")
    header = lines[0].split()
    expected = ["time"] + [f"v({name})" for name in columns[1:]]
    if header != expected:
        raise BenchError(f"{path}:1: columns are '{' '.join(header)}', not '{' '.join(expected)}'")

    record = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'")
        for name, value in zip(columns, values):
            record[name].append(value)
    if len(record["time"]) < 2:
        raise BenchError(f"{path}: no waveform rows")
    return record


def check_log(log, name="paper.log"):
    try:
        ngspice_log.check(log, name)
    except ngspice_log.LogError as error:
        raise BenchError(str(error)) from None


def read_powers(log):
    check_log(log)

    powers = {}
    for line in log.splitlines():
        match = POWER_LINE.match(line.strip())
        if not match:
            continue
        pattern, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"power of {pattern} is '{text}', not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"power of {pattern} is {text}")
        powers[pattern] = value
    missing = [pattern for pattern in PATTERNS if pattern not in powers]
    if missing:
        raise BenchError(f"no power measure for {', '.join(missing)}")
    return powers


def read_run(path, end_s, arrangement=ADDER):
    """The waveform that a run wrote, which must reach end_s."""
    if not path.exists():
        raise BenchError(f"ngspice wrote no {path.name}")
    record = read_waveform(path, arrangement)
    if abs(record["time"][-1] - end_s) > 1e-12:
        raise BenchError(f"{path.name} ends at {record['time'][-1] * 1e9:.3f} ns, not {end_s * 1e9:.0f} ns")
    return record


# Crossings, events and delays

def crossings(times, values, level):
    # A sample that lands exactly on the level belongs to neither side.
    found = []
    side = None
    last = None
    for k, value in enumerate(values):
        if value == level:
            continue
        above = value > level
        if side is not None and above != side:
            t0, v0 = times[last], values[last]
            t1, v1 = times[k], value
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), above))
        side = above
        last = k
    return found


def value_at(times, values, when):
    k = bisect.bisect_right(times, when)
    if k == 0:
        return values[0]
    if k == len(times):
        return values[-1]
    t0, t1 = times[k - 1], times[k]
    return values[k - 1] + (values[k] - values[k - 1]) * (when - t0) / (t1 - t0)


def events(record, half):
    """Each switching event as (time its sources cross, time of its first crossing at the cell)."""
    times = record["time"]
    at_sources = sorted(t for name in INPUTS for t, _ in crossings(times, record[name + "_source"], half))
    starts = []
    for t in at_sources:
        if not starts or t - starts[-1] > SAME_EVENT_S:
            starts.append(t)

    first = [None] * len(starts)
    for name in INPUTS:
        for t, _ in crossings(times, record[name], half):
            k = bisect.bisect_right(starts, t) - 1
            if k < 0:
                raise BenchError(f"{name} crosses at {t * 1e9:.3f} ns, before any source edge")
            if first[k] is None or t < first[k]:
                first[k] = t
    for start, at_cell in zip(starts, first):
        if at_cell is None:
            raise BenchError(f"the edge at {start * 1e9:.3f} ns never reaches the cell's inputs")
    return list(zip(starts, first))


def delays(record, half, switching, outputs=OUTPUTS):
    """Each output crossing as (output, rising, event time at the cell, delay)."""
    at_cell = [t for _, t in switching]
    found = []
    for name in outputs:
        for t, rising in crossings(record["time"], record[name], half):
            k = bisect.bisect_right(at_cell, t) - 1
            if k < 0:
                raise BenchError(f"{name} crosses at {t * 1e9:.3f} ns, before any input event")
            found.append((name, rising, at_cell[k], t - at_cell[k]))
    return found


# Output levels

def check_outputs(record, half, switching, arrangement=ADDER):
    # Each event after the first is sampled as its sources cross, two inverter
    # delays before it reaches the cell, and the pattern's last event at its end.
    times = record["time"]
    samples = [start for start, _ in switching[1:]] + [times[-1]]
    levels = [[value_at(times, record[name], when) > half for name in INPUTS] for when in samples]
    return sample_outputs(record, half, zip(samples, levels), arrangement)


def sample_outputs(record, half, samples, arrangement=ADDER):
    """Wrong outputs as (output, time, value), and each output's lowest 1 and highest 0, at each (time, input levels)."""
    times = record["time"]
    wrong = []
    lowest_one = {name: math.inf for name in arrangement.outputs}
    highest_zero = {name: -math.inf for name in arrangement.outputs}
    for when, levels in samples:
        for name, one in arrangement.expected(*levels).items():
            value = value_at(times, record[name], when)
            if one:
                lowest_one[name] = min(lowest_one[name], value)
            else:
                highest_zero[name] = max(highest_zero[name], value)
            if (value > half) != one:
                wrong.append((name, when, value))
    return wrong, lowest_one, highest_zero


# Figures

def summarise(records, powers, vdd, arrangement=ADDER):
    """Figures over all patterns, the worst delay as (delay, pattern, output, rising, event), wrong outputs and delay rows."""
    half = vdd / 2
    worst = None
    wrong = []
    lowest_one = {name: math.inf for name in arrangement.outputs}
    highest_zero = {name: -math.inf for name in arrangement.outputs}
    rows = []
    for pattern, record in records.items():
        switching = events(record, half)
        for name, rising, event, delay in delays(record, half, switching, arrangement.outputs):
            rows.append((pattern, name, rising, event, delay))
            if worst is None or delay > worst[0]:
                worst = (delay, pattern, name, rising, event)

        misses, lows, highs = check_outputs(record, half, switching, arrangement)
        wrong += [(pattern,) + miss for miss in misses]
        for name in arrangement.outputs:
            lowest_one[name] = min(lowest_one[name], lows[name])
            highest_zero[name] = max(highest_zero[name], highs[name])
    if worst is None:
        raise BenchError("no output crosses 50% in any pattern")
    for _, name in arrangement.levels:
        if math.isinf(lowest_one[name]) or math.isinf(highest_zero[name]):
            raise BenchError(f"{name} is never sampled at both levels")

    power = sum(powers[pattern] for pattern in records) / len(records)
    figures = {
        "wrong_outputs": len(wrong),
        "worst_delay_ns": worst[0] * 1e9,
        "average_power_uw": power * 1e6,
        "pdp_fj": power * worst[0] * 1e15,
    }
    for figure, name in arrangement.levels:
        figures[f"{figure}_lowest_one_v"] = lowest_one[name]
        figures[f"{figure}_highest_zero_v"] = highest_zero[name]
    for figure, name in arrangement.levels:
        figures[f"{figure}_lowest_one_pct"] = 100 * lowest_one[name] / vdd
        figures[f"{figure}_highest_zero_pct"] = 100 * highest_zero[name] / vdd
    return figures, worst, wrong, rows


def measure(folder, powers, vdd, arrangement=ADDER):
    records = {pattern: read_run(Path(folder) / f"{pattern}.txt", PATTERN_S, arrangement) for pattern in PATTERNS}
    figures, worst, wrong, rows = summarise(records, powers, vdd, arrangement)

    lines = ["pattern,output,edge,event_ns,delay_ns\n"]
    for pattern, name, rising, event, delay in rows:
        lines.append(f"{pattern},{name},{'rise' if rising else 'fall'},{event * 1e9:.4f},{delay * 1e9:.4f}\n")
    (Path(folder) / "delays.csv").write_text("".join(lines))
    return figures, worst, wrong


# Running ngspice

def corner_of(name, limits=LIMITS):
    """The process, temperature and VDD of a corner of the limits file."""
    try:
        with open(limits, "rb") as source:
            corners = tomllib.load(source).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{limits}: {error}") from None
    for corner in corners:
        if corner.get("name") != name:
            continue
        process, temp, vdd = corner.get("process"), corner.get("temp"), corner.get("vdd")
        if not isinstance(process, str) or isinstance(temp, bool) or not isinstance(temp, (int, float)) \
                or isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not vdd > 0:
            raise BenchError(f"{limits}: corner {name} needs a process, a temp and a positive vdd")
        return process, temp, float(vdd)
    raise BenchError(f"corner '{name}' is not a corner of {limits}")


def block_span(body):
    """The lines of the deck's body that mark the start and the end of the adder under test."""
    marks = [line.rstrip("\n") for line in body]
    for mark in (BLOCK_START, BLOCK_END):
        if marks.count(mark) != 1:
            raise BenchError(f"{DECK} has the line '{mark}' {marks.count(mark)} times, not once")
    return marks.index(BLOCK_START), marks.index(BLOCK_END)


def adder_block():
    """The single adder of the deck, with its input drivers and loads, between the two marks."""
    body = DECK.read_text().splitlines(keepends=True)[1:]
    start, end = block_span(body)
    return "".join(body[start + 1:end])


def write_deck(cell, preamble, folder, arrangement=ADDER):
    title, *body = DECK.read_text().splitlines(keepends=True)
    if arrangement.block is not None:
        start, end = block_span(body)
        block = arrangement.block.read_text().splitlines(keepends=True)
        body = body[:start + 1] + block + body[end:]

    text, count = re.subn(r"\bCELL\b", cell, "".join(body))
    if count != arrangement.instances:
        raise BenchError(f"the deck names CELL {count} times, not {arrangement.instances}")
    vectors = " ".join(f"v({name})" for name in arrangement.outputs)
    text, count = re.subn(r"\bOUTPUTS\b", vectors, text)
    if count != 1:
        raise BenchError(f"{DECK} names OUTPUTS {count} times, not once")
    return write_run_deck(Path(folder) / "paper.sp", title, preamble, text)


def write_run_deck(deck, title, preamble, body):
    """The deck of one run: title, models and netlist, the input drivers, then the bench."""
    deck.write_text(title + "".join(line + "\n" for line in preamble) + DRIVERS.read_text() + body)
    return deck


def run_ngspice(deck, folder, written, ngspice="ngspice"):
    """Runs the deck in its folder and returns the log, after removing the files that the run writes."""
    folder = Path(folder)
    for name in written:
        (folder / name).unlink(missing_ok=True)

    # signoff points SPICE_USERINIT_DIR at its own settings; elsewhere the run
    # folder gets the same ones.
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        (folder / ".spiceinit").write_text(SPICE_INIT)
        env["SPICE_USERINIT_DIR"] = str(folder.resolve())

    log = folder / f"{deck.stem}.log"
    with open(log, "w") as output:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=env,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, and {log} has its output")
    return log.read_text()


def print_figures(figures):
    """Each figure as 'name = number', counts as integers."""
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


# Command line

def arguments(argv):
    parser = argparse.ArgumentParser(
        description="The paper's test bench on one full adder, or a ripple chain of four, at one corner.",
        epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cell", help="subcircuit name of the adder")
    parser.add_argument("--chain", action="store_true", help="four adders in a ripple chain, benches/paper_chain.sp")
    parser.add_argument("--netlist", help="netlist that defines the cell, for a run outside signoff")
    parser.add_argument("--corner", help="with --netlist: a corner of the limits file, such as tt_025C_1v80")
    parser.add_argument("--limits", default=str(LIMITS), help="with --netlist: the corners (default: signoff/sumplace.limits.toml)")
    parser.add_argument("--models", help="with --netlist: the kit's sky130.lib.spice (default: under $PDK_ROOT)")
    parser.add_argument("--out", help="with --netlist: run folder")
    return parser.parse_args(argv)


def setup(options, seed=None):
    """The run folder, VDD, and the lines that load the models and the netlist.

    With a seed, outside signoff, the models are the corner's _mm section of the kit's library, with mismatch.
    """
    if options.netlist is None:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; outside signoff give --netlist, --corner and --out")
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        preamble = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
        return folder, vdd, preamble

    if not options.corner or not options.out:
        raise BenchError("--netlist needs --corner and --out")
    process, temp, vdd = corner_of(options.corner, options.limits)
    models = options.models
    if models is None:
        if not os.environ.get("PDK_ROOT"):
            raise BenchError("give --models or set PDK_ROOT")
        models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    for path in (models, options.netlist):
        if not Path(path).is_file():
            raise BenchError(f"no file {path}")
    folder = Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    section = [f".lib {Path(models).resolve()} {process}"]
    if seed is not None:
        section = [f".lib {Path(models).resolve()} {process}_mm", f".option seed={seed}"]
    preamble = section + [f".temp {temp}", f".param vdd={vdd}",
                f".include {Path(options.netlist).resolve()}"]
    return folder, vdd, preamble


def main(argv=None, ngspice="ngspice"):
    options = arguments(argv)
    arrangement = CHAIN if options.chain else ADDER
    try:
        folder, vdd, preamble = setup(options)
        deck = write_deck(options.cell, preamble, folder, arrangement)
        log = run_ngspice(deck, folder, [f"{pattern}.txt" for pattern in PATTERNS] + ["delays.csv"], ngspice)
        powers = read_powers(log)
        figures, worst, wrong = measure(folder, powers, vdd, arrangement)
    except (BenchError, OSError, ValueError) as error:
        print(f"paper.py: {options.cell}: {error}", file=sys.stderr)
        return 1

    delay, pattern, output, rising, event = worst
    print(f"worst delay: {output} {'rise' if rising else 'fall'} in {pattern}, "
          f"{delay * 1e9:.3f} ns after the event at {event * 1e9:.3f} ns")
    for pattern, name, when, value in wrong[:10]:
        print(f"wrong output: {name} at {value:.3f} V in {pattern} at {when * 1e9:.3f} ns")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
