#!/usr/bin/env python3
"""ngspice analysis time of a sign-off run, a line per bench and per fault rerun, and the total."""
import collections
import pathlib
import re
import sys

TIME = re.compile(r"^Total analysis time \(seconds\) = *([0-9.eE+-]+)", re.M)


def run_folders(root):
    # spec/BENCH/RUN/ under a configuration, and under each of its faults' copies
    for folder in sorted(root.glob("*/spec/*/*/")):
        yield folder, folder.parent.name
    for fault in sorted(root.glob("*/faults/*/")):
        for spec in sorted(path for path in fault.rglob("spec") if path.is_dir()):
            for folder in sorted(spec.glob("*/*/")):
                yield folder, f"{folder.parent.name} (fault {fault.name})"


def main(root="build/signoff"):
    root = pathlib.Path(root)
    seconds = collections.Counter()
    runs = collections.Counter()
    lost = collections.Counter()
    for folder, name in run_folders(root):
        if not folder.is_dir():
            continue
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
    missing = sum(lost.values())
    note = f" ({missing} runs without a time are not counted)" if missing else ""
    print(f"total ngspice analysis, faults included: {total:.0f} s = {total / 60:.1f} CPU-minutes{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
