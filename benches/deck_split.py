#!/usr/bin/env python3
"""Where the time of a characterisation deck goes.

Takes the first transients of a deck that `sumplace characterise` wrote and
runs five cuts of it under callgrind, which counts instructions the same way
on every run: the models alone, each transient's operating point alone, the
deck as written, the deck without its measures, and the deck with every vector
saved. The differences give the share of model loading, operating points,
measures, vector storage and time steps.

    benches/deck_split.py build/characterise/sumplace__fa_ccmos28t_1/ss_100C_1v60/grid/deck.sp --transients 7 --out build/split
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import ngspice_log

MEASURE = re.compile(r"^(meas |let |if |end$|echo |  let )")
VALGRIND_LINE = re.compile(r"^==\d+==")


def runs(lines):
    """A deck's lines cut after each `destroy all`."""
    found, current = [], []
    for line in lines:
        current.append(line)
        if line == "destroy all":
            found.append(current)
            current = []
    return found + [current]


def blocks(lines):
    """The transients of a deck, each from its marker through the runs that
    echo its measures: one for a three-state arc, one per edge otherwise."""
    found, number = [], None
    for run in runs(lines):
        marker = next((m for m in map(re.compile(r'echo "sumplace (\d+) begin"').fullmatch, run) if m), None)
        if marker:
            number = marker.group(1)
            found.append(run[run.index(marker.group(0)):])
        elif number is not None and any(line.startswith(f'echo "sumplace {number} ') for line in run):
            found[-1] += run
        else:
            number = None
    return found


def cuts(text, count, path):
    lines = text.splitlines()
    if "set num_threads=1" not in lines:
        sys.exit(f"{path}: no line 'set num_threads=1', so no deck of sumplace characterise")
    head = lines[: lines.index("set num_threads=1") + 1]
    saved = [line for line in lines[len(head):] if line.startswith("save ")]
    transients = [b for b in blocks(lines) if any(line.startswith("tran ") for line in b)][:count]
    if len(transients) < count:
        sys.exit(f"{path}: the deck holds {len(transients)} transients, fewer than {count}")
    end = ["quit", ".endc", ".end"]
    every = [line for b in transients for line in b]
    points = [x for b in transients for run in runs(b) if any(line.startswith("tran ") for line in run)
              for x in [line for line in run if line.startswith("alter ")] + ["op", "destroy all"]]
    return {
        "models": head + end,
        "operating points": head + saved + points + end,
        "as written": head + saved + every + end,
        "no measures": head + saved + [line for line in every if not MEASURE.match(line)] + end,
        "every vector": head + every + end,
    }


def instructions(out, name, lines):
    """The instructions of one cut, run in a folder of its own."""
    folder = os.path.abspath(os.path.join(out, name.replace(" ", "_")))
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    counts = os.path.join(folder, "callgrind.out")
    run = subprocess.run(["valgrind", "--tool=callgrind", f"--callgrind-out-file={counts}", "ngspice", "-b", "deck.sp"],
                         cwd=folder, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    if run.returncode != 0:
        sys.exit(f"{deck}: ngspice under callgrind exited with {run.returncode}")
    # ngspice's warnings go to stderr, beside valgrind's own lines.
    log = run.stdout + "".join(line for line in run.stderr.splitlines(keepends=True) if not VALGRIND_LINE.match(line))
    with open(os.path.join(folder, "ngspice.log"), "w") as f:
        f.write(log)
    try:
        ngspice_log.check(log, os.path.join(folder, "ngspice.log"))
    except ngspice_log.LogError as error:
        sys.exit(f"{deck}: {error}")
    for line in open(counts):
        if line.startswith("summary:"):
            return int(line.split()[1])
    sys.exit(f"{counts}: no summary line")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("deck")
    parser.add_argument("--transients", type=int, default=7)
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=5)
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    variants = cuts(open(args.deck).read(), args.transients, args.deck)
    with ThreadPoolExecutor(args.jobs) as pool:
        counts = dict(zip(variants, pool.map(lambda item: instructions(args.out, *item), variants.items())))
    n = args.transients
    per = {
        "model loading, once per deck": counts["models"],
        "operating point and set-up": (counts["operating points"] - counts["models"]) / n,
        "measures": (counts["as written"] - counts["no measures"]) / n,
        "vector storage": (counts["every vector"] - counts["as written"]) / n,
    }
    transient = (counts["as written"] - counts["models"]) / n
    per["time steps"] = transient - per["operating point and set-up"] - per["measures"]
    print(f"{args.deck}, first {n} transients, instructions counted by callgrind")
    for name, value in counts.items():
        print(f"  {name:18s} {value / 1e9:8.2f} G in all")
    print(f"  one transient      {transient / 1e9:8.3f} G")
    for name, value in per.items():
        share = "" if name.startswith("model") else f"  {100 * value / transient:5.1f}% of a transient"
        print(f"  {name:30s} {value / 1e9:8.3f} G{share}")


if __name__ == "__main__":
    main()
