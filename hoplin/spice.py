"""Running ngspice for the command benches (bias, noise_shares, model): one deck, one log, every
failure raised.

ngspice can exit 0 after an error that voids the run (a missing vector, a failed operating point,
a time step too small), so the log is searched for its messages as well.
"""

import re
import subprocess
from pathlib import Path

from hoplin import measure

# ngspice's messages that void a run even when it exits 0.
FAILED = re.compile(r"(?im)^.*(\berror\b|no such vector|not found|singular matrix|timestep too small|"
                    r"source stepping failed|transient op|simulation\(s\) aborted|"
                    r"could not find|unknown (?:device|model|subckt)|is not defined).*$")


def run_deck(folder, name, deck_text, outputs=()):
    """Write deck_text to folder/NAME.sp, remove the old outputs (file names or glob patterns) and
    NAME.log, run ngspice there and return its log (also in folder/NAME.log). Fails on a
    non-zero exit or any message of FAILED."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck_text)
    for pattern in list(outputs) + [f"{name}.log"]:
        for old in folder.glob(pattern):
            old.unlink()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice exited {done.returncode} (see {folder / (name + '.log')})")
    bad = FAILED.search(log) or unconverged(log)
    if bad:
        raise measure.MeasureError(f"ngspice: {bad.group(0).strip()} (see {folder / (name + '.log')})")
    return log


# A failed gmin stepping is ngspice's first try at an operating point; the run stands only if a
# later stepping completed it (source stepping), before the next operating point begins.
_STEPPING = re.compile(r"(?im)^.*(gmin stepping failed|stepping completed|Starting dynamic gmin stepping).*$")


def unconverged(log):
    """The first 'gmin stepping failed' that no later 'stepping completed' follows (a match), or None."""
    pending = None
    for m in _STEPPING.finditer(log):
        text = m.group(1).lower()
        if "failed" in text:
            pending = pending or m
        elif "completed" in text:
            pending = None
        elif pending:  # a new operating point began with the last one unconverged
            return pending
    return pending


def mismatch_models(header):
    """Whether a corner header loads the kit's MOS mismatch models (signoff's header of a sample)."""
    text = Path(header).read_text()
    return bool(re.search(r"(?m)^\.lib\s+\S*cornerMOSlv\.lib\s+mos_\w+_mismatch\s*$", text))


def printed(log, name):
    """The one value that the log prints as `name = value` (ngspice's print); none or several fail."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log)
    if len(found) != 1:
        raise measure.MeasureError(f"{name}: printed {len(found)} times in the log, not once")
    try:
        return float(found[0])
    except ValueError:
        raise measure.MeasureError(f"{name}: {found[0]!r} is not a number") from None
