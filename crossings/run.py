"""Run each block's shortest bench once at every crossing (the first half of `make crossings`).

The crossings are the [[corner]] entries of crossings/hoplin_crossings.toml itself (the four
locked corners that it includes through signoff/hoplin.toml are not run here). Every bench runs at
every crossing as its own `signoff sim CONFIG BENCH --corner C -j 1 --out FOLDER`, so that each
run has a run folder of its own, OUT/C.BENCH, with at most --jobs runs at once (one ngspice thread
each). signoff's own stdout and stderr of a run go to OUT/C.BENCH.log, beside its folder (signoff
empties the folder first). OUT/manifest.json records the command, the date and each run's exit
status and wall time, for crossings/report.py.

No run is timed out here: signoff bounds each bench by its own limit. A run that fails is recorded
with its exit status and the report marks its rows as not run, never as met.

    python3 crossings/run.py [--jobs 4] [--out build/crossings] [--only C.BENCH ...] [--command TEXT]
"""

import argparse
import datetime
import json
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/hoplin_crossings.toml"

# Each block's shortest bench, and what it holds there (the benches are signoff/hoplin.toml's).
BENCHES = {
    "bias": "hoplin_bias: the quad current I0 and the headroom rows",
    "conv": "hoplin_gm, hoplin_quad, hoplin_load: conversion gain and supply power",
    "duty": "hoplin_wake: wake after every sleep length, sleep current, precharge pulse width",
    "pd": "power-down supply current with the LO running",
    "startup": "power-on with PD low",
}


def crossings(config=ROOT / CONFIG):
    """The crossing corners: the [[corner]] entries of the crossings file itself, in its order."""
    with open(config, "rb") as f:
        own = tomllib.load(f).get("corner", [])
    if not own:
        raise SystemExit(f"run: {config} defines no [[corner]]")
    return [c["name"] for c in own]


def run_one(corner, bench, out):
    folder = out / f"{corner}.{bench}"
    log = out / f"{corner}.{bench}.log"
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic", "-j", "1", "--out", str(folder)]
    t0 = time.monotonic()
    with open(log, "w") as f:
        f.write("$ " + shlex.join(cmd) + "\n")
        f.flush()
        try:
            rc = subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT).returncode
        except OSError as e:  # signoff missing or not runnable: recorded, and the report fails it
            f.write(f"run: {e}\n")
            rc = 127
    seconds = time.monotonic() - t0
    print(f"crossings: {corner} {bench}: exit {rc}, {seconds:.0f} s", flush=True)
    return {"corner": corner, "bench": bench, "folder": str(folder), "log": str(log),
            "command": shlex.join(cmd), "exit": rc, "seconds": round(seconds, 1)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=4, help="runs at once (at most 4)")
    ap.add_argument("--out", default="build/crossings", help="folder for the runs, relative to the project")
    ap.add_argument("--only", nargs="*", default=None, help="CORNER.BENCH pairs to run (default: all)")
    ap.add_argument("--command", default=None, help="the command to record (the Makefile gives its own)")
    a = ap.parse_args(argv)
    if not 1 <= a.jobs <= 4:
        raise SystemExit("run: --jobs must be 1 to 4")
    out = ROOT / a.out
    out.mkdir(parents=True, exist_ok=True)
    # The longest benches first (pd, then duty, conv, bias, startup: about 60, 27, 22, 12 and 3 s
    # a run here), so that the short ones fill in at the end.
    order = ["pd", "duty", "conv", "bias", "startup"]
    pairs = [(c, b) for b in sorted(BENCHES, key=order.index) for c in crossings()]
    if a.only is not None:
        wanted = set(a.only)
        unknown = wanted - {f"{c}.{b}" for c, b in pairs}
        if unknown:
            raise SystemExit(f"run: no such crossing.bench: {', '.join(sorted(unknown))}")
        pairs = [(c, b) for c, b in pairs if f"{c}.{b}" in wanted]

    started = datetime.datetime.now(datetime.timezone.utc)
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        runs = list(pool.map(lambda p: run_one(p[0], p[1], out), pairs))
    wall = time.monotonic() - t0

    manifest = {
        "command": a.command or shlex.join(["python3", "crossings/run.py"] + (argv if argv is not None else sys.argv[1:])),
        "config": CONFIG,
        "started_utc": started.strftime("%Y-%m-%d %H:%M UTC"),
        "wall_seconds": round(wall, 1),
        "jobs": a.jobs,
        "benches": BENCHES,
        "corners": crossings(),
        "runs": runs,
    }
    (out / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    failed = [r for r in runs if r["exit"] != 0]
    print(f"crossings: {len(runs)} runs in {wall:.0f} s at {a.jobs} at once; {len(failed)} exited non-zero "
          "(signoff sim exits 1 when a row misses; crossings/report.py judges)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
