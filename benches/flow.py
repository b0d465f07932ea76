# ----------------------------------------------------------------------------
# flow.py  routed slack and violations of the self-test
# ----------------------------------------------------------------------------
"""Runs flow/run.sh and prints the figures of its reports.

usage: python3 benches/flow.py [--read]
--read reads the reports of an earlier run in build/flow without running.
"""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
ROUTE_LOG = "logs/ihp-sg13g2/selftest/base/5_2_route.log"


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Timing report of one corner
# ----------------------------------------------------------------------------
def _number(text):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"no finite slack ({text}); paths are unconstrained")
    return value


def read_corner(text, corner):
    """Setup and hold slack (ns) of one corner's report."""
    lines = text.splitlines()
    if not lines or lines[0].strip() != f"corner {corner}":
        raise FlowError(f"report does not begin with 'corner {corner}'")
    if "check_setup clean" not in lines[1:2]:
        raise FlowError(f"timing set-up at {corner} is not clean: "
                        + " ".join(lines[1:4]))

    slack = {}
    for line in lines:
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if match:
            if match.group(1) in slack:
                raise FlowError(f"two 'worst slack {match.group(1)}' lines at {corner}")
            slack[match.group(1)] = _number(match.group(2))
    for kind in ("max", "min"):
        if kind not in slack:
            raise FlowError(f"no 'worst slack {kind}' line at {corner}")
    return slack["max"], slack["min"]


def worst(figures):
    """Smallest figure over the corners, with the corner that gave it."""
    if set(figures) != set(CORNERS):
        raise FlowError(f"corners {sorted(figures)}, expected {list(CORNERS)}")
    corner = min(figures, key=figures.get)
    return figures[corner], corner


# ----------------------------------------------------------------------------
# Detailed-route violations
# ----------------------------------------------------------------------------
def read_routing(log_text, drc_text):
    """Violations left by the detailed router.

    The last count in the router's log is the result, and the DRC report
    must list exactly that many.
    """
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.",
                        log_text)
    if not counts:
        raise FlowError("no violation count in the detailed-route log")
    if "DRT-0180" not in log_text:
        raise FlowError("detailed-route log has no post-processing line")
    count = int(counts[-1])
    listed = len(re.findall(r"(?m)^violation type:", drc_text))
    if listed != count:
        raise FlowError(f"route log gives {count} violations, DRC report lists {listed}")
    return count


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def _read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def figures(work):
    setup, hold = {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner] = read_corner(
            _read(work / f"timing_{corner}.rpt"), corner)
    violations = read_routing(_read(work / ROUTE_LOG), _read(work / "route_drc.rpt"))
    return setup, hold, violations


def main(argv):
    if "--read" not in argv:
        run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT)
        if run.returncode != 0:
            raise FlowError(f"flow/run.sh exited with {run.returncode}")

    setup, hold, violations = figures(WORK)

    out = os.environ.get("SIGNOFF_DIR")
    if out:
        for corner in CORNERS:
            shutil.copy(WORK / f"timing_{corner}.rpt", out)
        shutil.copy(WORK / "route_drc.rpt", out)

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {worst(setup)[0]:.4f}")
    print(f"hold_slack_ns = {worst(hold)[0]:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        sys.exit(1)
