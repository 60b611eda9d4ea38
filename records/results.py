"""Reading the records' run folders (records/run.py writes them, records/report.py reads them).

A run folder is signoff's --out folder: FOLDER/spec/BENCH/POINT/post.log holds the figures that
the bench's post script printed, one "name = number" a line; signoff runs the post script only
after a simulation that worked. A point's result is finished when every figure of its bench is
there exactly once and finite; anything else (no folder, no post.log, a figure missing, twice,
or not a number) is a RecordError with the reason, never a default value.
"""

import math
import re
from pathlib import Path


class RecordError(Exception):
    """A run's result is missing or garbled; the report lists the run as failed."""


FIGURES = {
    "p1db": ["p_in_dbm", "gain_db", "gain_first_db", "gain_second_db", "settle_db"],
    "twotone_sweep": ["p_tone_dbm", "fund_lower_dbv", "fund_upper_dbv", "im3_lower_dbv", "im3_upper_dbv",
                      "gain_db", "iip3_lower_dbm", "iip3_upper_dbm", "iip3_dbm"],
}
FIGURES["mm_record"] = FIGURES["twotone_sweep"]

# A sample that started and has no post.log: ngspice failed (signoff runs the post script only
# after a simulation that worked), or the sample was still running when the record was read or
# stopped.
NO_POST = "simulation started, no post.log: failed, or running or stopped"

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """{name: value} of the named figures in a post.log; each must appear once, as a finite number."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise RecordError(f"{path}: cannot read ({err.strerror})") from None
    found = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if m and m[1] in names:
            if m[1] in found:
                raise RecordError(f"{path}: {m[1]} printed twice")
            try:
                value = float(m[2])
            except ValueError:
                raise RecordError(f"{path}: {m[1]} = {m[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}: {m[1]} = {m[2]} is not finite")
            found[m[1]] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return found


def points(folder, bench):
    """The point folders of a run: {point name: path}."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise RecordError(f"{base}: no such folder (the run did not start, or signoff stopped before the bench)")
    return {p.name: p for p in sorted(base.iterdir()) if p.is_dir()}


def single(folder, bench):
    """The figures of a run of one point (p1db, twotone_sweep)."""
    found = points(folder, bench)
    if len(found) != 1:
        raise RecordError(f"{folder}: {len(found)} points of {bench}, expected 1")
    (point,) = found.values()
    return read_figures(point / "post.log", FIGURES[bench])


def samples(folder, bench, corner, count):
    """The sample record: ({k: figures} of the samples that finished, {k: reason} of the others),
    for k = 1..count (signoff's seed k). A sample with no folder at all is 'not run'."""
    if not Path(folder).exists():
        return {}, {k: "not run" for k in range(1, count + 1)}
    try:
        found = points(folder, bench)
    except RecordError as err:
        return {}, {k: str(err) for k in range(1, count + 1)}
    ok, bad = {}, {}
    for k in range(1, count + 1):
        point = found.get(f"{corner}_sample_{k}")
        if point is None:
            bad[k] = "not run"
            continue
        if not (point / "run.log").exists():
            bad[k] = "not run"
        elif not (point / "post.log").exists():
            bad[k] = NO_POST
        else:
            try:
                ok[k] = read_figures(point / "post.log", FIGURES[bench])
            except RecordError as err:
                bad[k] = str(err)
    return ok, bad


def state(folder, bench, count=None, corner="ss_hot"):
    """'finished', 'missing', 'partial: K of N samples' or 'failed: reason', for records/run.py."""
    if not Path(folder).exists():
        return "missing"
    if count:
        ok, _ = samples(folder, bench, corner, count)
        return "finished" if len(ok) == count else f"partial: {len(ok)} of {count} samples"
    try:
        single(folder, bench)
    except RecordError as err:
        return f"failed: {err}"
    return "finished"
