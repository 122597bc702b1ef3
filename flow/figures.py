# ---------------------------------------------------------------------------
# figures.py   Violations and worst slack of the SAR control layout
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
PLACE   = Path("sky130hd") / "quacol_sar" / "base"
LIMIT   = 1000.0


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

def route_violations(report, log):
    """DRC markers of the routed layout, checked against the router's last count."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.M)
    if not counts:
        raise FlowError("no violation count (DRT-0199) in the routing log")
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != int(counts[-1]):
        raise FlowError(f"the DRC report lists {listed} violations, the router counted {counts[-1]}")
    return listed


def antenna_violations(log):
    """Net and pin antenna violations from one check_antennas run."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", log, re.M)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError(f"expected one antenna count of each kind, found {len(nets)} and {len(pins)}")
    return int(nets[0]) + int(pins[0])


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

def worst_slack(log, kind):
    """Worst slack in ns of one corner's log, kind max (setup) or min (hold)."""
    values = re.findall(rf"^worst slack {kind} (\S+)\s*$", log, re.M)
    if len(values) != 1:
        raise FlowError(f"expected one worst slack {kind}, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError as error:
        raise FlowError(f"worst slack {kind} is not a number: {values[0]}") from error
    if not abs(value) < LIMIT:
        raise FlowError(f"worst slack {kind} of {value} ns means no path was timed")
    return value


def electrical_violations(log):
    """Slew and capacitance violations of one corner's log."""
    total = 0
    for name in ("slew", "cap"):
        values = re.findall(rf"^max {name} violation count (\d+)\s*$", log, re.M)
        if len(values) != 1:
            raise FlowError(f"expected one max {name} violation count, found {len(values)}")
        total += int(values[0])
    return total


def figures(work):
    """Figures of a flow run in the folder work, worst over the corners."""
    work = Path(work)
    logs = {corner: read(work / f"timing_{corner}.log") for corner in CORNERS}
    result = {
        "violations": route_violations(read(work / "reports" / PLACE / "5_route_drc.rpt"),
                                       read(work / "logs" / PLACE / "5_2_route.log"))
                      + antenna_violations(logs["slow"]),
        "electrical_violations": sum(electrical_violations(log) for log in logs.values()),
        "setup_slack_ns": min(worst_slack(log, "max") for log in logs.values()),
        "hold_slack_ns": min(worst_slack(log, "min") for log in logs.values()),
    }
    for corner, log in logs.items():
        result[f"setup_slack_{corner}_ns"] = worst_slack(log, "max")
        result[f"hold_slack_{corner}_ns"] = worst_slack(log, "min")
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py FLOW_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
