# ----------------------------------------------------------------------------
# flow.py    Slack, routing violations and power of the sequencer flow
# ----------------------------------------------------------------------------

import json
import math
import re
import sys
from pathlib import Path

from bench_io import BenchDataError, report

CORNERS = ("slow", "cold", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
POWER_CORNER = "fast"
PERIOD_NS = 500.0
RUN = Path("sky130hd") / "bethall_sequencer" / "base"


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchDataError(f"cannot read {path}: {error.strerror}") from None


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchDataError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchDataError(f"{what} is not finite")
    return value


def slacks(text):
    """Worst setup and hold slack over the hot and cold slow corners and the fast one, in ns.

    Each line of the report is 'NAME CORNER VALUE'. OpenSTA gives a slack of
    about 1e30 when no path is constrained, so a slack beyond the period
    is taken as a missing check.
    """
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in SLACKS or words[1] not in CORNERS:
            raise BenchDataError(f"slack line is garbled: {line.strip()!r}")
        key = (words[0], words[1])
        if key in values:
            raise BenchDataError(f"{words[0]} at {words[1]} is given twice")
        value = number(words[2], f"{words[0]} at {words[1]}")
        if abs(value) > PERIOD_NS:
            raise BenchDataError(f"{words[0]} at {words[1]} is {value:g} ns, no path is constrained")
        values[key] = value

    missing = [f"{name} at {corner}" for name in SLACKS for corner in CORNERS if (name, corner) not in values]
    if missing:
        raise BenchDataError(f"no {', '.join(missing)}")
    return {name: min(values[(name, corner)] for corner in CORNERS) for name in SLACKS}


def power_uw(text):
    """Total power of OpenSTA's JSON power report, in uW."""
    try:
        total = json.loads(text)["Total"]["total"]
    except (ValueError, KeyError, TypeError):
        raise BenchDataError("power report has no total") from None
    watts = number(total, "total power")
    if watts <= 0:
        raise BenchDataError(f"total power is {watts:g} W")
    return 1e6 * watts


def route_violations(drc_report, metrics):
    """Detailed-route DRC violations plus antenna violations (nets).

    The count of the DRC report must agree with the router's own metric, so
    a truncated report cannot read as clean.
    """
    listed = len(re.findall(r"^\s*violation type:", drc_report, flags=re.MULTILINE))
    try:
        values = json.loads(metrics)
        drc = values["detailedroute__route__drc_errors"]
        antenna = values["detailedroute__antenna__violating__nets"]
    except (ValueError, KeyError, TypeError):
        raise BenchDataError("route metrics have no DRC or antenna count") from None
    if not all(isinstance(count, int) and count >= 0 for count in (drc, antenna)):
        raise BenchDataError(f"route metrics hold no counts (DRC {drc!r}, antenna {antenna!r})")
    if listed != drc:
        raise BenchDataError(f"the DRC report lists {listed} violations, the router counts {drc}")
    return drc + antenna


def figures(work):
    """Figures of one flow run in its ORFS work folder."""
    reports = Path(work) / "reports" / RUN
    logs = Path(work) / "logs" / RUN
    values = slacks(read(reports / "6_bethall.rpt"))
    values["route_violations"] = route_violations(read(reports / "5_route_drc.rpt"),
                                                  read(logs / "5_2_route.json"))
    values["power_uw"] = power_uw(read(reports / f"6_power_{POWER_CORNER}.json"))
    values["power_slow_uw"] = power_uw(read(reports / "6_power_slow.json"))
    return values


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: flow.py ORFS_WORK_FOLDER", file=sys.stderr)
        sys.exit(2)
    sys.exit(report("flow.py", lambda: figures(sys.argv[1])))
