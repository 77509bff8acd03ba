#!/usr/bin/env python3
"""ngspice analysis time of a sign-off run, a line per bench and per fault rerun, and the total."""
import collections
import pathlib
import re
import sys

TIME = re.compile(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)", re.M)


def run_folders(root):
    # spec/BENCH/RUN/ under a configuration, or under one of its fault copies
    for folder in sorted(root.glob("*/spec/*/*/")) + sorted(root.glob("*/faults/*/spec/*/*/")):
        if folder.is_dir():
            yield folder


def label(folder, root):
    parts = folder.relative_to(root).parts
    if parts[1] == "faults":
        return f"{parts[3]} (fault {parts[2]})"
    return parts[2]


def main(root="build/signoff"):
    root = pathlib.Path(root)
    seconds = collections.Counter()
    runs = collections.Counter()
    lost = collections.Counter()
    for folder in run_folders(root):
        name = label(folder, root)
        runs[name] += 1
        found = []
        for log in folder.glob("*.log"):
            found += [float(value) for value in TIME.findall(log.read_text(errors="replace"))]
        if found:
            seconds[name] += sum(found)
        elif not (folder / "command.log").exists():
            lost[name] += 1
    if not runs:
        print(f"analysis_time: no run folders under {root}", file=sys.stderr)
        return 1
    for name in sorted(runs):
        note = f"  ({lost[name]} without a time)" if lost[name] else ""
        print(f"{name:40s} {runs[name]:4d} runs {seconds[name]:9.1f} s{note}")
    total = sum(seconds.values())
    print(f"total ngspice analysis, faults included: {total:.0f} s = {total / 60:.1f} CPU-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
