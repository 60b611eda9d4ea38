"""Prints the bench-time table of the design notes from the folders that one sign-off run left.

    python3 docs/run_times.py RUN_DIR ...

Each RUN_DIR is a folder that `signoff run` (or `signoff sim`) left, build/signoff/NAME. A run
folder is any folder under it that holds run.log (a deck bench's ngspice log) or command.log (a
command bench's), and no run folder below it: one corner, or one sample at a corner, of one
bench. Its wall time runs from the oldest to the newest modification time of the files in it
(signoff writes the deck first and the last post-script output last), so it counts each run's
own ngspice and post script, not signoff's time before it. A folder's path under RUN_DIR names its stage and bench (spec/BENCH/RUN
for the rows, anything else as it stands, such as a planted fault's copy).

The table has one line a stage and bench: runs, wall a run (least and most, s) and the sum of
the runs' walls (s). Every run is one ngspice thread, so that sum is the bench's CPU time while the
machine had a core a run; it reads high where runs outnumbered the cores. Exits non-zero when a
RUN_DIR is missing or holds no run folder, or when a run folder is empty.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

MARKERS = ("run.log", "command.log")


class TimesError(Exception):
    pass


def run_folders(run_dir):
    """(stage/bench label, folder) of every run folder under run_dir."""
    run_dir = Path(run_dir)
    if not run_dir.is_dir():
        raise TimesError(f"{run_dir}: no such run folder")
    marked = {p.parent for m in MARKERS for p in run_dir.rglob(m)}
    # a folder with run folders below it (a planted fault's own folder, whose log spans its runs)
    # is a stage, not a run
    stages = {a for f in marked for a in f.parents if a in marked}
    found = []
    for folder in sorted(marked - stages):
        rel = folder.relative_to(run_dir).parts
        label = "/".join(rel[:-1]) if len(rel) > 1 else rel[0]
        found.append((f"{run_dir.name}:{label}", folder))
    if not found:
        raise TimesError(f"{run_dir}: no run folder (none holds {' or '.join(MARKERS)})")
    return found


def wall(folder):
    """Seconds from the oldest to the newest file modification in folder."""
    times = [p.stat().st_mtime for p in Path(folder).iterdir() if p.is_file()]
    if not times:
        raise TimesError(f"{folder}: empty run folder")
    return max(times) - min(times)


def table(run_dirs):
    """{label: [wall of each run]} over every run folder of run_dirs."""
    walls = defaultdict(list)
    for run_dir in run_dirs:
        for label, folder in run_folders(run_dir):
            walls[label].append(wall(folder))
    return dict(walls)


def markdown(walls):
    lines = ["| stage and bench | runs | wall a run, s (least to most) | sum of walls, s |",
             "|---|---|---|---|"]
    for label in sorted(walls, key=lambda k: -sum(walls[k])):
        w = walls[label]
        lines.append(f"| {label} | {len(w)} | {min(w):.0f} to {max(w):.0f} | {sum(w):.0f} |")
    total = sum(sum(w) for w in walls.values())
    lines.append(f"| all | {sum(len(w) for w in walls.values())} | | {total:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dirs", nargs="+")
    args = ap.parse_args(argv)
    print(markdown(table(args.run_dirs)))


if __name__ == "__main__":
    try:
        main()
    except TimesError as err:
        print(f"run_times: {err}", file=sys.stderr)
        sys.exit(1)
