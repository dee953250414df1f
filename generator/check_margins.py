"""Runs the margin deck on one GDS and fails on any violation or on a run that
did not finish. With --flavour, only the hvtp and lvtn rules run."""
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree


def main() -> int:
    if len(sys.argv) not in (4, 5) or sys.argv[4:] not in ([], ["--flavour"]):
        print("usage: check_margins.py DECK GDS REPORT [--flavour]")
        return 2
    deck, gds, report = (os.path.abspath(p) for p in sys.argv[1:4])
    rules = "flavour" if sys.argv[4:] else "all"
    if os.path.exists(report):
        os.remove(report)
    run = subprocess.run(["klayout", "-b", "-r", deck, "-rd", f"input={gds}", "-rd", f"report={report}", "-rd", f"rules={rules}"],
                         capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        print(f"{gds}: klayout failed\n{run.stdout}{run.stderr}")
        return 1
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        print(f"{gds}: the report {report} is not readable: {error}")
        return 1
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        print(f"{gds}: the report {report} has no categories or items section")
        return 1
    if not categories.findall("category"):
        print(f"{gds}: the report {report} holds no check")
        return 1
    counts = {}
    for item in items.findall("item"):
        category = (item.findtext("category") or "?").strip("'")
        counts[category] = counts.get(category, 0) + 1
    if counts:
        for category, count in sorted(counts.items()):
            print(f"{gds}: {category}: {count} violation(s)")
        return 1
    print(f"{gds}: {len(categories.findall('category'))} {'flavour' if rules == 'flavour' else 'margin'} checks, no violation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
