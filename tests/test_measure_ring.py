"""Tests of the common-mode ring measurement."""

import numpy as np
import pytest

from measure import ring
from figure_lines import run_figures

RING_HZ = 60e9


def uneven_time(stop=6.2e-9, seed=3):
    """Steps of 0.3 to 1.5 ps in a fixed random order, as ngspice's are uneven."""
    steps = np.random.default_rng(seed).uniform(0.3e-12, 1.5e-12, int(stop / 0.3e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def kicked(t, amplitude, tau):
    """A 5 mV recovery over 2 ns under a ring of the given amplitude and time constant (negative grows)."""
    recovery = 5e-3 * np.exp(-t / 2e-9)
    return recovery + amplitude * np.exp(-t / tau) * np.sin(2 * np.pi * RING_HZ * t)


def write(path, t, signals):
    rows = [" ".join(f"{x:.12e} {s[i]:.12e}" for s in signals for x in [t[i]]) for i in range(len(t))]
    path.write_text("\n".join(rows) + "\n")


def run_file(path, capsys):
    return run_figures(ring.main, [str(path)], capsys)


# A sustained ring reads about 1 under the recovery, and so fails a row that asks it to decay
def test_sustained_ring_reads_one(tmp_path, capsys):
    t = uneven_time()
    steady = kicked(t, 50e-6, np.inf)
    path = tmp_path / "ring.txt"
    write(path, t, [steady, steady, steady])

    code, values, err = run_file(path, capsys)
    assert code == 0, err
    assert values["cm_growth"] == pytest.approx(1.0, abs=0.03)
    assert values["ring_core_early_mv"] == pytest.approx(0.1, rel=0.03)


# Without the high-pass the recovery would dominate; with it a decaying ring reads its decay
@pytest.mark.parametrize("tau", [1.5e-9, 3e-9])
def test_decaying_ring_reads_its_decay(tmp_path, capsys, tau):
    t = uneven_time()
    decaying = kicked(t, 50e-6, tau)
    path = tmp_path / "ring.txt"
    write(path, t, [decaying, decaying, decaying])

    code, values, err = run_file(path, capsys)
    assert code == 0, err
    assert values["cm_growth"] == pytest.approx(np.exp(-5.3e-9 / tau), rel=0.1)


def test_growing_ring_reads_above_one(tmp_path, capsys):
    t = uneven_time()
    growing = kicked(t, 20e-6, -4e-9)
    path = tmp_path / "ring.txt"
    write(path, t, [growing, growing, growing])

    code, values, err = run_file(path, capsys)
    assert code == 0, err
    assert values["cm_growth"] == pytest.approx(np.exp(5.3e-9 / 4e-9), rel=0.1)


# The worst pair sets the figure, whichever column it is in
@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1), (1, 2, 0)])
def test_worst_pair_sets_the_figure(tmp_path, capsys, order):
    t = uneven_time()
    signals = [kicked(t, 50e-6, tau) for tau in (1e-9, 2e-9, np.inf)]
    path = tmp_path / "ring.txt"
    write(path, t, [signals[i] for i in order])

    code, values, err = run_file(path, capsys)
    assert code == 0, err
    assert values["cm_growth"] == pytest.approx(1.0, abs=0.03)
    worst = ["lca", "core", "drv"][order.index(2)]
    assert values[f"ring_{worst}_late_mv"] == pytest.approx(0.1, rel=0.03)


def test_recovery_alone_is_taken_out():
    t = uneven_time()
    times, passed = ring.high_pass(t, kicked(t, 0.0, np.inf), 100e-12)
    assert np.ptp(passed[times > 0.2e-9]) < 1e-6


@pytest.mark.parametrize("content, message", [
    (None, "file not found"),
    ("0 1e-3 0 1e-3 0\n", "columns do not fit"),
    ("0 1 0 1 0 1\n1e-12 x 1e-12 1 1e-12 1\n", "not numeric"),
])
def test_bad_input_fails(tmp_path, capsys, content, message):
    path = tmp_path / "ring.txt"
    if content is not None:
        path.write_text(content)

    code, values, err = run_file(path, capsys)
    assert code == 1
    assert values == {}
    assert message in err


def test_no_early_ring_fails(tmp_path, capsys):
    t = uneven_time()
    flat = np.zeros_like(t)
    path = tmp_path / "ring.txt"
    write(path, t, [flat, flat, flat])

    code, values, err = run_file(path, capsys)
    assert code == 1
    assert "no ring in the early window" in err


def test_short_record_fails(tmp_path, capsys):
    t = uneven_time(stop=3e-9)
    signal = kicked(t, 50e-6, np.inf)
    path = tmp_path / "ring.txt"
    write(path, t, [signal, signal, signal])

    code, values, err = run_file(path, capsys)
    assert code == 1
    assert "fewer than three points" in err
