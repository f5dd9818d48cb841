#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = "ihp-sg13g2/encoder/base"
CORNERS = ("slow", "fast")
AGREEMENT_NS = 0.001  # the checks report rounds to 0.1 ps


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path, keys):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")

    values = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path} has no number for {key}")
        values[key] = value
    return values


def read_checks(path):
    slack = {}
    counts = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) == 3 and fields[0] in ("setup_slack_ns", "hold_slack_ns"):
                value = float(fields[2])
                if not math.isfinite(value):
                    raise ValueError
                slack[fields[0], fields[1]] = value
            elif len(fields) == 2 and fields[0] in ("unrouted_nets", "antenna_nets"):
                counts[fields[0]] = int(fields[1])
                if counts[fields[0]] < 0:
                    raise ValueError
            else:
                raise ValueError
        except ValueError:
            raise ReportError(f"{path}:{number}: cannot read '{line}'") from None

    for check in ("setup_slack_ns", "hold_slack_ns"):
        for corner in CORNERS:
            if (check, corner) not in slack:
                raise ReportError(f"{path} has no {check} at the {corner} corner")
    for count in ("unrouted_nets", "antenna_nets"):
        if count not in counts:
            raise ReportError(f"{path} has no {count}")
    return slack, counts


def count_drc(path):
    return len(re.findall(r"^\s*violation type:", read_text(path), re.M))


def measure(logs, reports):
    slack, counts = read_checks(reports / "6_final_checks.rpt")
    route = read_metrics(logs / "5_2_route.json", ["detailedroute__route__drc_errors"])
    finish = read_metrics(logs / "6_report.json",
                          ["finish__timing__setup__ws", "finish__timing__hold__ws"])

    drc = int(route["detailedroute__route__drc_errors"])
    listed = count_drc(reports / "5_route_drc.rpt")
    if listed != drc:
        raise ReportError(f"the router counts {drc} DRC errors and its report lists {listed}")

    figures = {}
    for check, metric in (("setup_slack_ns", "finish__timing__setup__ws"),
                          ("hold_slack_ns", "finish__timing__hold__ws")):
        figures[check] = min(slack[check, corner] for corner in CORNERS)
        if abs(figures[check] - finish[metric]) > AGREEMENT_NS:
            raise ReportError(f"worst {check} {figures[check]} by corner and "
                              f"{finish[metric]} in the final metrics disagree")

    figures["violations"] = drc + counts["antenna_nets"] + counts["unrouted_nets"]
    return slack, counts, drc, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="timing and routing figures of the encoder's flow")
    parser.add_argument("--logs", type=Path, default=ROOT / "build/flow/logs" / RUN)
    parser.add_argument("--reports", type=Path, default=ROOT / "build/flow/reports" / RUN)
    args = parser.parse_args(argv)

    try:
        slack, counts, drc, figures = measure(args.logs, args.reports)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slack['setup_slack_ns', corner]:.4f} ns, "
              f"hold slack {slack['hold_slack_ns', corner]:.4f} ns")
    print(f"routing: {drc} DRC errors, {counts['antenna_nets']} antenna nets, "
          f"{counts['unrouted_nets']} unrouted nets")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
