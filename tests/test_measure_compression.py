"""Tests of the compression measurement."""

import numpy as np
import pytest

from measure import compression
from figure_lines import run_figures

F = 42.5e9
HOLD = 0.3e-9
GUARD = 10e-12
PERIODS = 6
SOURCE_OHMS = 100.0
LOAD_OHMS = 50.0
GAIN = 3.0
VSAT = 0.5
LAG_DEG = -130.0

# Drive levels, V of EMF, from about -20 dBm out; the 1 dB points lie near 14
LEVELS = 0.0105 * np.array([1.0, 2.0, 4.0, 6.0, 8.0, 10.0, 12.0, 15.0, 18.0, 22.0])


def uneven_time(stop, step, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.2, 1.0, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def rapp(amplitude, smoothness=2.0):
    """Output amplitude of a Rapp limiter with a small-signal gain GAIN."""
    linear = GAIN * amplitude
    return linear / (1 + (linear / VSAT) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def rapp_p1db(smoothness=2.0):
    """Input and output dBm of the Rapp limiter at 1 dB, in closed form."""
    amplitude = VSAT / GAIN * (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    pin = 10 * np.log10(amplitude ** 2 / (8 * SOURCE_OHMS) / 1e-3)
    out = GAIN * amplitude * 10 ** (-1 / 20)
    return pin, 10 * np.log10(out ** 2 / (2 * LOAD_OHMS) / 1e-3), amplitude


def turn(amplitude, at_p1db_deg):
    """Saleh-type phase turn, at_p1db_deg at the Rapp limiter's 1 dB point."""
    knee = rapp_p1db()[2]
    x = (amplitude / knee) ** 2
    return at_p1db_deg * 2 * x / (1 + x)


def envelope_file(path, levels, turn_deg=0.0, seed=3, unsettled=()):
    """Output of the Rapp limiter, with a phase turn, for each level held HOLD.

    unsettled holds (level, gain factor, degrees) that apply in the first
    half of the level's window and before it.
    """
    t = uneven_time(len(levels) * HOLD, 1.5e-12, seed)
    k = np.minimum((t // HOLD).astype(int), len(levels) - 1)
    drive = np.asarray(levels)[k]
    carrier = 2 * np.pi * F * t
    emf = drive * np.sin(carrier)
    phase = np.radians(LAG_DEG + turn(drive, turn_deg))
    out = rapp(drive) * np.sin(carrier + phase) + 0.01
    for level, factor, degrees in unsettled:
        early = (k == level) & (t < (level + 1) * HOLD - GUARD - PERIODS / (2 * F))
        out[early] = factor * rapp(drive[early]) * np.sin(carrier[early] + phase[early] + np.radians(degrees)) + 0.01
    np.savetxt(path, np.column_stack((t, out, t, emf)), fmt="%.12e")
    return path


def tanh_file(path, levels):
    """A tanh limiter on the instantaneous voltage, with odd harmonics."""
    t = uneven_time(len(levels) * HOLD, 1.5e-12)
    k = np.minimum((t // HOLD).astype(int), len(levels) - 1)
    emf = np.asarray(levels)[k] * np.sin(2 * np.pi * F * t)
    out = VSAT * np.tanh(GAIN * emf / VSAT)
    np.savetxt(path, np.column_stack((t, out, t, emf)), fmt="%.12e")
    return path


def tanh_p1db_amplitude():
    """EMF amplitude of the tanh limiter's 1 dB point, from its describing function."""
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def relative_gain(amplitude):
        fundamental = 2 * np.mean(VSAT * np.tanh(GAIN * amplitude * np.sin(theta) / VSAT) * np.sin(theta))
        return fundamental / (GAIN * amplitude)

    low, high = 1e-3, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        if relative_gain(middle) > 10 ** (-1 / 20):
            low = middle
        else:
            high = middle
    return low


def argv(path, tab, levels=len(LEVELS), periods=PERIODS):
    return [str(path), "--freq", "42.5e9", "--hold", str(HOLD), "--levels", str(levels),
            "--periods", str(periods), "--guard", str(GUARD), "--tab", str(tab)]


def run_entry(arguments, capsys):
    return run_figures(compression.main, arguments, capsys)


def read_tab(path):
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert all(row[0] == "comp" and len(row) == 4 for row in rows)
    return np.array([[float(value) for value in row[1:]] for row in rows])


def test_rapp_p1db(tmp_path, capsys):
    path = envelope_file(tmp_path / "compression.txt", LEVELS)
    pin, pout, _ = rapp_p1db()

    code, values, err = run_entry(argv(path, tmp_path / "compression.tab"), capsys)
    assert code == 0, err
    assert values["in_p1db_dbm"] == pytest.approx(pin, abs=0.2)
    assert values["out_p1db_dbm"] == pytest.approx(pout, abs=0.2)
    assert values["am_pm_at_p1db_deg"] == pytest.approx(0.0, abs=0.05)
    assert values["gain_db"] == pytest.approx(10 * np.log10(GAIN ** 2 * 8 * SOURCE_OHMS / (2 * LOAD_OHMS)), abs=0.05)
    assert values["pin_dbm_1"] == pytest.approx(10 * np.log10(LEVELS[0] ** 2 / 0.8), abs=1e-3)
    assert values["comp_db_1"] == 0.0


def test_tanh_p1db_with_harmonics(tmp_path, capsys):
    path = tanh_file(tmp_path / "compression.txt", LEVELS)
    amplitude = tanh_p1db_amplitude()
    pin = 10 * np.log10(amplitude ** 2 / (8 * SOURCE_OHMS) / 1e-3)

    code, values, err = run_entry(argv(path, tmp_path / "compression.tab"), capsys)
    assert code == 0, err
    assert values["in_p1db_dbm"] == pytest.approx(pin, abs=0.2)
    assert values["out_p1db_dbm"] - values["in_p1db_dbm"] == pytest.approx(values["gain_db"] - 1, abs=1e-3)
    assert abs(values["am_pm_at_p1db_deg"]) < 0.05


@pytest.mark.parametrize("at_p1db_deg", [8.0, -5.0])
def test_am_pm_sign(tmp_path, capsys, at_p1db_deg):
    path = envelope_file(tmp_path / "compression.txt", LEVELS, turn_deg=at_p1db_deg)

    code, values, err = run_entry(argv(path, tmp_path / "compression.tab"), capsys)
    assert code == 0, err
    assert values["am_pm_at_p1db_deg"] == pytest.approx(at_p1db_deg, abs=0.3 * abs(at_p1db_deg))
    assert np.sign(values["am_pm_deg_10"]) == np.sign(at_p1db_deg)


def test_rising_and_falling_levels_agree(tmp_path, capsys):
    rising = envelope_file(tmp_path / "rising.txt", LEVELS, turn_deg=6.0)
    falling = envelope_file(tmp_path / "falling.txt", LEVELS[::-1], turn_deg=6.0)

    code, up, err = run_entry(argv(rising, tmp_path / "rising.tab"), capsys)
    assert code == 0, err
    code, down, err = run_entry(argv(falling, tmp_path / "falling.tab"), capsys)
    assert code == 0, err
    assert down == pytest.approx(up, abs=1e-6)
    np.testing.assert_allclose(read_tab(tmp_path / "falling.tab"), read_tab(tmp_path / "rising.tab"), atol=1e-8)


def test_tab_in_run_folder(tmp_path, capsys, monkeypatch):
    envelope_file(tmp_path / "compression.txt", LEVELS, turn_deg=6.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    code, values, err = run_entry(argv("compression.txt", "compression.tab"), capsys)
    assert code == 0, err
    lines = [line for line in (tmp_path / "compression.tab").read_text().splitlines() if not line.startswith("#")]
    assert len(lines) == len(LEVELS)
    assert lines[0].split()[2:] == ["1.000000000", "0.000000000"]
    table = read_tab(tmp_path / "compression.tab")
    np.testing.assert_allclose(table[:, 0], LEVELS, rtol=1e-4)
    ratio = table[:, 1] + 1j * table[:, 2]
    expected = rapp(LEVELS) / rapp(LEVELS[0]) * LEVELS[0] / LEVELS
    np.testing.assert_allclose(np.abs(ratio), expected, rtol=1e-3)
    assert np.degrees(np.angle(ratio[-1])) == pytest.approx(turn(LEVELS[-1], 6.0) - turn(LEVELS[0], 6.0), abs=0.05)


@pytest.mark.parametrize("small, large", [(2, 7), (7, 2)])
def test_settling_takes_the_larger_change(tmp_path, capsys, small, large):
    unsettled = [(small, 1.02, 1.0), (large, 1.05, -3.0)]
    path = envelope_file(tmp_path / "compression.txt", LEVELS, unsettled=unsettled)

    code, values, err = run_entry(argv(path, tmp_path / "compression.tab"), capsys)
    assert code == 0, err
    assert values["settle_db_max"] == pytest.approx(20 * np.log10(1.05), rel=0.05)
    assert values["settle_deg_max"] == pytest.approx(3.0, rel=0.05)


def test_settled_levels(tmp_path, capsys):
    path = envelope_file(tmp_path / "compression.txt", LEVELS, turn_deg=6.0)

    code, values, err = run_entry(argv(path, tmp_path / "compression.tab"), capsys)
    assert code == 0, err
    assert values["settle_db_max"] < 1e-3
    assert values["settle_deg_max"] < 1e-2


def garbled(tmp_path):
    path = envelope_file(tmp_path / "compression.txt", LEVELS)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def never_compresses(tmp_path):
    return envelope_file(tmp_path / "compression.txt", LEVELS[:5])


def rapp_file(tmp_path):
    return envelope_file(tmp_path / "compression.txt", LEVELS)


@pytest.mark.parametrize("make, options, message", [
    (lambda tmp: tmp / "absent.txt", {}, "absent.txt: file not found"),
    (garbled, {}, "compression.txt: line 41 is not numeric"),
    (never_compresses, {"levels": 5}, "never compresses by 1 dB"),
    (rapp_file, {"levels": 11}, "outside the data"),
    (rapp_file, {"levels": 1}, "two or more levels"),
    (rapp_file, {"periods": 5}, "give an even number"),
    (rapp_file, {"periods": 14}, "do not fit in a hold"),
])
def test_bad_input_fails(tmp_path, capsys, make, options, message):
    tab = tmp_path / "compression.tab"
    tab.write_text("comp stale\n")

    code, values, err = run_entry(argv(make(tmp_path), tab, **options), capsys)
    assert code == 1
    assert values == {}
    assert message in err and err.count("\n") == 1
    assert not tab.exists()


def test_equal_levels_fail():
    with pytest.raises(ValueError, match="same drive amplitude"):
        compression.sweep([1.0, 2.0, 3.0], [0.1, 0.2, 0.2])
