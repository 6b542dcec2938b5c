"""Tests of the network parameters."""

import numpy as np
import pytest

from measure import ports
from measure.ports import (mixed_mode_diff_in, mu, mu_min, mu_prime, read_z3, s22_db,
                           z_to_s)
from figure_lines import run_figures

ROOT2 = np.sqrt(2.0)



def two_port(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def test_one_port_reflection():
    assert z_to_s([[150.0]], 50.0)[0, 0] == pytest.approx(0.5)
    assert z_to_s([[0.0]], 50.0)[0, 0] == pytest.approx(-1.0)


def test_shunt_resistor():
    s = z_to_s(np.full((2, 2), 25.0), 50.0)

    np.testing.assert_allclose(s, [[-0.5, 0.5], [0.5, -0.5]], atol=1e-12)


def test_matched_tee_pad():
    series, shunt = 50.0 / 3, 200.0 / 3
    z = np.array([[series + shunt, shunt], [shunt, series + shunt]])

    np.testing.assert_allclose(z_to_s(z, 50.0), [[0, 0.5], [0.5, 0]], atol=1e-12)


def test_per_port_reference_of_l_pad():
    series, shunt = np.sqrt(100 * 50), 50 * np.sqrt(2)
    z = np.array([[series + shunt, shunt], [shunt, shunt]])

    s = z_to_s(np.stack([z, z]), [100.0, 50.0])
    assert s.shape == (2, 2, 2)
    np.testing.assert_allclose(s[1], [[0, ROOT2 - 1], [ROOT2 - 1, 0]], atol=1e-12)
    assert abs(z_to_s(z, [50.0, 100.0])[0, 0]) > 0.3
    np.testing.assert_allclose(z_to_s(z, 50.0), z_to_s(z, [50.0, 50.0]), atol=1e-15)


def balanced_three_port():
    """Each input reflects 0.2 and couples 0.05; out is driven +0.4 and -0.4."""
    return np.array([[0.2, 0.05, 0.01],
                     [0.05, 0.2, -0.01],
                     [0.4, -0.4, 0.3]], dtype=complex)


def test_mixed_mode_of_balanced_three_port():
    s2 = mixed_mode_diff_in(balanced_three_port())

    np.testing.assert_allclose(s2, [[0.15, 0.01 * ROOT2], [0.4 * ROOT2, 0.3]], atol=1e-12)


def test_mixed_mode_drops_common_mode():
    common = np.array([[0.2, 0.05, 0.3], [0.05, 0.2, 0.3], [0.3, 0.3, 0.1]], dtype=complex)
    s2 = mixed_mode_diff_in(np.stack([common, balanced_three_port()]))

    np.testing.assert_allclose(s2[0], [[0.15, 0], [0, 0.1]], atol=1e-12)
    np.testing.assert_allclose(s2[1, 1, 0], 0.4 * ROOT2, atol=1e-12)


def test_mu_of_matched_pad_is_inverse_square_loss():
    pad = two_port(0, 0.5, 0.5, 0)

    assert mu(pad)[0] == pytest.approx(4.0)
    assert mu_prime(pad)[0] == pytest.approx(4.0)


def test_mu_of_hand_worked_two_port():
    s = two_port(0.5j, 0.1, 2.0, 0.3)

    assert mu(s)[0] == pytest.approx(0.75 / (np.sqrt(0.060625) + 0.2), abs=1e-9)
    assert mu(s)[0] == pytest.approx(1.68078, abs=1e-5)
    assert mu_prime(s)[0] == pytest.approx(0.91 / (np.sqrt(0.210625) + 0.2), abs=1e-9)
    assert mu_prime(s)[0] == pytest.approx(1.38101, abs=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_mu_min_takes_worst_of_both_sides_and_frequencies(order):
    s = np.stack([two_port(0, 0.5, 0.5, 0), two_port(0.5j, 0.1, 2.0, 0.3)])[::order]

    value, index = mu_min(s)
    assert value == pytest.approx(1.381008, abs=1e-6)
    assert index == (1 if order == 1 else 0)


def test_s22_db():
    db = s22_db(np.stack([two_port(0.9, 0.1, 2.0, 0.5), two_port(0.9, 0.1, 2.0, 0)]))

    assert db[0] == pytest.approx(-6.0206, abs=1e-4)
    assert np.isfinite(db[1]) and db[1] <= -200


def test_bad_shapes_fail():
    with pytest.raises(ValueError, match="expected a 3-port"):
        mixed_mode_diff_in(np.eye(2))
    with pytest.raises(ValueError, match="expected a 2-port"):
        mu(np.eye(3))
    with pytest.raises(ValueError, match="singular"):
        z_to_s(np.diag([-50.0, 10.0]), 50.0)


def write_z(path, freq, z):
    with open(path, "w") as handle:
        for index, f in enumerate(freq):
            fields = []
            for name in ports.Z_NAMES:
                value = z[index, int(name[1]) - 1, int(name[2]) - 1]
                fields += [f, value.real, value.imag]
            handle.write(" ".join(f"{value:.12e}" for value in fields) + "\n")
    return path


def test_z_file_order(tmp_path):
    z = np.array([[[100 + 10 * i + j + 1j * j for j in range(1, 4)] for i in range(1, 4)]] * 2)

    freq, read = read_z3(write_z(tmp_path / "z.txt", [1e9, 2e9], z))
    np.testing.assert_array_equal(freq, [1e9, 2e9])
    np.testing.assert_allclose(read, z, atol=1e-9)


def channel_z(s2_list):
    """3-port Z of channels with the given 2-ports and a common-mode reflection of 0.2."""
    m = np.array([[1, -1, 0], [1, 1, 0], [0, 0, ROOT2]]) / ROOT2
    result = []
    for s2 in s2_list:
        mixed = np.array([[s2[0, 0], 0, s2[0, 1]], [0, 0.2, 0], [s2[1, 0], 0, s2[1, 1]]])
        s3 = m.T @ mixed @ m
        result.append(50.0 * (np.eye(3) + s3) @ np.linalg.inv(np.eye(3) - s3))
    return np.array(result)


FREQ = np.array([1e9, 50e9, 100e9])


def pad_file(path, losses, s22=0.0):
    return write_z(path, FREQ, channel_z([two_port(0, k, k, s22) for k in losses]))


def run_entry(argv, capsys):
    return run_figures(ports.main, argv, capsys)


def test_channel_round_trip(tmp_path):
    freq, s2 = ports.channel_two_port(pad_file(tmp_path / "z.txt", [0.5, 0.6, 0.7], 0.25))

    np.testing.assert_allclose(s2[:, 1, 0], [0.5, 0.6, 0.7], atol=1e-9)
    np.testing.assert_allclose(s2[:, 1, 1], 0.25, atol=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_stability_entry_takes_worst_state_and_frequency(tmp_path, capsys, order):
    first = pad_file(tmp_path / "z_state0.txt", [0.9, 0.5, 0.5])
    last = pad_file(tmp_path / "z_state1.txt", [0.5, 0.5, 0.95])

    code, values, err = run_entry(["stability", str(first)], capsys)
    assert code == 0, err
    assert values["mu_min"] == pytest.approx(1 / 0.81, abs=1e-5)
    assert values["mu_min_freq_ghz"] == pytest.approx(1.0)

    files = [str(first), str(last)][::order]
    code, values, err = run_entry(["stability", *files], capsys)
    assert code == 0, err
    assert values == pytest.approx({"mu_min": 1 / 0.9025, "mu_min_freq_ghz": 100.0}, abs=1e-5)


WIDE_FREQ = np.array([0.5e9, 1e9, 50e9, 100e9, 150e9, 200e9, 250e9])


def wide_file(path, losses, freq=WIDE_FREQ):
    return write_z(path, freq, channel_z([two_port(0, k, k, 0) for k in losses]))


@pytest.mark.parametrize("order", [1, -1])
def test_stability_wide_band_takes_worst_state_and_frequency(tmp_path, capsys, order):
    # Pads of loss k have mu = 1/k^2; points outside each band must not count
    first = wide_file(tmp_path / "z_state0.txt", [0.99, 0.6, 0.5, 0.7, 0.8, 0.5, 0.99])
    last = wide_file(tmp_path / "z_state1.txt", [0.99, 0.5, 0.5, 0.5, 0.5, 0.9, 0.99])

    files = [str(first), str(last)][::order]
    code, values, err = run_entry(["stability", *files, "--band", "1e9", "100e9", "--wide"],
                                  capsys)
    assert code == 0, err
    assert values == pytest.approx({"mu_min": 1 / 0.49, "mu_min_freq_ghz": 100.0,
                                    "mu_min_200": 1 / 0.81, "mu_min_200_ghz": 200.0},
                                   abs=1e-5)


def test_stability_without_wide_prints_no_wide_figure(tmp_path, capsys):
    path = wide_file(tmp_path / "z_state0.txt", [0.5, 0.6, 0.5, 0.5, 0.5, 0.9, 0.5])

    code, values, err = run_entry(["stability", str(path), "--band", "1e9", "100e9"], capsys)
    assert code == 0, err
    assert values == pytest.approx({"mu_min": 1 / 0.36, "mu_min_freq_ghz": 1.0}, abs=1e-5)


@pytest.mark.parametrize("freq, message", [
    (WIDE_FREQ[1:6] * [1.01, 1, 1, 1, 1], "sweep from 1.01 to 200 GHz does not cover 1 to 200 GHz"),
    (WIDE_FREQ[:5], "sweep from 0.5 to 150 GHz does not cover 1 to 200 GHz"),
])
def test_stability_wide_band_must_be_covered(tmp_path, capsys, freq, message):
    path = wide_file(tmp_path / "z_state0.txt", [0.5] * len(freq), freq)

    code, values, err = run_entry(["stability", str(path), "--wide"], capsys)
    assert code == 1
    assert values == {}
    assert message in err and err.count("\n") == 1


def test_wide_applies_to_stability_only(tmp_path, capsys):
    path = wide_file(tmp_path / "z_state0.txt", [0.5] * len(WIDE_FREQ))

    code, values, err = run_entry(["s22", str(path), "--wide"], capsys)
    assert code == 1 and values == {}
    assert "--wide applies to stability only" in err


@pytest.mark.parametrize("order", [1, -1])
def test_s22_entry_takes_worst_state(tmp_path, capsys, order):
    low = write_z(tmp_path / "z_state0.txt", FREQ,
                  channel_z([two_port(0, 0.5, 0.5, s) for s in (0.3, 0.1, 0.1)]))
    high = write_z(tmp_path / "z_state1.txt", FREQ,
                   channel_z([two_port(0, 0.5, 0.5, s) for s in (0.1, 0.1, 0.4j)]))

    files = [str(low), str(high)][::order]
    code, values, err = run_entry(["s22", *files, "--states", "2"], capsys)
    assert code == 0, err
    assert values == pytest.approx({"s22_max_db": 20 * np.log10(0.4)}, abs=1e-5)


def test_s22_entry_band_and_wildcard(tmp_path, capsys, monkeypatch):
    write_z(tmp_path / "z_state0.txt", FREQ,
            channel_z([two_port(0, 0.5, 0.5, s) for s in (0.9, 0.2, 0.1)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    code, values, _ = run_entry(["s22", "z_state*.txt"], capsys)
    assert code == 0 and values["s22_max_db"] == pytest.approx(20 * np.log10(0.9), abs=1e-5)
    code, values, _ = run_entry(["s22", "z_state*.txt", "--band", "40e9", "110e9"], capsys)
    assert code == 0 and values["s22_max_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-5)


def eight_vectors(tmp_path):
    path = pad_file(tmp_path / "eight.txt", [0.5, 0.5, 0.5])
    path.write_text("".join(" ".join(line.split()[:24]) + "\n"
                            for line in path.read_text().splitlines()))
    return [str(path)]


def non_numeric(tmp_path):
    path = pad_file(tmp_path / "text.txt", [0.5, 0.5, 0.5])
    path.write_text(path.read_text().replace("e+10", "x+10", 1))
    return [str(path)]


def too_few_states(tmp_path):
    return [str(pad_file(tmp_path / "z_state0.txt", [0.5, 0.5, 0.5])), "--states", "16"]


@pytest.mark.parametrize("figure", [["stability"], ["stability", "--wide"], ["s22"]])
@pytest.mark.parametrize("make, message", [
    (lambda tmp: [str(tmp / "absent.txt")], "absent.txt: file not found"),
    (lambda tmp: [str(tmp / "z_*.txt")], "z_*.txt: no file matches"),
    (eight_vectors, "eight.txt: 24 columns do not fit 9 complex"),
    (non_numeric, "text.txt: line 2 is not numeric"),
    (too_few_states, "1 state files where 16 are expected"),
])
def test_entry_fails_on_bad_input(tmp_path, capsys, figure, make, message):
    code, values, err = run_entry([*figure, *make(tmp_path)], capsys)

    assert code == 1
    assert values == {}
    assert message in err and err.count("\n") == 1


def test_entry_rejects_unknown_figure(capsys):
    with pytest.raises(SystemExit) as exit_:
        ports.main(["gain", "z.txt"])
    assert exit_.value.code == 2
    assert capsys.readouterr().err.count("\n") == 1


# mu over the active band only, worst state and frequency in both orders
@pytest.mark.parametrize("order", [1, -1])
def test_stability_active_band_takes_worst_inside_it(tmp_path, capsys, order):
    first = wide_file(tmp_path / "z_state0.txt", [0.99, 0.95, 0.6, 0.7, 0.8, 0.5, 0.99])
    last = wide_file(tmp_path / "z_state1.txt", [0.99, 0.95, 0.5, 0.8, 0.5, 0.5, 0.99])

    files = [str(first), str(last)][::order]
    code, values, err = run_entry(["stability", *files, "--band", "1e9", "100e9",
                                   "--active", "30e9", "100e9"], capsys)
    assert code == 0, err
    assert values["mu_min"] == pytest.approx(1 / 0.95 ** 2, abs=1e-5)
    assert values["mu_min_active"] == pytest.approx(1 / 0.8 ** 2, abs=1e-5)
    assert values["mu_min_active_ghz"] == pytest.approx(100.0)


def test_active_band_must_be_covered_and_is_for_stability(tmp_path, capsys):
    path = wide_file(tmp_path / "z_state0.txt", [0.5] * len(WIDE_FREQ))

    code, values, err = run_entry(["stability", str(path), "--active", "30e9", "300e9"], capsys)
    assert code == 1 and values == {}
    assert "does not cover 30 to 300 GHz" in err
    code, values, err = run_entry(["s22", str(path), "--active", "30e9", "100e9"], capsys)
    assert code == 1 and values == {}
    assert "--active applies to stability only" in err


# A matched output with 50 fF across it reflects -j w C Z0 / (2 + j w C Z0)
def test_s22_with_pad_on_matched_output(tmp_path, capsys):
    freq = np.array([40e9, 42.5e9, 45e9])
    path = write_z(tmp_path / "z_state0.txt", freq, channel_z([two_port(0, 0.5, 0.5, 0)] * 3))

    code, values, err = run_entry(["s22", str(path), "--pad-ff", "50"], capsys)
    assert code == 0, err
    x = 2 * np.pi * 45e9 * 50e-15 * 50
    assert values["s22_pad_max_db"] == pytest.approx(20 * np.log10(x / np.hypot(2, x)), abs=1e-4)
    assert values["s22_max_db"] < -200


def test_shunt_at_port_matches_admittance_sum():
    rng = np.random.default_rng(5)
    z = rng.normal(size=(2, 3, 3)) * 30 + 1j * rng.normal(size=(2, 3, 3)) * 30 + 80 * np.eye(3)
    freq = np.array([40e9, 45e9])
    shunted = ports.shunt_at_port(z, freq, 2, 50e-15)
    for k, f in enumerate(freq):
        y = np.linalg.inv(z[k])
        y[2, 2] += 2j * np.pi * f * 50e-15
        np.testing.assert_allclose(shunted[k], np.linalg.inv(y), rtol=1e-9)


@pytest.mark.parametrize("argv, message", [
    (["stability", "--pad-ff", "50"], "--pad-ff takes a positive capacitance and applies to s22 only"),
    (["s22", "--pad-ff", "-5"], "--pad-ff takes a positive capacitance and applies to s22 only"),
])
def test_pad_option_is_checked(tmp_path, capsys, argv, message):
    path = wide_file(tmp_path / "z_state0.txt", [0.5] * len(WIDE_FREQ))
    code, values, err = run_entry([argv[0], str(path), *argv[1:]], capsys)
    assert code == 1 and values == {}
    assert message in err
