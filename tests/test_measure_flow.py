"""Tests of the flow's slack and routing-violation reader."""

import shutil
from pathlib import Path

import pytest

from measure import flow
from figure_lines import run_figures

CASES = Path(__file__).parent / "cases" / "flow"


def run_case(folder, capsys, margin="0.1"):
    return run_figures(flow.main, ["--reports", str(folder), "--logs", str(folder),
                                   "--hold-margin", margin], capsys)


# Worst setup at one corner and worst hold at the other, in both orders
@pytest.mark.parametrize("case, setup, hold, violations", [
    ("slow_setup", 1.5843, 0.1035, 0),
    ("fast_setup", 0.4380, 0.0472, 2),
])
def test_entry_prints_worst_over_corners(capsys, case, setup, hold, violations):
    code, values, err = run_case(CASES / case, capsys)

    assert code == 0, err
    assert values == {"setup_slack_ns": pytest.approx(setup, abs=1e-9),
                      "hold_slack_ns": pytest.approx(hold, abs=1e-9),
                      "hold_margin_ns": pytest.approx(0.1, abs=1e-12),
                      "route_violations": violations}


# The margin is printed as given, beside the hold slack, and a bad one fails
@pytest.mark.parametrize("margin, printed", [("0.05", 0.05), ("0.2", 0.2)])
def test_entry_prints_hold_margin(capsys, margin, printed):
    code, values, err = run_case(CASES / "slow_setup", capsys, margin)
    assert code == 0, err
    assert values["hold_margin_ns"] == pytest.approx(printed, abs=1e-12)
    assert values["hold_slack_ns"] == pytest.approx(0.1035, abs=1e-9)


@pytest.mark.parametrize("margin", ["-0.1", "nan"])
def test_entry_fails_on_bad_margin(capsys, margin):
    code, values, err = run_case(CASES / "slow_setup", capsys, margin)
    assert code == 1
    assert values == {}
    assert "hold margin" in err


def test_worst_names_its_corner():
    slack = flow.corner_slack((CASES / "fast_setup" / "6_corner_slack.rpt").read_text())

    assert flow.worst(slack) == {"setup": (0.4380, "fast"), "hold": (0.0472, "slow")}


def copy_case(tmp_path, case="slow_setup"):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    return folder


def edit(folder, name, old, new):
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("change, message", [
    (lambda f: (f / "6_corner_slack.rpt").unlink(), "6_corner_slack.rpt: file not found"),
    (lambda f: (f / "6_report.json").unlink(), "6_report.json: file not found"),
    (lambda f: (f / "5_2_route.json").unlink(), "5_2_route.json: file not found"),
    (lambda f: (f / "5_route_drc.rpt").unlink(), "5_route_drc.rpt: file not found"),
    (lambda f: edit(f, "6_corner_slack.rpt", "fast hold 0.1035\n", ""), "no hold at fast"),
    (lambda f: edit(f, "6_corner_slack.rpt", "0.1035", "0.1O35"), "line 5 has no number: '0.1O35'"),
    (lambda f: edit(f, "6_corner_slack.rpt", "slow hold", "slow hold:"), "line 3 is not `CORNER"),
    (lambda f: edit(f, "6_corner_slack.rpt", "2.3609", "1e+30"), "setup at fast is 1e+30, no timed path"),
    (lambda f: edit(f, "6_corner_slack.rpt", "fast hold", "slow hold"), "line 5 repeats hold at slow"),
    (lambda f: edit(f, "6_report.json", '"finish__timing__hold__ws": 0.103471,\n', ""),
     "no finish__timing__hold__ws"),
    (lambda f: edit(f, "6_report.json", "0.103471", "0.186600"), "differs from 0.1035 at fast"),
    (lambda f: edit(f, "6_report.json", "1.58425", '"1.58425"'), "setup__ws is not a finite number"),
    (lambda f: edit(f, "5_2_route.json", '"detailedroute__route__drc_errors": 0,\n', ""),
     "no detailedroute__route__drc_errors"),
    (lambda f: edit(f, "5_2_route.json", '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 0x'),
     "5_2_route.json: not JSON"),
    (lambda f: (f / "5_route_drc.rpt").write_text("violation type: Short\n"), "lists 1 violations"),
])
def test_entry_fails_on_bad_input(tmp_path, capsys, change, message):
    folder = copy_case(tmp_path)
    change(folder)

    code, values, err = run_case(folder, capsys)
    assert code == 1
    assert values == {}
    assert message in err and err.count("\n") == 1
