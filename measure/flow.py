"""Slack and routing violations of the controller's flow.

Reads the reports and metrics of one OpenROAD-flow-scripts run of the
controller (flow/run.sh):

    reports/6_corner_slack.rpt   worst setup and hold slack (ns) at each corner,
                                 lines `CORNER setup|hold SLACK`, written in the
                                 final report's session (flow/corner_slack.tcl)
    logs/6_report.json           the final report's metrics, whose
                                 finish__timing__setup__ws and __hold__ws must
                                 match the worst corner within 1 ps
    logs/5_2_route.json          detailed routing's metrics, whose
                                 detailedroute__route__drc_errors must match
    reports/5_route_drc.rpt      the violations listed by the detailed router

`python3 -m measure.flow --reports DIR --logs DIR` prints setup_slack_ns and
hold_slack_ns, each the worst over the corners (slow and fast unless
--corners says otherwise), and route_violations.
"""

import json
import math
import sys
from pathlib import Path

from measure import cli

CORNERS = ["slow", "fast"]
CHECKS = ["setup", "hold"]
METRIC_WS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
METRIC_DRC = "detailedroute__route__drc_errors"
AGREE_NS = 1e-3
UNTIMED_NS = 1e3


def _metrics(path):
    """Metrics of one flow step as a dict."""
    try:
        data = json.loads(cli.read_text(path))
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(data, dict):
        raise ValueError(f"{path}: not a JSON object")
    return data


def _metric(data, key, path):
    """One numeric metric; a missing key or a non-number fails."""
    if key not in data:
        raise ValueError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: {key} is not a finite number: {value!r}")
    return float(value)


def corner_slack(text, corners=CORNERS, path="corner slack"):
    """Slack by (corner, check) from the corner report; each pair exactly once."""
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 3 or fields[1] not in CHECKS:
            raise ValueError(f"{path}: line {number} is not `CORNER setup|hold SLACK`")
        corner, check, value = fields
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"{path}: line {number} has no number: {fields[2]!r}") from None
        if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
            raise ValueError(f"{path}: line {number}: {check} at {corner} is {fields[2]}, no timed path")
        if (corner, check) in slack:
            raise ValueError(f"{path}: line {number} repeats {check} at {corner}")
        slack[corner, check] = value
    missing = [f"{check} at {corner}" for corner in corners for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return slack


def worst(slack, corners=CORNERS):
    """Worst slack of each check over the corners, and the corner that sets it."""
    result = {}
    for check in CHECKS:
        corner = min(corners, key=lambda name: slack[name, check])
        result[check] = (slack[corner, check], corner)
    return result


def drc_count(text):
    """Violations in the detailed router's report, one `violation type:` line each."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def _main(argv):
    parser = cli.Parser(prog="measure.flow",
                        description="Worst slack over the corners and routing violations of a flow run.")
    parser.add_argument("--reports", required=True, help="the run's reports folder")
    parser.add_argument("--logs", required=True, help="the run's logs folder")
    parser.add_argument("--corners", nargs="+", default=CORNERS, help="corners to judge")
    parser.add_argument("--hold-margin", type=float, required=True,
                        help="HOLD_SLACK_MARGIN of the flow's configuration (ns), printed beside the hold slack")
    args = parser.parse_args(argv)
    reports, logs = cli.data_path(args.reports), cli.data_path(args.logs)

    # Worst slack over the corners, checked against the final metrics
    slack_path = reports / "6_corner_slack.rpt"
    slack = worst(corner_slack(cli.read_text(slack_path), args.corners, slack_path), args.corners)
    final_path = logs / "6_report.json"
    final = _metrics(final_path)
    for check, (value, corner) in slack.items():
        metric = _metric(final, METRIC_WS[check], final_path)
        if abs(metric - value) > AGREE_NS:
            raise ValueError(f"{final_path}: {METRIC_WS[check]} {metric:g} differs from "
                             f"{value:g} at {corner} in {slack_path.name}")

    # Violations left after detailed routing, by the metric and the report alike
    route_path = logs / "5_2_route.json"
    violations = _metric(_metrics(route_path), METRIC_DRC, route_path)
    if violations != int(violations) or violations < 0:
        raise ValueError(f"{route_path}: {METRIC_DRC} is not a count: {violations:g}")
    drc_path = reports / "5_route_drc.rpt"
    listed = drc_count(cli.read_text(drc_path))
    if listed != violations:
        raise ValueError(f"{drc_path}: lists {listed} violations, {METRIC_DRC} says {violations:g}")

    # The repair stops at the margin, so a hold slack equal to it is as measured, not a floor
    if not args.hold_margin >= 0:
        raise ValueError(f"hold margin {args.hold_margin:g} ns is not a non-negative number")
    figures = {"setup_slack_ns": slack["setup"][0], "hold_slack_ns": slack["hold"][0],
               "hold_margin_ns": args.hold_margin, "route_violations": violations}
    problems = []
    cli.emit(figures, problems)
    return problems


def main(argv=None):
    return cli.run("measure.flow", _main, argv)


if __name__ == "__main__":
    sys.exit(main())
