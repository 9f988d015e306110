# ============================================================================
# spice.py  one ngspice batch run of a command bench's deck
# ============================================================================

import re
import subprocess

FAILURE = re.compile(r"(?i)\berror\b|failed|singular|timestep too small|transient op started")

# ngspice tries gmin stepping, then source stepping, for an operating point.
# A step that fails is only a warning when a later one converges; the
# transient fallback after them all gives no true operating point.
STEP = re.compile(r"(?i)^warning: (dynamic|true|spice3) gmin stepping failed$|^warning: source stepping failed$")


class SpiceError(RuntimeError):
    pass


def failures(log):
    """Lines of an ngspice log that void its run."""
    return [line for line in log.splitlines() if FAILURE.search(line) and not STEP.match(line.strip())]


def simulate(folder, name, text, limit):
    """Write NAME.sp in folder, run it and keep NAME.log; returns the log text."""
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, timeout=limit,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice ran past {limit} s") from None
    log.write_text(done.stdout)
    errors = failures(done.stdout)
    if done.returncode != 0 or errors:
        shown = errors[0] if errors else f"exit {done.returncode}"
        raise SpiceError(f"{name}: ngspice failed ({shown}), see {log}")
    return done.stdout
