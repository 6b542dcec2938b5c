"""Tests of the transient phase measurement."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import transient
from measure.phasor import read_wrdata
from measure.transient import periodic_windows, phasor, step_phase_errors
from figure_lines import run_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
F = 42.5e9
CODE_TIME = 200e-12
WIDTH = 100e-12
GUARD = 20e-12



def uneven_time(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.2, 1.0, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_phasor_of_known_cosine():
    t = uneven_time(1e-9, 2e-12)
    v = 0.3 * np.cos(2 * np.pi * F * t + np.radians(40)) + 0.1

    a = phasor(t, v, F, 0.2e-9, 0.9e-9)
    assert abs(a - 0.3 * np.exp(1j * np.radians(40))) < 1e-9


def test_phasor_of_sine_lags_by_90():
    t = uneven_time(1e-9, 2e-12)

    a = phasor(t, np.sin(2 * np.pi * F * t), F, 0.1e-9, 0.5e-9)
    assert np.degrees(np.angle(a)) == pytest.approx(-90.0, abs=1e-6)
    assert abs(a) == pytest.approx(1.0, abs=1e-9)


def test_phasor_rejects_harmonics_over_whole_periods():
    t = uneven_time(1e-9, 1e-12)
    v = (0.3 * np.cos(2 * np.pi * F * t + 0.5) + 0.1 * np.cos(4 * np.pi * F * t + 1.0)
         + 0.05 * np.cos(6 * np.pi * F * t))

    a = phasor(t, v, F, 0.1e-9, 0.1e-9 + 10 / F)
    assert abs(a - 0.3 * np.exp(0.5j)) < 2e-3


def test_phasor_of_ngspice_rc():
    time, vectors = read_wrdata(CASES / "rc_tran.txt", ["out", "mid"], complex_=False)

    out = phasor(time, vectors["out"], 1e6, 3e-6, 6e-6)
    mid = phasor(time, vectors["mid"], 1e6, 3e-6, 6e-6)
    assert np.degrees(np.angle(out)) == pytest.approx(-90 - 45, abs=0.1)
    assert np.degrees(np.angle(mid)) == pytest.approx(-90 - np.degrees(np.arctan(2)), abs=0.1)
    assert abs(out) == pytest.approx(np.sqrt(0.5), abs=2e-3)
    assert abs(mid) == pytest.approx(np.sqrt(0.2), abs=2e-3)


@pytest.mark.parametrize("start, stop, message", [
    (0.2e-9, 0.21e-9, "shorter than one period"),
    (0.5e-9, 1.5e-9, "outside the data"),
])
def test_phasor_bad_window_fails(start, stop, message):
    t = uneven_time(1e-9, 2e-12)

    with pytest.raises(ValueError, match=message):
        phasor(t, np.cos(2 * np.pi * F * t), F, start, stop)


def test_phasor_sparse_or_unordered_time_fails():
    t = np.linspace(0, 1e-9, 200)
    with pytest.raises(ValueError, match="time step above"):
        phasor(t, np.cos(2 * np.pi * F * t), F, 0.1e-9, 0.9e-9)

    t = uneven_time(1e-9, 2e-12)[::-1]
    with pytest.raises(ValueError, match="not increasing"):
        phasor(t, np.cos(2 * np.pi * F * t), F, 0.1e-9, 0.9e-9)


def codes_waveform(errors, ref_phase=70.0, amplitudes=None):
    """16 codes of CODE_TIME, code k at k * 22.5 deg plus its error from the reference."""
    t = uneven_time(16 * CODE_TIME, 1e-12)
    code = np.minimum((t // CODE_TIME).astype(int), 15)
    if amplitudes is None:
        amplitudes = np.full(16, 0.1)
    phase = np.radians(ref_phase + 22.5 * code + np.asarray(errors)[code])
    vout = amplitudes[code] * np.cos(2 * np.pi * F * t + phase)
    vref = 0.5 * np.cos(2 * np.pi * F * t + np.radians(ref_phase)) + 0.6
    return t, vout, vref


def windows():
    return periodic_windows(CODE_TIME, 0.0, WIDTH, GUARD)


def test_periodic_windows():
    found = windows()

    assert len(found) == 16
    assert found[0] == pytest.approx((80e-12, 180e-12))
    assert found[15] == pytest.approx((3080e-12, 3180e-12))
    with pytest.raises(ValueError, match="fit inside"):
        periodic_windows(CODE_TIME, 0.0, 190e-12, 20e-12)


def test_three_degrees_on_code_5():
    errors = np.zeros(16)
    errors[5] = 3.0

    found, worst = step_phase_errors(*codes_waveform(errors), F, windows())
    assert found[5] == pytest.approx(3.0, abs=1e-6)
    assert np.max(np.abs(np.delete(found, 5))) < 1e-6
    assert worst == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("early, late", [(-4.0, 3.0), (3.0, -4.0)])
def test_worst_code_error_in_both_orders(early, late):
    errors = np.zeros(16)
    errors[2], errors[14] = early, late

    found, worst = step_phase_errors(*codes_waveform(errors), F, windows())
    assert found[2] == pytest.approx(early, abs=1e-6)
    assert found[14] == pytest.approx(late, abs=1e-6)
    assert worst == pytest.approx(4.0, abs=1e-6)


def test_wrong_window_count_fails():
    with pytest.raises(ValueError, match="15 windows where 16"):
        step_phase_errors(*codes_waveform(np.zeros(16)), F, windows()[:15])


def write_main(path, t, vout, vref):
    rows = np.column_stack((t, vout, t, vref))
    np.savetxt(path, rows, fmt="%.9e")
    return path


def run_entry(argv, capsys):
    return run_figures(transient.main, argv, capsys)


def main_file(tmp_path):
    errors = np.zeros(16)
    errors[0], errors[9], errors[15] = 1.0, -2.0, 5.0
    amplitudes = 0.05 + 0.01 * np.arange(16)
    return write_main(tmp_path / "main.txt", *codes_waveform(errors, 70.0, amplitudes))


def check_main_figures(values):
    assert values["phase_err_max_deg"] == pytest.approx(4.0, abs=1e-4)
    assert values["code_err_deg_0"] == pytest.approx(0.0, abs=1e-4)
    assert values["code_err_deg_9"] == pytest.approx(-3.0, abs=1e-4)
    assert values["code_err_deg_15"] == pytest.approx(4.0, abs=1e-4)
    assert values["code_amp_mv_0"] == pytest.approx(50.0, abs=1e-3)
    assert values["code_amp_mv_15"] == pytest.approx(200.0, abs=1e-3)
    assert len(values) == 1 + 16 + 16


def test_entry_with_period(tmp_path, capsys):
    argv = [str(main_file(tmp_path)), "--freq", "42.5e9", "--period", "200e-12",
            "--width", "100e-12", "--guard", "20e-12"]

    code, values, err = run_entry(argv, capsys)
    assert code == 0, err
    check_main_figures(values)


def test_entry_with_windows_as_module(tmp_path):
    pairs = [f"{float(start)!r}:{float(stop)!r}" for start, stop in windows()]
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}

    result = subprocess.run([sys.executable, "-m", "measure.transient", str(main_file(tmp_path)),
                             "--freq", "42.5e9", "--windows", *pairs],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    check_main_figures({name: float(value) for name, value in values.items()})


def garbled(tmp_path):
    path = main_file(tmp_path)
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")
    return [str(path), "--period", "200e-12", "--width", "100e-12"]


@pytest.mark.parametrize("make, message", [
    (lambda tmp: [str(tmp / "absent.txt"), "--period", "200e-12", "--width", "1e-10"],
     "absent.txt: file not found"),
    (garbled, "main.txt: line 11 is not numeric"),
    (lambda tmp: [str(main_file(tmp)), "--windows", "1e-10:2e-10"],
     "1 windows where 16 codes"),
    (lambda tmp: [str(main_file(tmp))], "give either --windows or --period"),
    (lambda tmp: [str(main_file(tmp)), "--period", "250e-12", "--width", "100e-12"],
     "main.txt: window"),
])
def test_entry_fails_on_bad_input(tmp_path, capsys, make, message):
    code, values, err = run_entry([*make(tmp_path), "--freq", "42.5e9"], capsys)

    assert code == 1
    assert values == {}
    assert message in err and err.count("\n") == 1


def drifting_waveform(ramps):
    """16 codes whose phase moves linearly by ramps[k] degrees across each window."""
    t = uneven_time(16 * CODE_TIME, 1e-12, seed=4)
    code = np.minimum((t // CODE_TIME).astype(int), 15)
    starts = np.array([start for start, _ in windows()])
    fraction = (t - starts[code]) / WIDTH
    phase = np.radians(70.0 + 22.5 * code + np.asarray(ramps)[code] * fraction)
    vout = 0.1 * np.cos(2 * np.pi * F * t + phase)
    vref = 0.5 * np.cos(2 * np.pi * F * t + np.radians(70.0))
    return t, vout, vref


# A linear ramp of D across a window moves its second half by D/2 against its first
@pytest.mark.parametrize("early, late", [(2.0, -3.0), (-3.0, 2.0)])
def test_drift_of_ramping_codes_in_both_orders(early, late):
    ramps = np.zeros(16)
    ramps[3], ramps[11] = early, late

    drifts, worst = transient.phase_drifts(*drifting_waveform(ramps), F, windows())
    assert drifts[3] == pytest.approx(early / 2, rel=0.05)
    assert drifts[11] == pytest.approx(late / 2, rel=0.05)
    assert np.max(np.abs(np.delete(drifts, [3, 11]))) < 0.01
    assert worst == pytest.approx(1.5, rel=0.05)


def test_entry_prints_drift_only_when_asked(tmp_path, capsys):
    ramps = np.zeros(16)
    ramps[7] = 4.0
    path = write_main(tmp_path / "main.txt", *drifting_waveform(ramps))
    argv = [str(path), "--freq", "42.5e9", "--period", "200e-12", "--width", "100e-12", "--guard", "20e-12"]

    code, values, err = run_entry(argv, capsys)
    assert code == 0, err
    assert "drift_max_deg" not in values
    code, values, err = run_entry(argv + ["--drift"], capsys)
    assert code == 0, err
    assert values["drift_max_deg"] == pytest.approx(2.0, rel=0.05)
    assert values["code_drift_deg_7"] == pytest.approx(2.0, rel=0.05)
