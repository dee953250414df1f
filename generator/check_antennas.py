"""Reads the flow's last antenna check on the routed block, its report and the
route step's log, and fails on any violation or on a part that does not read."""
import argparse
import re
import sys
from pathlib import Path

COUNT = re.compile(r"^\[INFO ANT-000([12])\] Found (\S+) (pin|net) violations")


def problems(report: Path, log: Path) -> list[str]:
    found = []
    for path in (report, log):
        if not path.is_file():
            found.append(f"{path}: missing")
    if found:
        return found

    # The last check in the log is the one that wrote the report.
    counts = {}
    for line in log.read_text(errors="replace").splitlines():
        match = COUNT.match(line)
        if match:
            counts[match.group(3)] = match.group(2)
    for kind in ("net", "pin"):
        if kind not in counts:
            found.append(f"{log}: no count of {kind} violations")
        elif not counts[kind].isdigit():
            found.append(f"{log}: the count of {kind} violations does not read: {counts[kind]!r}")
        elif int(counts[kind]):
            found.append(f"{log}: {counts[kind]} {kind} violations")

    # check_antennas writes nothing to its report when no net is in violation.
    lines = [line.rstrip() for line in report.read_text(errors="replace").splitlines() if line.strip()]
    nets = [match.group(1) for match in (re.match(r"^Net\s*[-:]?\s*(\S+)", line) for line in lines) if match]
    if nets:
        found.append(f"{report}: nets in violation: {', '.join(nets)}")
    elif lines:
        found.append(f"{report}: a line that does not read: {lines[0]!r}")
    return found


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", type=Path, help="the report of the last check_antennas (drt_antennas.log)")
    parser.add_argument("log", type=Path, help="the log of the step that ran it (5_2_route.log)")
    options = parser.parse_args()
    found = problems(options.report, options.log)
    for line in found:
        print(line)
    if found:
        return 1
    print(f"{options.report}: no antenna violation on the routed block")
    return 0


if __name__ == "__main__":
    sys.exit(main())
