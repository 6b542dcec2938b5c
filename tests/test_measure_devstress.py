"""Tests of the device-stress entry."""

from pathlib import Path

import pytest

from measure import devstress
from tests.figure_lines import run_figures

CASES = Path(__file__).parent / "cases" / "devstress"


def args(kind, *raws, deck="deck.sp"):
    return [kind, "--deck", str(CASES / deck)] + [str(CASES / r) for r in raws]


def test_flatten_maps_ports_through_two_levels():
    devices = devstress.flatten(devstress.read_deck(CASES / "deck.sp"), ("sg13_lv_nmos", "sg13_lv_pmos"))
    nets = {d.path: d.nets for d in devices}
    assert nets == {"xtop.xm1": ["vdd", "mid", "0", "0"],
                    "xtop.xin.xm2": ["mid", "xtop.xin.n1", "0", "0"]}


def test_lv_worst_is_the_outer_drain(capsys):
    code, figures, err = run_figures(devstress.main, args("lv", "run.raw"), capsys)
    assert code == 0, err
    assert figures == {"lv_vmax_v": pytest.approx(2.0)}


def test_lv_worst_over_runs_in_both_orders(capsys):
    for order in (("run.raw", "run2.raw"), ("run2.raw", "run.raw")):
        code, figures, err = run_figures(devstress.main, args("lv", *order), capsys)
        assert code == 0, err
        assert figures["lv_vmax_v"] == pytest.approx(2.4)


def test_hbt_vce_keeps_its_sign(capsys):
    code, figures, err = run_figures(devstress.main, args("hbt", "run.raw"), capsys)
    assert code == 0, err
    assert figures["hbt_vmax_v"] == pytest.approx(1.8)


def test_truncated_raw_fails(capsys):
    code, figures, err = run_figures(devstress.main, args("lv", "short.raw"), capsys)
    assert code == 1 and not figures and "numbers" in err


def test_missing_raw_fails(capsys):
    code, figures, err = run_figures(devstress.main, args("lv", "absent.raw"), capsys)
    assert code == 1 and not figures


def test_unsaved_net_fails(tmp_path, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\nXM9 vdd other 0 0 sg13_lv_nmos w=1u l=1u\n")
    code, figures, err = run_figures(devstress.main, ["lv", "--deck", str(deck), str(CASES / "run.raw")], capsys)
    assert code == 1 and "other" in err
