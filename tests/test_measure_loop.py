"""Tests of the loop gain from two injections."""

import numpy as np
import pytest

from measure import loop
from figure_lines import run_figures

FREQ = np.logspace(3, 10, 141)
A0, POLE = 1000.0, 1e5
UGF = POLE * np.sqrt(A0 ** 2 - 1)
DELAY = 30.0 / (360.0 * UGF)


def one_pole_with_delay(freq=FREQ):
    """Loop gain of 60 dB, a pole at 100 kHz and 30 deg of delay at unity gain."""
    return A0 / (1 + 1j * freq / POLE) * np.exp(-2j * np.pi * freq * DELAY)


PM = 180.0 - np.degrees(np.arctan(UGF / POLE)) - 30.0


def injections(t, ratio):
    """v(a), v(b) and i(a to b) of the two runs for loop gain t and Z_A/Z_B = ratio."""
    a = t * (1 + ratio)
    v_b = -1.0 / (a + 1 + ratio)
    t_i = (a + 1) / ratio
    return v_b + 1.0, v_b, -t_i / (1 + t_i)


def rising_ratio(freq=FREQ):
    """Follower output against a gate: Z_A/Z_B grows with frequency."""
    return 0.01 + 1j * freq / 1e9


def test_combine_recovers_loop_gain_where_voltage_injection_alone_fails():
    t = one_pole_with_delay()
    v_a, v_b, i_ab = injections(t, rising_ratio())

    np.testing.assert_allclose(loop.combine(v_a, v_b, i_ab), t, rtol=1e-9)
    assert abs(-v_a[-1] / v_b[-1]) > 5 * abs(t[-1])


def test_margins_of_one_pole_with_delay():
    gain_db, ugf, pm = loop.margins(FREQ, one_pole_with_delay())

    assert gain_db == pytest.approx(20 * np.log10(A0 / np.sqrt(1 + 0.01 ** 2)), abs=1e-6)
    assert ugf == pytest.approx(UGF, rel=1e-3)
    assert pm == pytest.approx(PM, abs=0.05)
    assert PM == pytest.approx(60.06, abs=0.01)


# Three crossings of unity gain at 10^1.5, 10^3.5 (upward) and 10^5.5 Hz
STEPPED_FREQ = 10.0 ** np.arange(8)
STEPPED_DB = np.array([40, 20, -20, -20, 20, 20, -20, -40], dtype=float)


@pytest.mark.parametrize("phase, margin_at", [
    ([0, -110, -150, -110, -110, -90, -90, -120], "first"),
    ([0, -90, -90, -110, -110, -110, -150, -160], "last"),
])
def test_margins_take_least_over_crossings(phase, margin_at):
    t = 10 ** (STEPPED_DB / 20) * np.exp(1j * np.radians(phase))

    gain_db, ugf, pm = loop.margins(STEPPED_FREQ, t)
    assert gain_db == pytest.approx(40.0)
    assert ugf == pytest.approx(10 ** 5.5, rel=1e-9)
    assert pm == pytest.approx(50.0, abs=1e-9)


@pytest.mark.parametrize("t, message", [
    (-one_pole_with_delay(), "not the positive value of negative feedback"),
    (one_pole_with_delay() / 2000, "not above unity"),
    (one_pole_with_delay(FREQ / 1000), "the sweep ends before unity gain"),
])
def test_margins_fail_on_a_loop_they_cannot_judge(t, message):
    with pytest.raises(ValueError, match=message):
        loop.margins(FREQ, t)


def write_loop(path, freq, v_a, v_b, i_ab):
    with open(path, "w") as handle:
        for row in zip(freq, v_a, v_b, i_ab):
            fields = []
            for value in row[1:]:
                fields += [row[0], value.real, value.imag]
            handle.write(" ".join(f"{value:.12e}" for value in fields) + "\n")
    return path


def loop_file(tmp_path, name="refloop.txt"):
    t = one_pole_with_delay()
    return write_loop(tmp_path / name, FREQ, *injections(t, rising_ratio()))


def test_entry_prints_loop_figures(tmp_path, capsys):
    code, values, err = run_figures(loop.main, [str(loop_file(tmp_path))], capsys)

    assert code == 0, err
    assert values["loop_gain_lf_db"] == pytest.approx(60.0, abs=1e-3)
    assert values["loop_ugf_mhz"] == pytest.approx(UGF / 1e6, rel=1e-3)
    assert values["loop_pm_deg"] == pytest.approx(PM, abs=0.05)


def two_vectors(tmp_path):
    path = loop_file(tmp_path, "two.txt")
    path.write_text("".join(" ".join(line.split()[:6]) + "\n"
                            for line in path.read_text().splitlines()))
    return path


def non_numeric(tmp_path):
    path = loop_file(tmp_path, "text.txt")
    lines = path.read_text().splitlines(keepends=True)
    lines[2] = lines[2].replace("e+03", "x+03", 1)
    path.write_text("".join(lines))
    return path


def positive_feedback(tmp_path):
    t = -one_pole_with_delay()
    return write_loop(tmp_path / "positive.txt", FREQ, *injections(t, rising_ratio()))


@pytest.mark.parametrize("make, message", [
    (lambda tmp: tmp / "absent.txt", "absent.txt: file not found"),
    (two_vectors, "two.txt: 6 columns do not fit 3 complex"),
    (non_numeric, "text.txt: line 3 is not numeric"),
    (positive_feedback, "positive.txt: loop gain at 1000 Hz has phase"),
])
def test_entry_fails_on_bad_input(tmp_path, capsys, make, message):
    code, values, err = run_figures(loop.main, [str(make(tmp_path))], capsys)

    assert code == 1
    assert values == {}
    assert message in err and err.count("\n") == 1
