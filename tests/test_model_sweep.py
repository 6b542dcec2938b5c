"""Tests of the model's compression sweep."""

import numpy as np
import pytest

from scripts import model_sweep


def knee_gains(levels, gain0):
    """Gain that falls 0.5 dB per dB of drive above -20 dBm available: 1 dB down at -18 dBm."""
    pin = 10 * np.log10(levels ** 2 / 800.0 / 1e-3)
    drop = np.clip(0.5 * (pin + 20.0), 0.0, None)
    gains = np.empty((len(levels), 2, 3))
    for k, g in enumerate(gain0):
        gains[:, k, :] = (g - drop)[:, np.newaxis]
    return gains


@pytest.mark.parametrize("gain0", [(16.0, 12.0), (12.0, 16.0)])
def test_compression_points_know_the_knee_in_either_order(gain0):
    levels = np.geomspace(0.01, 0.36, 60)
    out = model_sweep.compression_points(levels, knee_gains(levels, gain0), np.zeros((60, 2, 3)))
    np.testing.assert_allclose(out[0], -18.0 + gain0[0] - 1.0, atol=0.05)
    np.testing.assert_allclose(out[1], -18.0 + gain0[1] - 1.0, atol=0.05)


def test_compression_points_fail_without_compression_or_with_falling_levels():
    levels = np.geomspace(0.01, 0.02, 10)
    with pytest.raises(ValueError):
        model_sweep.compression_points(levels, knee_gains(levels, (16.0, 12.0)), np.zeros((10, 2, 3)))
    with pytest.raises(ValueError):
        model_sweep.compression_points(levels[::-1], knee_gains(levels, (16.0, 12.0)), np.zeros((10, 2, 3)))


def test_main_fails_on_a_missing_table(tmp_path, capsys):
    assert model_sweep.main(["--table", str(tmp_path / "none.tab"), "--levels", "3"]) == 1
    assert "model_sweep" in capsys.readouterr().err
