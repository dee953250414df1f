#!/usr/bin/env python3
"""Reads the log of an ngspice run: fails on a line that ngspice dropped, an
error, a failed measure or a missing figure, and prints the figures.

    python3 benches/ngspice_log.py build/probes/pass_levels.txt --deck build/probes/pass_levels.sp
"""

import argparse
import math
import re
import sys
from collections import Counter
from pathlib import Path

# Each as ngspice 45 words it, in lower case. generator/src/ngspice_log.cpp
# holds the same lists, and tests/cases/ngspice/messages.txt holds both to them.
# An unknown parameter on a kit device's X line passes without a word, and so
# does an unknown .option, so no log check can catch either.
DROPPED = ("ignored", "not a valid", "can't find model", "could not find", "could not set", "non-existent",
           "unrecognized parameter", "unknown subckt", "unknown model", "unknown parameter", "no such command",
           "unimplemented")
FAILED = ("error", "failed", "abort", "too small", "singular", "no such variable", "no such vector", "not available",
          "interrupted")

MESSAGE_START = re.compile(r"^\s*(warning|error)", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*(\S+?)\s*=\s*(\S*)")
DECK_FIGURE = (re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\s", re.IGNORECASE),
               re.compile(r"^\s*print\s+(\S+)\s*$", re.IGNORECASE),
               re.compile(r"^\s*echo\s+\"?(\w+) = ", re.IGNORECASE))


class LogError(Exception):
    pass


def judge(line):
    """'dropped', 'failed' or 'clean'."""
    lowered = line.lower()
    if any(word in lowered for word in DROPPED):
        return "dropped"
    if any(word in lowered for word in FAILED):
        return "failed"
    return "clean"


def quote(lines, k):
    """The line at k, from the warning or error line that starts its message."""
    start = k
    while start > max(k - 3, 0) and not MESSAGE_START.match(lines[start]):
        start -= 1
    if not MESSAGE_START.match(lines[start]):
        start = k
    return " / ".join(line.strip() for line in lines[start:k + 1])


def check(text, log="ngspice log"):
    """Raises LogError naming the first five lines that are not clean, each by its number."""
    lines = text.splitlines()
    found = []
    for k, line in enumerate(lines):
        verdict = judge(line)
        if verdict != "clean":
            words = "ngspice dropped a line or parameter" if verdict == "dropped" else "ngspice"
            found.append(f"{log}:{k + 1}: {words}: {quote(lines, k)}")
    if found:
        raise LogError("; ".join(found[:5]))


def figures(text, names, log="ngspice log"):
    """The values printed under each name, in order, from a log that passes check.
    A name must be printed as often as it stands in names, each time as a finite number."""
    check(text, log)
    printed = {name: [] for name in names}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in printed:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise LogError(f"{log}:{number}: {name} is not a number: {text!r}")
        printed[name].append(value)
    wrong = [f"{name} printed {len(printed[name])} time(s), not {count}" for name, count in Counter(names).items()
             if len(printed[name]) != count]
    if wrong:
        raise LogError(f"{log}: " + ", ".join(wrong))
    return printed


def deck_figures(deck):
    """The figures that a deck prints, one entry for each meas, print or echo line that prints one."""
    names = []
    for line in Path(deck).read_text().splitlines():
        for pattern in DECK_FIGURE:
            match = pattern.match(line)
            if match:
                names.append(match.group(1))
                break
    if not names:
        raise LogError(f"{deck}: no meas, print or echo line prints a figure")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("log", help="what ngspice wrote to stdout and stderr")
    parser.add_argument("--deck", required=True, help="the deck that ran, whose meas, print and echo lines name the figures")
    options = parser.parse_args(argv)
    try:
        names = deck_figures(options.deck)
        found = figures(Path(options.log).read_text(), names, options.log)
    except (LogError, OSError) as error:
        print(f"ngspice_log.py: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {found[name].pop(0):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
