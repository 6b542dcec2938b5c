"""Tests of the array-factor arithmetic behind the beam patterns."""

import numpy as np
import pytest

from scripts import beam_pattern


def test_uniform_array_points_broadside_with_its_known_sidelobe():
    pointing, sidelobe = beam_pattern.beam_figures(beam_pattern.array_factor_db(np.ones(8)))
    assert pointing == pytest.approx(0.0, abs=0.05)
    assert sidelobe == pytest.approx(-12.8, abs=0.1)


@pytest.mark.parametrize("steer", [30.0, -30.0, 12.0])
def test_ideal_phases_steer_to_the_wanted_side(steer):
    weights = np.exp(1j * np.radians(beam_pattern.element_phases(8, steer)))
    pointing, _ = beam_pattern.beam_figures(beam_pattern.array_factor_db(weights))
    assert pointing == pytest.approx(steer, abs=0.1)


def test_nearest_states_wrap_and_round():
    states = beam_pattern.states_for([0.0, -90.0, 350.0, 11.0, 12.0, 360.0 + 45.0])
    assert list(states) == [0, 12, 0, 0, 1, 2]


def test_a_silent_array_fails():
    with pytest.raises(ValueError):
        beam_pattern.array_factor_db(np.zeros(8))
