"""Tests of the datasheet plots."""

from pathlib import Path

import numpy as np
import pytest

from measure.testpin import read_phase_table
from scripts import datasheet_plots
from scripts.datasheet_plots import band_worst, relative_phase_deg, step_errors_ua

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
FREQS = np.linspace(38e9, 47e9, 19)
RIPPLE_STATE = 5
PERIOD, FIRST_EDGE = 25e-9, 50e-9
OFFSETS_UA = {7: 40.0, 20: -10.0}
EXTRACTED = "* vsps_core, extracted by Magic\n.subckt vsps_core i_p i_n\n.ends\n"
SCHEMATIC = "* vsps_core\n.subckt vsps_core i_p i_n\n.ends\n"


def ideal_channel():
    """16 states 22.5 deg apart, state 5 1 dB up at 43 GHz and 3 dB up at 38 GHz."""
    k = np.arange(16)[:, np.newaxis]
    vout = 1.2 * np.exp(1j * np.radians(22.5 * k)) * np.ones((1, FREQS.size))
    vout[RIPPLE_STATE, FREQS == 43e9] *= 10 ** (1.0 / 20)
    vout[RIPPLE_STATE, 0] *= 10 ** (3.0 / 20)
    return vout


def write_channel(path, vout):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = []
    for index, f in enumerate(FREQS):
        fields = []
        for k in range(16):
            fields += [f, vout[k, index].real, vout[k, index].imag]
        rows.append(" ".join(f"{value:.12e}" for value in fields))
    path.write_text("\n".join(rows) + "\n")


def step_currents():
    """Nominal of each step from the project's table, with known offsets, A."""
    nominal = 200e-6 * np.array([[entry.i_mag, entry.q_mag] for entry in
                                 read_phase_table(ROOT / "rtl" / "phase_table.svh")]).reshape(-1)
    for step, offset in OFFSETS_UA.items():
        nominal[step] += offset * 1e-6
    return nominal


def write_testpin(path, currents):
    """Piecewise-constant pin current, one level per step, in paired wrdata layout."""
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = [(0.0, 0.0), (FIRST_EDGE - 1e-10, 0.0)]
    for step, current in enumerate(currents):
        edge = FIRST_EDGE + step * PERIOD
        rows += [(edge + 1e-10, current), (edge + PERIOD - 1e-10, current)]
    rows.append((FIRST_EDGE + 33 * PERIOD, 0.0))
    path.write_text("".join(f"{t:.12e} {i:.12e}\n" for t, i in rows))


@pytest.fixture
def spec(tmp_path):
    folder = tmp_path / "spec"
    for corner in CORNERS:
        write_channel(folder / "model" / corner / "channel.txt", ideal_channel())
        write_testpin(folder / "testpin" / corner / "testpin.txt", step_currents())
        for bench in ("model", "testpin"):
            (folder / bench / corner / "cells.spice").write_text(EXTRACTED)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n"
                                       "rms_phase_error,tt,0.1,deg,extracted\n")
    (tmp_path / "out").mkdir()
    return folder


def plots(spec, capsys):
    out = spec.parent / "out"
    code = datasheet_plots.main(["--spec", str(spec), "--run-name", "CI run of commit abc1234",
                                 "--out", str(out)])
    return code, capsys.readouterr().err, out


def test_known_step_errors_and_allowance():
    table = read_phase_table(ROOT / "rtl" / "phase_table.svh")
    errors, allowed = step_errors_ua(step_currents(), table)

    expected = np.zeros(32)
    for step, offset in OFFSETS_UA.items():
        expected[step] = offset
    assert errors == pytest.approx(expected, abs=1e-6)
    assert allowed[0] == pytest.approx(150.0)  # state 0 I, magnitude 15
    assert allowed[1] == pytest.approx(30.0)  # state 0 Q, magnitude 0


def test_relative_phase_and_band_worst():
    vout = ideal_channel()
    vout[3] *= np.exp(1j * np.radians(5.0))
    phase = relative_phase_deg(vout)

    assert phase[3] == pytest.approx(np.full(FREQS.size, 72.5))
    assert phase[15] == pytest.approx(np.full(FREQS.size, 337.5))
    inside_larger = np.where(FREQS == 44e9, 2.0, 1.0)
    outside_larger = np.where(FREQS == 46e9, 2.0, 1.0)
    assert band_worst(FREQS, inside_larger, "x") == 2.0
    assert band_worst(FREQS, outside_larger, "x") == 1.0
    with pytest.raises(ValueError, match="do not cover"):
        band_worst(FREQS[:5], inside_larger[:5], "x")


def test_three_plots_from_a_synthetic_run(spec, capsys):
    code, err, out = plots(spec, capsys)

    assert code == 0, err
    for name in ("plot_states.png", "plot_rms.png", "plot_testpin.png"):
        assert (out / name).stat().st_size > 10000
    # One state 1 dB up among 16: RMS about the mean is sqrt(15) / 16 dB
    assert "fast_hot: rms_gain_error 0.24 dB on the plot" in err
    assert "tt: rms_phase_error 0.00 deg on the plot, 0.10 deg in values.csv" in err
    assert "largest test-pin error +40.0 uA at step 7" in err
    assert "every run simulated the extracted core" in err


def test_missing_channel_fails(spec, capsys):
    (spec / "model" / "slow_hot" / "channel.txt").unlink()
    code, err, out = plots(spec, capsys)

    assert code == 1
    assert err.splitlines()[-1] == (f"datasheet_plots: {spec}/model/slow_hot/channel.txt: "
                                    "file not found")
    assert not (out / "plot_states.png").exists()


def test_garbled_testpin_fails(spec, capsys):
    path = spec / "testpin" / "fast_cold" / "testpin.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    code, err, _ = plots(spec, capsys)

    assert code == 1
    assert err.splitlines()[-1].startswith(f"datasheet_plots: {path}: line 11 is not numeric")


def test_mixed_cores_fail(spec, capsys):
    (spec / "testpin" / "tt" / "cells.spice").write_text(SCHEMATIC)
    code, err, _ = plots(spec, capsys)

    assert code == 1
    assert err.splitlines()[-1].startswith("datasheet_plots: the runs simulated different cores")
    assert f"{spec}/testpin/tt schematic" in err
