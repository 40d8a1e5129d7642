"""Figures of the seqflow bench, read from one finished ORFS run of ilogate_seq (flow/seqflow.sh).

    python3 -m ilogate.flow_report LOGS_DIR RESULTS_DIR

prints, one a line:

    setup_slack_ns = worst setup slack of the final report (finish__timing__setup__ws)
    hold_slack_ns = worst hold slack of the final report (finish__timing__hold__ws)
    route_violations = the detailed router's last DRC count plus its antenna-violating nets

from LOGS_DIR/6_report.json and LOGS_DIR/5_2_route.json (the flow's metrics). The final report
times the routed design on its extracted parasitics with every corner of CORNERS loaded, so each
slack is the worst over them; this module checks that 6_report.log read both the slow and the fast
Liberty and the constraints RESULTS_DIR/6_1_fill.sdc, and that these still carry the 5% derate,
early and late. A missing or unreadable file, a missing or non-numeric metric, a slack with
no constrained path behind it (OpenSTA's 1e30), a missing corner or derate is an error (exit 1):
no figure is printed then.
"""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SDC_NAME = "6_1_fill.sdc"
DERATES = {"early": 0.95, "late": 1.05}
# OpenSTA reports an unconstrained design's slack as about 1e30; a period is 6.25 ns.
SLACK_BOUND_NS = 1e3


class ReportError(Exception):
    pass


def read_metrics(path):
    """The JSON object of one ORFS metrics file."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from error
    if not isinstance(data, dict):
        raise ReportError(f"{path} holds no metrics object")
    return data


def metric(data, key, path):
    """One finite numeric metric; bools, strings and missing keys are errors."""
    if key not in data:
        raise ReportError(f"{path} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is not a number ({value!r})")
    return value


def check_log(log_path):
    """The final report's log must show each corner's Liberty read into its own corner, and the SDC."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"cannot read {log_path}: {error}") from error
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+\.lib\s*$", text, re.MULTILINE):
            raise ReportError(f"{log_path}: the final report did not read the {corner} corner's Liberty")
    if not re.search(rf"^read_sdc \S*/{re.escape(SDC_NAME)}\s*$", text, re.MULTILINE):
        raise ReportError(f"{log_path}: the final report did not read {SDC_NAME}")


def check_derates(sdc_path):
    """set_timing_derate -early 0.95 and -late 1.05, on cells and nets alike (no type option)."""
    try:
        text = Path(sdc_path).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"cannot read {sdc_path}: {error}") from error
    for kind, factor in DERATES.items():
        found = re.findall(rf"^\s*set_timing_derate\s+-{kind}\s+([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not found or any(abs(float(value) - factor) > 1e-6 for value in found):
            raise ReportError(f"{sdc_path}: no set_timing_derate -{kind} {factor} on cells and nets")


def figures(logs_dir, results_dir):
    """setup_slack_ns, hold_slack_ns and route_violations of one finished run."""
    logs_dir, results_dir = Path(logs_dir), Path(results_dir)
    check_log(logs_dir / "6_report.log")
    check_derates(results_dir / SDC_NAME)
    final_path = logs_dir / "6_report.json"
    final = read_metrics(final_path)
    result = {}
    for name, key in (("setup_slack_ns", "finish__timing__setup__ws"), ("hold_slack_ns", "finish__timing__hold__ws")):
        value = metric(final, key, final_path)
        if abs(value) > SLACK_BOUND_NS:
            raise ReportError(f"{final_path}: {key} = {value:g}: no constrained path")
        result[name] = value
    route_path = logs_dir / "5_2_route.json"
    route = read_metrics(route_path)
    violations = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        count = metric(route, key, route_path)
        if count < 0 or count != int(count):
            raise ReportError(f"{route_path}: {key} is not a count ({count!r})")
        violations += int(count)
    result["route_violations"] = violations
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m ilogate.flow_report LOGS_DIR RESULTS_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(*argv)
    except ReportError as error:
        print(f"seqflow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
