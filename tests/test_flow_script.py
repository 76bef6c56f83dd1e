import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
ReportError = flow_run.ReportError

REPORTS = {
    "reports/6_corner_slack.rpt": "flow_corner_slack.rpt",
    "logs/5_2_route.json": "flow_route.json",
    "reports/5_route_drc.rpt": "flow_route_drc.rpt",
    "results/6_final.sdc": "flow_final.sdc",
}


def work_folder(folder, **replaced):
    for report, case in REPORTS.items():
        case = replaced.get(Path(report).name, case)
        if case is None:
            continue
        (folder / report).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, folder / report)
    return folder


# corner slack

@pytest.mark.parametrize("case, setup, hold", [
    ("flow_corner_slack.rpt", 11995.97, 0.11),
    ("flow_corner_slack_swapped.rpt", 11995.97, 0.23),
    ("flow_corner_slack_negative.rpt", -0.37, -0.05),
], ids=["slow_setup_fast_hold", "fast_setup_slow_hold", "negative"])
def test_worst_slack_over_corners(case, setup, hold):
    assert flow_run.read_slacks(CASES / case) == (setup, hold)


def test_garbled_slack_fails():
    with pytest.raises(ReportError, match=r"flow_corner_slack_garbled.rpt:11: can't parse"):
        flow_run.read_slacks(CASES / "flow_corner_slack_garbled.rpt")


def test_missing_corner_fails():
    with pytest.raises(ReportError, match="no min slack for corner fast"):
        flow_run.read_slacks(CASES / "flow_corner_slack_no_fast_hold.rpt")


# routing

def test_route_violations_with_antennas():
    # 2 left by the router, and the net of the last antenna check
    assert flow_run.read_route(CASES / "flow_route.json", CASES / "flow_route_drc.rpt") == 3


def test_clean_route():
    assert flow_run.read_route(CASES / "flow_route_clean.json", CASES / "flow_route_drc_clean.rpt") == 0


def test_route_count_without_antenna_check_fails():
    with pytest.raises(ReportError, match="detailedroute__antenna__violating__nets"):
        flow_run.read_route(CASES / "flow_route_no_antenna.json", CASES / "flow_route_drc_clean.rpt")


def test_drc_report_that_disagrees_fails():
    with pytest.raises(ReportError, match="lists 0 violations"):
        flow_run.read_route(CASES / "flow_route.json", CASES / "flow_route_drc_clean.rpt")


# derate

@pytest.mark.parametrize("case, percent", [("flow_final.sdc", 5.0), ("flow_final_uneven.sdc", 3.0)])
def test_derate(case, percent):
    assert flow_run.read_derate(CASES / case) == percent


@pytest.mark.parametrize("case, message", [
    ("flow_final_no_late.sdc", "no set_timing_derate -late"),
    ("flow_final_garbled.sdc", r"flow_final_garbled.sdc:17: can't parse"),
    ("flow_constraint_copy.sdc", "not written by the timer"),
])
def test_bad_derate_fails(case, message):
    with pytest.raises(ReportError, match=message):
        flow_run.read_derate(CASES / case)


# the whole reading

def test_figures(tmp_path):
    figures = flow_run.read_figures(work_folder(tmp_path))
    assert figures == dict(setup_slack_ns=11995.97, hold_slack_ns=0.11, route_violations=3, derate_pct=5.0)


@pytest.mark.parametrize("report", [Path(name).name for name in REPORTS])
def test_missing_report_fails(tmp_path, report):
    with pytest.raises(ReportError, match=f"{report}: can't be read"):
        flow_run.read_figures(work_folder(tmp_path, **{report: None}))


def test_failed_flow_prints_no_figure(tmp_path):
    # a stand-in flow whose make fails, and one that succeeds but leaves no report
    for name, recipe in (("failing", "exit 3"), ("silent", "true")):
        flow = tmp_path / name
        flow.mkdir()
        (flow / "Makefile").write_text(f"finish:\n\t{recipe}\n")
        environment = dict(os.environ, FLOW_HOME=str(flow), PDK_ROOT=str(tmp_path), SIGNOFF_DIR=str(tmp_path / f"{name}_run"))
        done = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)
        assert done.returncode != 0
        assert done.stdout == ""
        assert ("flow.log" if name == "failing" else "6_corner_slack.rpt") in done.stderr
