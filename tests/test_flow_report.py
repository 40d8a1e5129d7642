"""The seqflow figures (ilogate.flow_report) on a known run, and on reports that must fail.

tests/cases/seqflow_met holds the metrics, the log lines and the SDC lines that the parser reads,
cut from the ORFS run of flow/seqflow.sh of 2026-12-24; seqflow_garbled is the same run with its
6_report.json cut short.
"""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ilogate import flow_report

CASES = Path(__file__).parent / "cases"
MET = CASES / "seqflow_met"


def copy_met(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(MET, folder)
    return folder


def edit_json(path, **changes):
    data = json.loads(path.read_text())
    for key, value in changes.items():
        if value is None:
            del data[key]
        else:
            data[key] = value
    path.write_text(json.dumps(data))


def test_known_run_gives_its_figures():
    values = flow_report.figures(MET, MET)
    assert values == {"setup_slack_ns": pytest.approx(0.947979), "hold_slack_ns": pytest.approx(0.126075),
                      "route_violations": 0}


def test_command_prints_one_figure_a_line():
    run = subprocess.run([sys.executable, "-m", "ilogate.flow_report", str(MET), str(MET)],
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0
    assert run.stdout.splitlines() == ["setup_slack_ns = 0.9480", "hold_slack_ns = 0.1261", "route_violations = 0"]


def test_drc_errors_and_antenna_nets_add_up(tmp_path):
    folder = copy_met(tmp_path)
    edit_json(folder / "5_2_route.json", **{"detailedroute__route__drc_errors": 3,
                                            "detailedroute__antenna__violating__nets": 2})
    assert flow_report.figures(folder, folder)["route_violations"] == 5


def test_negative_slack_is_passed_on(tmp_path):
    folder = copy_met(tmp_path)
    edit_json(folder / "6_report.json", finish__timing__hold__ws=-0.02)
    assert flow_report.figures(folder, folder)["hold_slack_ns"] == pytest.approx(-0.02)


def test_garbled_report_fails_and_prints_no_figure():
    garbled = CASES / "seqflow_garbled"
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(garbled, garbled)
    run = subprocess.run([sys.executable, "-m", "ilogate.flow_report", str(garbled), str(garbled)],
                         capture_output=True, text=True, check=False)
    assert run.returncode != 0
    assert run.stdout == ""


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json", "6_report.log", "6_1_fill.sdc"])
def test_missing_file_fails(tmp_path, name):
    folder = copy_met(tmp_path)
    (folder / name).unlink()
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(folder, folder)


@pytest.mark.parametrize("file, key, value", [
    ("6_report.json", "finish__timing__setup__ws", None),
    ("6_report.json", "finish__timing__hold__ws", "0.1"),
    ("6_report.json", "finish__timing__setup__ws", 1e30),
    ("5_2_route.json", "detailedroute__route__drc_errors", None),
    ("5_2_route.json", "detailedroute__antenna__violating__nets", 1.5),
])
def test_missing_or_bad_metric_fails(tmp_path, file, key, value):
    folder = copy_met(tmp_path)
    if value is None:
        edit_json(folder / file, **{key: None})
    else:
        edit_json(folder / file, **{key: value})
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(folder, folder)


def test_one_corner_only_fails(tmp_path):
    folder = copy_met(tmp_path)
    log = folder / "6_report.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "-corner fast" not in line))
    with pytest.raises(flow_report.ReportError, match="fast"):
        flow_report.figures(folder, folder)


def test_missing_derate_fails(tmp_path):
    folder = copy_met(tmp_path)
    sdc = folder / "6_1_fill.sdc"
    sdc.write_text(sdc.read_text().replace("set_timing_derate -late 1.0500", "set_timing_derate -late 1.0000"))
    with pytest.raises(flow_report.ReportError, match="late"):
        flow_report.figures(folder, folder)
