import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from measure.flow import FlowReportError, figures, main

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow"
REPORTS = ("5_route_drc.rpt", "5_2_route.json", "6_finish_corners.rpt", "6_report.json")


def case(tmp_path, over=None):
    """A folder holding known/, with the files of the case `over` laid over it."""
    folder = tmp_path / "reports"
    shutil.copytree(CASE / "known", folder)
    if over:
        for path in (CASE / over).iterdir():
            shutil.copy(path, folder / path.name)
    return folder


def printed(folder, capsys):
    status = main([str(folder)])
    out, err = capsys.readouterr()
    return status, out, err


def test_known_reports_give_known_figures(tmp_path):
    assert dict(figures(case(tmp_path))) == {
        "route_violations": 0,
        "setup_slack_ns": 55.1124,
        "hold_slack_ns": 0.1157,
        "setup_slack_slow_ns": 55.1124,
        "setup_slack_fast_ns": 55.6702,
        "hold_slack_slow_ns": 0.344,
        "hold_slack_fast_ns": 0.1157,
        "cells": 100,
        "cell_area_um2": 1573.08,
    }


def test_printed_lines(tmp_path, capsys):
    status, out, _ = printed(case(tmp_path), capsys)
    assert status == 0
    assert out.splitlines()[:3] == ["route_violations = 0", "setup_slack_ns = 55.1124", "hold_slack_ns = 0.1157"]


def test_reports_and_logs_in_two_folders(tmp_path):
    reports = case(tmp_path)
    logs = tmp_path / "logs"
    logs.mkdir()
    for name in ("5_2_route.json", "6_report.json"):
        (reports / name).rename(logs / name)
    assert dict(figures(reports, logs))["hold_slack_ns"] == 0.1157


def test_route_violations_are_counted(tmp_path):
    assert dict(figures(case(tmp_path, "violations")))["route_violations"] == 2


def test_negative_slack_comes_out_negative(tmp_path, capsys):
    result = dict(figures(case(tmp_path, "violated")))
    assert result["setup_slack_ns"] == -0.1876
    assert result["hold_slack_ns"] == -0.1343
    assert result["setup_slack_slow_ns"] == -0.1876
    assert result["hold_slack_fast_ns"] == -0.1343
    status, out, _ = printed(case(tmp_path / "again", "violated"), capsys)
    assert status == 0 and "setup_slack_ns = -0.1876" in out.splitlines()


def sections(text):
    """The corner report cut into its sections, each starting at its row of '='."""
    return [part for part in re.split(r"(?=\n=+\n)", text) if part]


@pytest.mark.parametrize("over", [None, "violated"])
def test_fast_sections_first_give_the_same_worst(tmp_path, over):
    folder = case(tmp_path, over)
    report = folder / "6_finish_corners.rpt"
    before = dict(figures(folder))
    slow_max, slow_min, fast_max, fast_min = sections(report.read_text())
    report.write_text(fast_max + fast_min + slow_max + slow_min)
    assert dict(figures(folder)) == before


@pytest.mark.parametrize("over", [None, "violated"])
def test_worst_is_picked_whichever_corner_holds_it(tmp_path, over):
    folder = case(tmp_path, over)
    report = folder / "6_finish_corners.rpt"
    before = dict(figures(folder))
    swapped = report.read_text().replace("-scenes slow", "-scenes TMP").replace("-scenes fast", "-scenes slow")
    report.write_text(swapped.replace("-scenes TMP", "-scenes fast"))
    after = dict(figures(folder))
    # the worst over both corners stays; now the other corner holds it
    assert after["setup_slack_ns"] == before["setup_slack_ns"] == after["setup_slack_fast_ns"]
    assert after["hold_slack_ns"] == before["hold_slack_ns"] == after["hold_slack_slow_ns"]


@pytest.mark.parametrize("name", REPORTS)
def test_missing_report_fails_and_prints_no_figure(tmp_path, capsys, name):
    folder = case(tmp_path)
    (folder / name).unlink()
    status, out, err = printed(folder, capsys)
    assert status != 0
    assert out == ""
    assert name in err


@pytest.mark.parametrize(
    "name, text",
    [
        ("6_finish_corners.rpt", "worst slack max 55.11\n"),
        ("6_finish_corners.rpt", ""),
        ("5_route_drc.rpt", "violation count 0\n"),
        ("5_route_drc.rpt", "\tsrcs: net:_21_ net:_22_\n"),
        ("5_2_route.json", "{\"detailedroute__route__drc_errors\": \"none\"}\n"),
        ("5_2_route.json", "not json\n"),
        ("6_report.json", "{}\n"),
    ],
)
def test_unparseable_report_fails_and_prints_no_figure(tmp_path, capsys, name, text):
    folder = case(tmp_path)
    (folder / name).write_text(text)
    status, out, err = printed(folder, capsys)
    assert status != 0
    assert out == ""
    assert "measure error" in err


def test_section_without_paths_fails(tmp_path):
    folder = case(tmp_path)
    report = folder / "6_finish_corners.rpt"
    slow_max, slow_min, fast_max, fast_min = sections(report.read_text())
    hold_header = fast_min.split("Group")[0]
    report.write_text(slow_max + slow_min + fast_max + hold_header + "No paths found.\n")
    with pytest.raises(FlowReportError, match="unread line"):
        figures(folder)


def test_a_missing_corner_fails(tmp_path):
    folder = case(tmp_path)
    report = folder / "6_finish_corners.rpt"
    slow_max, slow_min, _, _ = sections(report.read_text())
    report.write_text(slow_max + slow_min)
    with pytest.raises(FlowReportError, match="fast corner"):
        figures(folder)


def test_drc_report_and_metrics_must_agree(tmp_path):
    folder = case(tmp_path)
    shutil.copy(CASE / "violations" / "5_route_drc.rpt", folder / "5_route_drc.rpt")
    with pytest.raises(FlowReportError, match="lists 2 violations"):
        figures(folder)


def test_corner_report_and_final_metrics_must_agree(tmp_path):
    folder = case(tmp_path)
    metrics = json.loads((folder / "6_report.json").read_text())
    metrics["finish__timing__hold__ws"] = 0.344
    (folder / "6_report.json").write_text(json.dumps(metrics))
    with pytest.raises(FlowReportError, match="hold slack"):
        figures(folder)


def fake_flow(tmp_path, recipe):
    """A stand-in FLOW_HOME whose Makefile's finish target runs recipe."""
    home = tmp_path / "fake_orfs"
    home.mkdir()
    (home / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    return home


def run_script(tmp_path, home):
    env = dict(os.environ, FLOW_HOME=str(home))
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run(
        ["bash", str(ROOT / "flow" / "run.sh"), str(tmp_path / "out")],
        capture_output=True, text=True, env=env, cwd=ROOT,
    )


@pytest.mark.skipif(shutil.which("make") is None, reason="needs make")
@pytest.mark.parametrize("recipe, message", [
    ("@echo step failed; exit 3", "step failed"),
    ("@true", "measure error"),
], ids=["a flow step fails", "the flow leaves no report"])
def test_script_fails_without_figures(tmp_path, recipe, message):
    result = run_script(tmp_path, fake_flow(tmp_path, recipe))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


@pytest.mark.skipif(shutil.which("make") is None, reason="needs make")
def test_script_prints_the_figures_of_the_reports_it_finds(tmp_path):
    base = "$(WORK_HOME)/{}/ihp-sg13g2/cal_sar/base"
    copy = " && ".join(
        [f"mkdir -p {base.format('reports')} {base.format('logs')}"]
        + [f"cp {CASE / 'known' / name} {base.format('reports')}/" for name in ("5_route_drc.rpt", "6_finish_corners.rpt")]
        + [f"cp {CASE / 'known' / name} {base.format('logs')}/" for name in ("5_2_route.json", "6_report.json")]
    )
    result = run_script(tmp_path, fake_flow(tmp_path, copy))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:3] == ["route_violations = 0", "setup_slack_ns = 55.1124", "hold_slack_ns = 0.1157"]
