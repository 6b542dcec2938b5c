"""Tests of the device-stress entry."""

from pathlib import Path

import numpy as np
import pytest

from measure import devstress
from tests.figure_lines import run_figures

CASES = Path(__file__).parent / "cases" / "devstress"


@pytest.fixture
def raws(tmp_path):
    """Three points of vdd, mid and the inner gate n1; run2 swings n1 to 2.4 V; short is cut."""
    t = np.array([0.0, 1e-9, 2e-9])
    base = {"time": t, "v(vdd)": np.array([2.0, 2.0, 1.0]), "v(mid)": np.array([0.5, 0.2, 0.1]),
            "v(xtop.xin.n1)": np.array([0.0, 1.9, 0.0])}
    write_raw(tmp_path / "run.raw", base, binary=False)
    write_raw(tmp_path / "run2.raw", dict(base, **{"v(xtop.xin.n1)": np.array([0.0, 2.4, 0.0])}), binary=False)
    text = (tmp_path / "run.raw").read_text().splitlines()
    (tmp_path / "short.raw").write_text("\n".join(text[:-2]) + "\n")
    return tmp_path


def args(kind, folder, *raw_names, deck="deck.sp"):
    return [kind, "--deck", str(CASES / deck)] + [str(folder / r) for r in raw_names]


def test_flatten_maps_ports_through_two_levels():
    devices = devstress.flatten(devstress.read_deck(CASES / "deck.sp"), ("sg13_lv_nmos", "sg13_lv_pmos"))
    nets = {d.path: d.nets for d in devices}
    assert nets == {"xtop.xm1": ["vdd", "mid", "0", "0"],
                    "xtop.xin.xm2": ["mid", "xtop.xin.n1", "0", "0"]}


def test_lv_worst_is_the_outer_drain(raws, capsys):
    code, figures, err = run_figures(devstress.main, args("lv", raws, "run.raw"), capsys)
    assert code == 0, err
    assert figures == {"lv_vmax_v": pytest.approx(2.0)}


def test_lv_worst_over_runs_in_both_orders(raws, capsys):
    for order in (("run.raw", "run2.raw"), ("run2.raw", "run.raw")):
        code, figures, err = run_figures(devstress.main, args("lv", raws, *order), capsys)
        assert code == 0, err
        assert figures["lv_vmax_v"] == pytest.approx(2.4)


def test_hbt_vce_keeps_its_sign(raws, capsys):
    code, figures, err = run_figures(devstress.main, args("hbt", raws, "run.raw"), capsys)
    assert code == 0, err
    assert figures["hbt_vmax_v"] == pytest.approx(1.8)


def test_truncated_raw_fails(raws, capsys):
    code, figures, err = run_figures(devstress.main, args("lv", raws, "short.raw"), capsys)
    assert code == 1 and not figures and "numbers" in err


def test_missing_raw_fails(raws, capsys):
    code, figures, err = run_figures(devstress.main, args("lv", raws, "absent.raw"), capsys)
    assert code == 1 and not figures


def test_unsaved_net_fails(raws, capsys):
    deck = raws / "other.sp"
    deck.write_text("* title\nXM9 vdd other 0 0 sg13_lv_nmos w=1u l=1u\n")
    code, figures, err = run_figures(devstress.main, ["lv", "--deck", str(deck), str(raws / "run.raw")], capsys)
    assert code == 1 and "other" in err


def write_raw(path, vectors, binary):
    """An ngspice raw file of real vectors, the first named time."""
    names = list(vectors)
    npts = len(vectors[names[0]])
    head = ["Title: device-stress test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {npts}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    data = np.column_stack([vectors[n] for n in names]).astype("<f8")
    if binary:
        path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())
    else:
        rows = []
        for k, row in enumerate(data):
            rows.append(f" {k}\t{row[0]:.12e}")
            rows += [f"\t{x:.12e}" for x in row[1:]]
        path.write_text("\n".join(head + ["Values:"] + rows) + "\n")


def test_binary_and_ascii_read_alike(tmp_path):
    vectors = {"time": np.array([0.0, 1e-9, 2e-9]), "v(a)": np.array([0.5, -1.25, 3.0])}
    write_raw(tmp_path / "a.raw", vectors, binary=False)
    write_raw(tmp_path / "b.raw", vectors, binary=True)
    for name in ("a.raw", "b.raw"):
        got = devstress.read_raw(tmp_path / name)
        assert list(got) == ["time", "a"]
        assert got["a"] == pytest.approx([0.5, -1.25, 3.0])


def test_binary_raw_cut_short_fails(tmp_path):
    write_raw(tmp_path / "b.raw", {"time": np.arange(4.0), "v(a)": np.arange(4.0)}, binary=True)
    (tmp_path / "c.raw").write_bytes((tmp_path / "b.raw").read_bytes()[:-8])
    with pytest.raises(ValueError, match="numbers"):
        devstress.read_raw(tmp_path / "c.raw")


def test_rated_interpolates_between_levels():
    assert devstress.rated([-6.0, -3.5, -1.0], [1.2, 1.3, 1.4], -3.0) == pytest.approx(1.32)
    assert devstress.rated([-6.0, -3.5, -1.0], [1.2, 1.3, 1.4], -5.0) == pytest.approx(1.24)
    assert devstress.rated([-6.0, -3.5, -1.0], [1.2, 1.3, 1.4], -7.0) == pytest.approx(1.2)
    assert devstress.rated([-6.0, -3.5, -1.0], [1.2, 1.3, 1.4], 0.0) == pytest.approx(1.4)
    with pytest.raises(ValueError):
        devstress.rated([-3.0, -6.0], [1.2, 1.3], -4.0)


def level_case(tmp_path, first, second):
    """Two HBTs; output swing 0.2, 0.4 and 0.8 V in three 2 ns levels."""
    (tmp_path / "deck.sp").write_text(f"* two HBTs\nXQ1 c1 0 0 0 npn13G2 Nx=1\nXQ2 c2 0 0 0 npn13G2 Nx=1\n")
    t = np.linspace(0, 6e-9, 601)
    swing = np.where(t <= 2e-9, 0.2, np.where(t <= 4e-9, 0.4, 0.8))
    out = 0.5 * swing * np.sin(2 * np.pi * 5e9 * t)
    write_raw(tmp_path / "s.raw", {"time": t, "v(rf_out)": out, "v(c1)": first, "v(c2)": second}, binary=True)
    return ["hbt", "--deck", str(tmp_path / "deck.sp"), str(tmp_path / "s.raw"),
            "--levels", "0.2e-9:2e-9,2.2e-9:4e-9,4.2e-9:6e-9", "--rated-dbm", "-3"]


def test_levels_pick_the_worst_device_in_both_orders(tmp_path, capsys):
    t = np.linspace(0, 6e-9, 601)
    low = np.where(t <= 2e-9, 1.0, np.where(t <= 4e-9, 1.1, 1.2))
    high = np.where(t <= 2e-9, 1.05, np.where(t <= 4e-9, 1.3, 1.25))
    expected_pout = [10 * np.log10(v ** 2 / 4 / 100 / 1e-3) for v in (0.2, 0.4, 0.8)]
    for first, second in ((low, high), (high, low)):
        code, figures, err = run_figures(devstress.main, level_case(tmp_path, first, second), capsys)
        assert code == 0, err
        assert [figures[f"pout{k}"] for k in (1, 2, 3)] == pytest.approx(expected_pout, abs=0.02)
        assert [figures[f"vce_lev{k}"] for k in (1, 2, 3)] == pytest.approx([1.05, 1.3, 1.25])
        # -3 dBm lies between levels 2 (-4.0 dBm) and 3 (+2.0 dBm)
        frac = (-3 - expected_pout[1]) / (expected_pout[2] - expected_pout[1])
        assert figures["vce_max_v"] == pytest.approx(1.3 + frac * (1.25 - 1.3), abs=2e-3)


def test_garbled_levels_fail(tmp_path, capsys):
    t = np.linspace(0, 6e-9, 601)
    argv = level_case(tmp_path, np.ones_like(t), np.ones_like(t))
    argv[-3] = "0.2e-9-2e-9"
    code, figures, err = run_figures(devstress.main, argv, capsys)
    assert code == 1 and not figures and "--levels" in err
