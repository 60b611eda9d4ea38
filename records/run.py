"""Run the records too long for CI (the first half of `make records`).

The records are the benches of records/hoplin_records.toml, which includes signoff/hoplin.toml,
so the mixer is its extracted netlist:
- p1db: one run a corner and RF level (P1DB_LEVELS, available dBm), --at emf_rf=...;
- twotone_sweep: one run a corner and level a tone (SWEEP_LEVELS), --at emf_tone=...;
- mm_record: the mismatch samples at ss_hot, one `--samples N` run (default 100).

Each run is `signoff sim CONFIG BENCH --corner C [--at ...] [--samples N] -j J --out OUT/NAME`,
with OUT/NAME.log beside its folder for signoff's own output (signoff empties the folder first).
Single runs take -j 1, at most --jobs at once; the sample record runs after them, alone, with
-j --jobs. signoff draws sample k with seed k (k = 1..N, `--seed 0`) and cannot run one sample
by itself, so the record is one invocation; `-j 1` would run the samples one after another.

Resumable: a run whose folder holds a finished result (every figure of every point, see
records/results.py) is not rerun unless --force. A sample record with only some samples finished
is rerun whole (the same seeds give the same samples); its folder is first moved to
OUT/NAME.previous, which the report reads when it holds more finished samples.

OUT/manifest.json records, for every run, its command, exit status, wall time and start; it is
rewritten after each run, and runs from earlier invocations are kept. --deadline HH:MM (UTC) starts
no run after that time and stops the runs still going then (their process groups), recorded as
stopped; rerun to finish them.

    python3 records/run.py [--jobs 4] [--out build/records] [--bench p1db twotone_sweep mm_record]
                           [--corners tt,...] [--only NAME ...] [--samples 100] [--force]
                           [--deadline 10:45] [--list] [--command TEXT]
"""

import argparse
import datetime
import fcntl
import json
import os
import shlex
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from records import results  # noqa: E402
from records.analysis import emf_peak  # noqa: E402

CONFIG = "records/hoplin_records.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]  # the four locked corners
MM_CORNER = "ss_hot"  # least gain (the conv_gain_mismatch row's corner)
# RF levels, dBm available: from 20 dB under the expected input P1dB (-12 to -6 dBm) to +3 dBm,
# 2 dB apart around it.
P1DB_LEVELS = [-30, -24, -20, -17, -15, -13, -11, -9, -7, -5, -3, 0, 3]
SWEEP_LEVELS = [-40, -35, -30, -25, -20]  # dBm available a tone
MM_SAMPLES = 100


def level_tag(p):
    return f"{'m' if p < 0 else 'p'}{abs(p):g}dbm"


def plan(benches, corners, samples):
    """Every run: {name, bench, corner, at, samples, level}."""
    runs = []
    if "p1db" in benches:
        runs += [{"name": f"p1db.{c}.{level_tag(p)}", "bench": "p1db", "corner": c, "level": p,
                  "at": f"emf_rf={emf_peak(p):.7g}", "samples": None} for c in corners for p in P1DB_LEVELS]
    if "twotone_sweep" in benches:
        runs += [{"name": f"twotone_sweep.{c}.{level_tag(p)}", "bench": "twotone_sweep", "corner": c, "level": p,
                  "at": f"emf_tone={emf_peak(p):.7g}", "samples": None} for c in corners for p in SWEEP_LEVELS]
    if "mm_record" in benches:
        runs.append({"name": f"mm_record.{MM_CORNER}.s{samples}", "bench": "mm_record", "corner": MM_CORNER,
                     "level": -30, "at": None, "samples": samples})
    return runs


def command(run, out, jobs):
    cmd = ["signoff", "sim", CONFIG, run["bench"], "--corner", run["corner"]]
    if run["at"]:
        cmd += ["--at", run["at"]]
    if run["samples"]:
        cmd += ["--samples", str(run["samples"])]
    return cmd + ["-j", str(jobs), "--out", str(out / run["name"])]


class Runner:
    def __init__(self, out, manifest, invocation, deadline):
        self.out, self.manifest, self.invocation, self.deadline = out, manifest, invocation, deadline
        self.lock = threading.Lock()
        self.groups = {}

    def save(self, name=None):
        """Write the manifest, merged with what other invocations wrote meanwhile (under a file lock)."""
        path = self.out / "manifest.json"
        with open(self.out / "manifest.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            on_disk = json.loads(path.read_text()) if path.exists() else {}
            merged = {**on_disk, **{k: v for k, v in self.manifest.items() if k not in ("runs", "invocations")}}
            merged["runs"] = on_disk.get("runs", {})
            if name is not None:
                merged["runs"][name] = self.manifest["runs"][name]
            invocations = on_disk.get("invocations", [])
            if self.invocation not in invocations:
                invocations.append(self.invocation)
            merged["invocations"] = invocations
            tmp = path.with_suffix(".tmp")
            tmp.write_text(json.dumps(merged, indent=1) + "\n")
            tmp.replace(path)

    def past_deadline(self):
        return self.deadline is not None and datetime.datetime.now(datetime.timezone.utc) >= self.deadline

    def run(self, run, jobs):
        folder, log = self.out / run["name"], self.out / f"{run['name']}.log"
        if self.past_deadline():
            print(f"records: {run['name']}: not started, past the deadline", flush=True)
            return
        if run["samples"] and folder.exists():  # keep a partial sample record until its rerun ends
            previous = self.out / f"{run['name']}.previous"
            shutil.rmtree(previous, ignore_errors=True)
            folder.rename(previous)
        cmd = command(run, self.out, jobs)
        started = datetime.datetime.now(datetime.timezone.utc)
        t0 = time.monotonic()
        stopped = False
        with open(log, "w") as f:
            f.write("$ " + shlex.join(cmd) + "\n")
            f.flush()
            try:
                proc = subprocess.Popen(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT, start_new_session=True)
            except OSError as e:  # signoff missing or not runnable: recorded, and the report fails it
                f.write(f"run: {e}\n")
                rc = 127
            else:
                with self.lock:
                    self.groups[run["name"]] = proc
                while True:
                    try:
                        rc = proc.wait(timeout=10)
                        break
                    except subprocess.TimeoutExpired:
                        if self.past_deadline() and not stopped:
                            stopped = True
                            os.killpg(proc.pid, signal.SIGTERM)  # signoff and the ngspice it started
                            time.sleep(5)
                            try:
                                os.killpg(proc.pid, signal.SIGKILL)
                            except ProcessLookupError:
                                pass
                with self.lock:
                    del self.groups[run["name"]]
        seconds = time.monotonic() - t0
        what = "stopped at the deadline" if stopped else f"exit {rc}"
        print(f"records: {run['name']}: {what}, {seconds:.0f} s", flush=True)
        with self.lock:
            self.manifest["runs"][run["name"]] = {
                **{k: run[k] for k in ("bench", "corner", "level", "at", "samples")},
                "folder": str(folder.relative_to(ROOT)), "log": str(log.relative_to(ROOT)),
                "command": shlex.join(cmd), "exit": rc, "stopped": stopped,
                "started_utc": started.strftime("%Y-%m-%d %H:%M:%S UTC"), "seconds": round(seconds, 1)}
            self.save(run["name"])


def deadline_of(text):
    if text is None:
        return None
    hh, mm = (int(x) for x in text.split(":"))
    now = datetime.datetime.now(datetime.timezone.utc)
    return now.replace(hour=hh, minute=mm, second=0, microsecond=0)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=4, help="ngspice runs at once (at most 4: the machine is shared)")
    ap.add_argument("--out", default="build/records", help="folder for the runs, relative to the project")
    ap.add_argument("--bench", nargs="+", default=["p1db", "twotone_sweep", "mm_record"],
                    choices=["p1db", "twotone_sweep", "mm_record"])
    ap.add_argument("--corners", default=",".join(CORNERS), help="corners of p1db and twotone_sweep")
    ap.add_argument("--only", nargs="*", default=None, help="run names to run (default: all planned)")
    ap.add_argument("--samples", type=int, default=MM_SAMPLES, help="mismatch samples of mm_record")
    ap.add_argument("--force", action="store_true", help="rerun runs that already hold a finished result")
    ap.add_argument("--deadline", default=None, metavar="HH:MM", help="UTC: start nothing after, stop what runs then")
    ap.add_argument("--list", action="store_true", help="print the plan and each run's state, run nothing")
    ap.add_argument("--command", default=None, help="the command to record (the Makefile gives its own)")
    a = ap.parse_args(argv)
    if not 1 <= a.jobs <= 4:
        raise SystemExit("run: --jobs must be 1 to 4")
    if a.samples < 2:
        raise SystemExit("run: --samples must be 2 or more")
    corners = [c for c in a.corners.split(",") if c]
    out = ROOT / a.out
    out.mkdir(parents=True, exist_ok=True)
    runs = plan(a.bench, corners, a.samples)
    if a.only is not None:
        unknown = set(a.only) - {r["name"] for r in runs}
        if unknown:
            raise SystemExit(f"run: no such run: {', '.join(sorted(unknown))}")
        runs = [r for r in runs if r["name"] in a.only]

    todo = []
    for r in runs:
        state = results.state(out / r["name"], r["bench"], r["samples"])
        if a.list:
            print(f"{r['name']}: {state}")
        if a.force or state != "finished":
            todo.append(r)
    if a.list:
        return 0

    manifest = {"config": CONFIG, "p1db_levels_dbm": P1DB_LEVELS, "sweep_levels_dbm": SWEEP_LEVELS,
                "corners": CORNERS, "mm_corner": MM_CORNER, "runs": {}}
    invocation = {
        "command": a.command or shlex.join(["python3", "records/run.py"] + (argv if argv is not None else sys.argv[1:])),
        "started_utc": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "jobs": a.jobs, "runs": [r["name"] for r in todo]}
    runner = Runner(out, manifest, invocation, deadline_of(a.deadline))
    runner.save()
    print(f"records: {len(todo)} of {len(runs)} runs to do ({len(runs) - len(todo)} finished already)", flush=True)

    # The longer two-tone runs first (about 190 s a run against 90 s), so the short ones fill in at the end.
    single = sorted((r for r in todo if not r["samples"]), key=lambda r: r["bench"] != "twotone_sweep")
    sampled = [r for r in todo if r["samples"]]
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        list(pool.map(lambda r: runner.run(r, 1), single))
    for r in sampled:  # alone, with every job slot: signoff runs its samples side by side
        runner.run(r, a.jobs)
    print(f"records: {len(todo)} runs in {time.monotonic() - t0:.0f} s; records/report.py judges them")
    return 0


if __name__ == "__main__":
    sys.exit(main())
