# ------------------------------------------------------------------------------------------
# seq_figures.py : slack and violations of the routed sequencer
# ------------------------------------------------------------------------------------------
"""Reads the detailed router's DRC report and metrics and one seq_sta.tcl log for each corner,
and prints setup_slack_ns and hold_slack_ns (the worst corner), violations (DRC markers,
antenna violations and unrouted nets) and each corner's figures. Any figure that can't be read
is an error, and nothing is printed.

    python3 flow/seq_figures.py DRC_REPORT ROUTE_METRICS slow=LOG fast=LOG"""

import json
import math
import sys
from pathlib import Path

FIGURES = ("setup_slack_ns", "hold_slack_ns", "antenna_violations", "unrouted_nets")
COUNTS = ("antenna_violations", "unrouted_nets")


def read_session(text):
    """The 'figure NAME VALUE' lines of one timing session, each name exactly once."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "figure":
            continue
        if len(words) != 3 or words[1] not in FIGURES or words[1] in found:
            raise ValueError(f"unparsed figure line: {line!r}")
        value = float(words[2])
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ValueError(f"{words[1]} is {words[2]}: nothing was timed")
        if words[1] in COUNTS and (value != int(value) or value < 0):
            raise ValueError(f"{words[1]} is not a count: {words[2]}")
        found[words[1]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the session's log")
    return found


def count_drc(text):
    """Markers in a detailed-routing DRC report: a 'violation type:' line, then indented details.
    The router leaves the report empty when it is clean."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise ValueError(f"unparsed DRC report line: {line!r}")
    return count


def route_drc(report, metrics):
    """Markers in the report, which must agree with the router's own final count."""
    count = count_drc(report)
    final = json.loads(metrics)["detailedroute__route__drc_errors"]
    if final != count:
        raise ValueError(f"the DRC report holds {count} markers, the router counted {final}")
    return count


def figures(report, metrics, sessions):
    """The printed figures from the DRC report, the route metrics and {corner: log text}."""
    if not sessions:
        raise ValueError("no timing session")
    read = {corner: read_session(text) for corner, text in sessions.items()}
    out = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        out[name] = min(values[name] for values in read.values())
    drc = route_drc(report, metrics)
    antenna = max(int(values["antenna_violations"]) for values in read.values())
    unrouted = max(int(values["unrouted_nets"]) for values in read.values())
    out["violations"] = drc + antenna + unrouted
    out["drc_violations"] = drc
    out["antenna_violations"] = antenna
    out["unrouted_nets"] = unrouted
    for corner, values in read.items():
        out[f"setup_slack_{corner}_ns"] = values["setup_slack_ns"]
        out[f"hold_slack_{corner}_ns"] = values["hold_slack_ns"]
    return out


def main(argv):
    if len(argv) < 4 or not all("=" in arg for arg in argv[3:]):
        raise SystemExit(__doc__.split("\n\n")[-1].strip())
    try:
        report, metrics = (Path(path).read_text() for path in argv[1:3])
        sessions = {corner: Path(path).read_text() for corner, path in (arg.split("=", 1) for arg in argv[3:])}
        out = figures(report, metrics, sessions)
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"seq_figures: {error!r}")
    for name, value in out.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
