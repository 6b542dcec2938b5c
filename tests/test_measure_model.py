"""Tests of the model's tables, its SV implementation and its agreement figure."""

import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

import numpy as np
import pytest

from measure import model

ROOT = Path(__file__).resolve().parent.parent
Entry = namedtuple("Entry", "i_mag q_mag i_neg q_neg")

# An ideal vector modulator: I and Q at 15 and 0 with the four sign pairs
ENTRIES = [Entry(15, 0, 0, 0), Entry(0, 15, 0, 0), Entry(15, 0, 1, 0), Entry(0, 15, 0, 1)] * 4
FREQS = np.array([40e9, 45e9])


def ideal_tables():
    """T_I = 1 at 40 GHz and 2 at 45 GHz, T_Q = j T_I, g = 0.5 w / 15 on both paths."""
    front = np.zeros((16, 2, 2), dtype=complex)
    front[:, 0, :] = [1.0, 2.0]
    front[:, 1, :] = [1j, 2j]
    back = np.zeros((2, 16, 2), dtype=complex)
    back[:, :, :] = (0.5 * np.arange(16) / 15.0)[np.newaxis, :, np.newaxis]
    pins = np.vstack([200.0 * np.arange(16), 201.0 * np.arange(16)])
    return front, back, pins


def test_vector_sum_gives_known_phasors_and_signs():
    front, back, _ = ideal_tables()
    s21 = model.vector_sum(front, back, ENTRIES)

    np.testing.assert_allclose(s21[:4, 0], [0.5, 0.5j, -0.5, -0.5j], atol=1e-12)
    np.testing.assert_allclose(s21[:4, 1], [1.0, 1.0j, -1.0, -1.0j], atol=1e-12)


def test_agreement_finds_the_largest_difference_in_either_order_with_its_sign():
    channel = np.ones((16, 3), dtype=complex)
    gain = np.full((16, 3), 10.0 * np.log10(8.0))
    phase = np.zeros((16, 3))
    phase[3, 1] = 2.0
    phase[9, 2] = -2.5
    result = model.agreement(gain, phase, channel)
    assert result[0] == pytest.approx(-2.5) and result[1] == (9, 2)

    phase[3, 1] = 3.0
    result = model.agreement(gain, phase, channel)
    assert result[0] == pytest.approx(3.0) and result[1] == (3, 1)


def test_agreement_gain_catches_a_factor_of_two():
    channel = np.full((16, 3), 0.5 + 0j)
    gain = np.full((16, 3), 20.0 * np.log10(0.5) + 10.0 * np.log10(8.0))
    gain[5, 0] += 20.0 * np.log10(2.0)
    _, _, gain_diff, where = model.agreement(gain, np.zeros((16, 3)), channel)
    assert gain_diff == pytest.approx(6.0206, abs=1e-3) and where == (5, 0)


def test_agreement_wraps_the_phase():
    channel = np.full((16, 1), np.exp(1j * np.radians(179.0)))
    phase = np.full((16, 1), -179.0)
    gain = np.full((16, 1), 10.0 * np.log10(8.0))
    assert model.agreement(gain, phase, channel)[0] == pytest.approx(2.0)


def test_agreement_rejects_a_zero_channel_and_a_shape_mismatch():
    with pytest.raises(ValueError):
        model.agreement(np.zeros((16, 3)), np.zeros((16, 3)), np.zeros((16, 3)))
    with pytest.raises(ValueError):
        model.agreement(np.zeros((16, 2)), np.zeros((16, 3)), np.ones((16, 3)))


def pin_lines(skip=None, extra=""):
    lines = [f"pin_current {p} {w} {100.0 * w + p}" for p in (0, 1) for w in range(16) if (p, w) != skip]
    return "\n".join(["Circuit: model", *lines, extra])


def test_read_pins_places_each_current():
    pins = model.read_pins(pin_lines())
    assert pins[0, 15] == 1500.0 and pins[1, 3] == 301.0


@pytest.mark.parametrize("text", [
    pin_lines(skip=(1, 7)),
    pin_lines(extra="pin_current 0 4 12.0"),
    pin_lines(extra="pin_current 0 4"),
    pin_lines(extra="pin_current 0 4 nan"),
    pin_lines(extra="pin_current 2 4 1.0"),
    pin_lines(skip=(0, 4), extra="pin_current 0 4 1.0e"),
])
def test_read_pins_rejects_missing_repeated_and_garbled_lines(text):
    with pytest.raises(ValueError):
        model.read_pins(text)


def model_lines(skip=None, extra=""):
    lines = [f"model {k} {f:.6f} {k + 0.5} {f}" for k in range(16) for f in (40.0, 42.5) if (k, f) != skip]
    return "\n".join([*lines, extra])


def test_read_model_output_places_each_point():
    gain, phase = model.read_model_output(model_lines(), np.array([40.0, 42.5]))
    assert gain[7, 1] == 7.5 and phase[3, 1] == 42.5


@pytest.mark.parametrize("text", [
    model_lines(skip=(4, 42.5)),
    model_lines(extra="model 4 42.500000 1.0 2.0"),
    model_lines(extra="model 4 41.000000 1.0 2.0"),
    model_lines(skip=(4, 40.0), extra="model 4 40.000000 1.0"),
    model_lines(skip=(4, 40.0), extra="model 4 40.000000 x 2.0"),
])
def test_read_model_output_rejects_missing_repeated_and_garbled_lines(text):
    with pytest.raises(ValueError):
        model.read_model_output(text, np.array([40.0, 42.5]))


def test_read_front_rejects_a_wrong_vector_count(tmp_path):
    path = tmp_path / "front.txt"
    rows = [" ".join([f"{f:e}"] + ["1.0 0.0"] * 31) for f in FREQS]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        model.read_front(path)


def run_sv_model(tmp_path, table_text, source_v=0.0):
    """Run the SV model with the controller over 40 to 45 GHz in 2.5 GHz steps."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    table = tmp_path / "model.tab"
    table.write_text(table_text)
    binary = tmp_path / "eval.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "txch_model_eval", "-o", str(binary),
                    str(ROOT / "model" / "txch_model_eval.sv"), str(ROOT / "model" / "txch_model.sv"),
                    str(ROOT / "rtl" / "phase_ctrl.sv")], check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+model={table}", "+fstart=40", "+fstep=2.5", "+fcount=3",
                           f"+source_v={source_v}"], capture_output=True, text=True)


def test_sv_model_gives_the_vector_sum_and_interpolates(tmp_path):
    front, back, pins = ideal_tables()
    run = run_sv_model(tmp_path, model.table_text("tt", FREQS, ENTRIES, front, back, pins, ["test table"]))
    assert run.returncode == 0, run.stdout + run.stderr
    gain, phase = model.read_model_output(run.stdout, np.array([40.0, 42.5, 45.0]))

    # The controller's table decides each state's weights; state 0 is I alone, uninverted
    entries = [Entry(*row) for row in [(15, 0, 0, 0)]]
    s21 = model.vector_sum(front[:1], back, entries)[0]
    assert gain[0, 0] == pytest.approx(20.0 * np.log10(abs(s21[0])) + 10.0 * np.log10(8.0), abs=1e-6)
    assert gain[0, 2] - gain[0, 0] == pytest.approx(20.0 * np.log10(2.0), abs=1e-6)
    assert gain[0, 1] - gain[0, 0] == pytest.approx(20.0 * np.log10(1.5), abs=1e-6)
    assert phase[0, 1] == pytest.approx(0.0, abs=1e-6)

    # State 8 is I inverted, so it sits at 180 deg; state 4 is Q alone at 90 deg
    assert abs(phase[8, 1]) == pytest.approx(180.0, abs=1e-6)
    assert phase[4, 1] == pytest.approx(90.0, abs=1e-6)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_sv_model_stops_on_a_bad_table(tmp_path, damage):
    front, back, pins = ideal_tables()
    text = model.table_text("tt", FREQS, ENTRIES, front, back, pins)
    if damage == "missing":
        run_sv_model(tmp_path, text)
        (tmp_path / "model.tab").unlink()
        run = subprocess.run(["vvp", "-n", str(tmp_path / "eval.vvp"), f"+model={tmp_path / 'model.tab'}",
                              "+fstart=40", "+fstep=2.5", "+fcount=3"], capture_output=True, text=True)
    elif damage == "garbled":
        run = run_sv_model(tmp_path, text.replace("front 3 1 0", "front 3 x 0", 1))
    else:
        run = run_sv_model(tmp_path, "\n".join(text.splitlines()[:-1]) + "\n")
    assert run.returncode != 0 or "FATAL" in run.stdout + run.stderr
    assert "model " not in run.stdout


def test_sv_model_applies_the_large_signal_ratio(tmp_path):
    front, back, pins = ideal_tables()
    text = model.table_text("tt", FREQS, ENTRIES, front, back, pins)
    text += "comp 0.1 1.0 0.0\ncomp 1.0 0.0 1.0\n"
    small = run_sv_model(tmp_path, text, 0.0)
    large = run_sv_model(tmp_path, text, 0.55)
    assert small.returncode == 0 and large.returncode == 0, large.stdout + large.stderr
    gain_small, phase_small = model.read_model_output(small.stdout, np.array([40.0, 42.5, 45.0]))
    gain_large, phase_large = model.read_model_output(large.stdout, np.array([40.0, 42.5, 45.0]))

    # Halfway from 1 to j in amplitude: 0.5 + 0.5j, -3.01 dB and +45 deg in every state
    np.testing.assert_allclose(gain_large - gain_small, 20.0 * np.log10(np.sqrt(0.5)), atol=1e-6)
    np.testing.assert_allclose(np.mod(phase_large - phase_small, 360.0), 45.0, atol=1e-6)


def test_read_back_assembles_the_two_halves(tmp_path):
    # Vector n of the low half is 100 + n, of the high half 200 + n, so each lands where its path and weight say
    for name, base in (("low.txt", 100.0), ("high.txt", 200.0)):
        rows = [" ".join([f"{f:e}"] + [f"{base + n} {-(base + n)}" for n in range(16)]) for f in FREQS]
        (tmp_path / name).write_text("\n".join(rows) + "\n")
    _, back = model.read_back(tmp_path / "low.txt", tmp_path / "high.txt")
    assert back[0, 3, 0] == 103 - 103j and back[0, 11, 1] == 203 - 203j
    assert back[1, 12, 0] == 112 - 112j and back[1, 4, 0] == 212 - 212j


def test_read_back_rejects_halves_on_different_grids(tmp_path):
    for name, top in (("low.txt", 45e9), ("high.txt", 46e9)):
        rows = [" ".join([f"{f:e}"] + ["1.0 0.0"] * 16) for f in (40e9, top)]
        (tmp_path / name).write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        model.read_back(tmp_path / "low.txt", tmp_path / "high.txt")
