"""Tests of flow/figures.py on hand-written reports of a work area."""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("figures", os.path.join(ROOT, "flow", "figures.py"))
figures = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(figures)

ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {route}.
[INFO DRT-0198] Complete detail routing.
"""


def timing(corner, setup, hold, electrical=0, unannotated=0, problems=0):
    return (
        "Startpoint: pd (input port clocked by test)\n"
        f"corner {corner}: setup_slack_ns = {setup}\n"
        f"corner {corner}: hold_slack_ns = {hold}\n"
        f"corner {corner}: electrical_violations = {electrical}\n"
        f"corner {corner}: unannotated_drivers = {unannotated}\n"
        f"corner {corner}: constraint_problems = {problems}\n"
    )


def work_area(tmp_path, slow=None, fast=None, route=0, drc_report="", klayout="0\n", antenna=0, unrouted=0):
    """A work area as flow/flow.sh leaves it."""
    logs = tmp_path / "logs" / "sky130hd" / "needa_ctrl" / "base"
    reports = tmp_path / "reports" / "sky130hd" / "needa_ctrl" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(route=route))
    (reports / "5_route_drc.rpt").write_text(drc_report)
    (reports / "6_drc_count.rpt").write_text(klayout)
    (tmp_path / "routing.log").write_text(f"antenna_violations = {antenna}\nunrouted_nets = {unrouted}\n")
    (tmp_path / "timing_slow.log").write_text(slow if slow is not None else timing("slow", 2.5, 0.7))
    (tmp_path / "timing_fast.log").write_text(fast if fast is not None else timing("fast", 4.5, 0.1))
    return str(tmp_path)


def as_dict(work):
    return dict(figures.figures(work))


def test_clean_work_area(tmp_path):
    got = as_dict(work_area(tmp_path))
    assert got["setup_slack_ns"] == pytest.approx(2.5)
    assert got["hold_slack_ns"] == pytest.approx(0.1)
    assert got["violations"] == 0
    assert got["setup_slack_fast_ns"] == pytest.approx(4.5)
    assert got["hold_slack_slow_ns"] == pytest.approx(0.7)


@pytest.mark.parametrize("slow, fast, worst", [((-0.3, 0.2), (1.0, 0.05), (-0.3, 0.05)),
                                               ((1.0, 0.05), (-0.3, 0.2), (-0.3, 0.05))])
def test_worst_of_both_corners_in_either_order(tmp_path, slow, fast, worst):
    got = as_dict(work_area(tmp_path, slow=timing("slow", *slow), fast=timing("fast", *fast)))
    assert got["setup_slack_ns"] == pytest.approx(worst[0])
    assert got["hold_slack_ns"] == pytest.approx(worst[1])


def test_violations_add_up(tmp_path):
    report = "violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n"
    got = as_dict(work_area(tmp_path, route=2, drc_report=report, klayout="3\n", antenna=1, unrouted=4))
    assert got["route_drc_violations"] == 2
    assert got["violations"] == 2 + 3 + 1 + 4


def test_router_takes_its_last_count(tmp_path):
    assert as_dict(work_area(tmp_path, route=0))["route_drc_violations"] == 0


def test_router_report_longer_than_its_count(tmp_path):
    report = "violation type: Short\n" * 3
    assert as_dict(work_area(tmp_path, route=1, drc_report=report))["route_drc_violations"] == 3


@pytest.mark.parametrize("missing", ["routing.log", "timing_fast.log", "timing_slow.log",
                                     "logs/sky130hd/needa_ctrl/base/5_2_route.log",
                                     "reports/sky130hd/needa_ctrl/base/5_route_drc.rpt",
                                     "reports/sky130hd/needa_ctrl/base/6_drc_count.rpt"])
def test_missing_report_fails(tmp_path, missing):
    work = work_area(tmp_path)
    os.remove(os.path.join(work, missing))
    with pytest.raises(figures.FigureError):
        figures.figures(work)


@pytest.mark.parametrize("change", [
    {"slow": timing("slow", "nan", 0.7)},
    {"fast": timing("fast", 4.5, "") },
    {"fast": timing("fast", 4.5, 0.1) + "corner fast: hold_slack_ns = 0.3\n"},
    {"slow": timing("fast", 2.5, 0.7)},
    {"slow": timing("slow", 1e30, 0.7)},
    {"fast": timing("fast", 4.5, 0.1, unannotated=2)},
    {"slow": timing("slow", 2.5, 0.7, problems=1)},
    {"klayout": "many\n"},
    {"klayout": ""},
    {"antenna": "x"},
])
def test_garbled_or_failed_report_fails(tmp_path, change):
    with pytest.raises(figures.FigureError):
        figures.figures(work_area(tmp_path, **change))


def test_no_router_count_fails(tmp_path):
    work = work_area(tmp_path)
    log = os.path.join(work, "logs", "sky130hd", "needa_ctrl", "base", "5_2_route.log")
    with open(log, "w") as handle:
        handle.write("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(figures.FigureError):
        figures.figures(work)


def test_main_prints_and_fails(tmp_path, capsys):
    assert figures.main([work_area(tmp_path / "good")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["setup_slack_ns = 2.5000", "hold_slack_ns = 0.1000", "violations = 0"]
    assert figures.main([str(tmp_path / "empty")]) == 1
