#!/usr/bin/env python3
"""Core-seconds of every bench in a signoff run, from the time stamps of its run folders."""
import collections
import sys
from pathlib import Path


class NoRuns(Exception):
    pass


def run_seconds(folder):
    """One single-threaded run: from the first file written in its folder to the last."""
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(stamps) < 2:
        raise NoRuns(f"{folder}: fewer than two files, so the run has no duration")
    return max(stamps) - min(stamps)


def runs(out):
    """(group, bench, seconds) for each run under a signoff out folder; a fault's copy is a group of its own."""
    found = []
    for folder in sorted(Path(out).rglob("*")):
        if not folder.is_dir() or folder.parent.parent.name != "spec":
            continue
        parts = folder.relative_to(out).parts
        group = "rows" if parts[0] == "spec" else f"fault {parts[1]}" if parts[0] == "faults" else parts[0]
        found.append((group, folder.parent.name, run_seconds(folder)))
    if not found:
        raise NoRuns(f"{out}: no run folders under spec/")
    return found


def table(found):
    """Lines of a markdown table: group, bench, runs, core-seconds, and the total."""
    totals = collections.defaultdict(lambda: [0, 0.0])
    for group, bench, seconds in found:
        totals[group, bench][0] += 1
        totals[group, bench][1] += seconds
    lines = ["| group | bench | runs | core-seconds |", "|---|---|---|---|"]
    for (group, bench), (count, seconds) in sorted(totals.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {group} | {bench} | {count} | {seconds:.0f} |")
    lines.append(f"| all | | {len(found)} | {sum(seconds for _, _, seconds in found):.0f} |")
    return lines


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cost.py SIGNOFF_OUT_FOLDER")
    try:
        print("\n".join(table(runs(sys.argv[1]))))
    except (NoRuns, OSError) as error:
        sys.exit(f"cost: {error}")


if __name__ == "__main__":
    main()
