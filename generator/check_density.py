"""Runs the kit's density deck on one GDS and fails on any violation, on a
density that the deck's log does not give as a share between 0 and 1, or on a
run that did not finish."""
import argparse
import math
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

# The deck logs the share of each layer's area left clear of metal.
LAYERS = ("li1", "m1", "m2", "m3", "m4", "m5")
FIGURE = re.compile(r"^(\w+)_ca_density is (\S+)$")


def read_figures(log: Path) -> tuple[dict, list[str]]:
    figures, found = {}, []
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        layer, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if layer in figures:
            found.append(f"{log}: {layer} is logged twice")
        elif not 0 <= value <= 1:
            # A GDS without the chip boundary (235/4) divides by an area of zero.
            found.append(f"{log}: {layer}_ca_density is {text}, not a share between 0 and 1")
        figures[layer] = value
    missing = [layer for layer in LAYERS if layer not in figures]
    if missing:
        found.append(f"{log}: no density for {', '.join(missing)}")
    return figures, found


def read_violations(report: Path) -> tuple[dict, list[str]]:
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        return {}, [f"{report}: not readable: {error}"]
    if root.find("categories") is None or root.find("items") is None:
        return {}, [f"{report}: no categories or items section"]
    counts = {}
    for item in root.find("items").findall("item"):
        category = (item.findtext("category") or "?").strip("'")
        counts[category] = counts.get(category, 0) + 1
    return counts, []


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path, help="the kit's density deck (met_min_ca_density.lydrc)")
    parser.add_argument("gds", type=Path)
    parser.add_argument("folder", type=Path, help="where the report and the log go")
    options = parser.parse_args()
    options.folder.mkdir(parents=True, exist_ok=True)
    report, log = options.folder / "density.lyrdb", options.folder / "density.txt"
    for old in (report, log):
        old.unlink(missing_ok=True)
    if not options.gds.is_file():
        print(f"{options.gds}: missing")
        return 1
    with log.open("w") as out:
        run = subprocess.run(["klayout", "-b", "-r", str(options.deck.resolve()), "-rd", f"input={options.gds.resolve()}",
                              "-rd", f"report={report.resolve()}"], stdout=out, stderr=subprocess.STDOUT, timeout=600)
    if run.returncode != 0:
        print(f"{options.gds}: klayout exited with {run.returncode}; {log} has its output")
        return 1
    figures, found = read_figures(log)
    counts, unread = read_violations(report)
    found += unread
    for category, count in sorted(counts.items()):
        found.append(f"{options.gds}: {count} violations of {category}")
    for layer, value in figures.items():
        if math.isfinite(value):
            print(f"{layer}: {100 * (1 - value):.1f}% of the area drawn, {100 * value:.1f}% clear")
    for line in found:
        print(line)
    if found:
        return 1
    print(f"{options.gds}: no violation of the kit's density rules")
    return 0


if __name__ == "__main__":
    sys.exit(main())
