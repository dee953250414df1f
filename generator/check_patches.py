"""Fails unless every fault patch applies to the project exactly as written,
with no offset and no fuzz, the way signoff plants it (patch -p1)."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path


def problems(patch: Path, root: Path) -> list[str]:
    if not patch.is_file():
        return [f"{patch}: no such patch"]
    run = subprocess.run(["patch", "-p1", "--batch", "--forward", "--dry-run", "-d", str(root), "-i", str(patch.resolve())],
                         capture_output=True, text=True, timeout=60, env={**os.environ, "LC_ALL": "C"})
    said = run.stdout + run.stderr
    found = []
    if run.returncode != 0:
        found.append(f"patch exited with {run.returncode}")
    # patch -s would hide these, and a patch that moved with the code still exits 0.
    for line in said.splitlines():
        if re.search(r"offset|fuzz|FAILED|garbage|Reversed|ignored|malformed", line):
            found.append(line.strip())
    if not re.search(r"^checking file ", said, re.M):
        found.append("patch found no file to change")
    return [f"{patch}: {text}" for text in found]


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("patches", nargs="+", type=Path, help="patch files, or folders whose *.patch files are all checked")
    parser.add_argument("--root", type=Path, default=Path("."), help="the tree the patches apply to (default: here)")
    options = parser.parse_args()
    patches = []
    for given in options.patches:
        if given.is_dir():
            listed = sorted(given.glob("*.patch"))
            if not listed:
                print(f"{given}: holds no .patch file")
                return 1
            patches += listed
        else:
            patches.append(given)
    found = [line for patch in patches for line in problems(patch, options.root)]
    for line in found:
        print(line)
    if found:
        return 1
    print(f"{len(patches)} patches apply exactly")
    return 0


if __name__ == "__main__":
    sys.exit(main())
