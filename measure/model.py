"""Model parameter tables and the model's agreement with the channel.

The model bench writes four results in its run folder:

    front.txt    wrdata of T_I and T_Q for each of the 16 states (32 complex vectors)
    back_0.txt   wrdata of g for path I at weights 0..7, then path Q at 8..15 (16 complex vectors)
    back_1.txt   the same for path I at 8..15 and path Q at 0..7
    back_*.log   also hold 'pin_current PATH WEIGHT UA' lines from DC runs with a route on
    channel.txt  wrdata of v(rf_out) of the whole channel in each state (16 vectors)

All three sweeps share one frequency grid. A volt of source gives T in volts at
the core's input and the channel's v(rf_out); g is v(rf_out) per volt at the input.
"""

import re

import numpy as np

from measure.phasor import read_wrdata, wrap_deg
from measure.states import transducer_gain_db

STATES = 16
WEIGHTS = 16
PATHS = ("I", "Q")
GRID_RTOL = 1e-9
PIN_LINE = re.compile(r"^pin_current\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def _names(count):
    return [f"v{index}" for index in range(count)]


def _grid(scale, path):
    if scale.size < 2 or np.any(np.diff(scale) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    return scale


def read_front(path):
    """T[k, p, f] of 16 states and two paths, with the frequencies."""
    scale, vectors = read_wrdata(path, _names(STATES * 2))
    front = np.array([vectors[name] for name in _names(STATES * 2)]).reshape(STATES, 2, -1)
    return _grid(scale, path), front


def read_back(low_path, high_path):
    """g[p, w, f] of two paths and 16 weights from the two halves, with the frequencies.

    The low half holds I at weights 0..7 and Q at 8..15, the high half I at 8..15 and Q at 0..7.
    """
    half = WEIGHTS // 2
    low_scale, low = read_wrdata(low_path, _names(WEIGHTS))
    high_scale, high = read_wrdata(high_path, _names(WEIGHTS))
    scale = same_grid(_grid(low_scale, low_path), _grid(high_scale, high_path))
    back = np.empty((2, WEIGHTS, scale.size), dtype=complex)
    for index in range(half):
        back[0, index] = low[f"v{index}"]
        back[0, half + index] = high[f"v{index}"]
        back[1, half + index] = low[f"v{half + index}"]
        back[1, index] = high[f"v{half + index}"]
    return scale, back


def read_channel(path):
    """v(rf_out)[k, f] of the whole channel, with the frequencies."""
    scale, vectors = read_wrdata(path, _names(STATES))
    return _grid(scale, path), np.array([vectors[name] for name in _names(STATES)])


def read_pins(text, source="pin log"):
    """pin[p, w] in uA from the DC runs' lines; every entry exactly once."""
    pins = np.full((2, WEIGHTS), np.nan)
    for line in text.splitlines():
        if not line.startswith("pin_current"):
            continue
        match = PIN_LINE.match(line)
        if not match:
            raise ValueError(f"{source}: garbled line {line[:60]!r}")
        try:
            path_index, weight = int(float(match.group(1))), int(float(match.group(2)))
            value = float(match.group(3))
        except ValueError:
            raise ValueError(f"{source}: garbled line {line[:60]!r}") from None
        if path_index not in (0, 1) or not 0 <= weight < WEIGHTS or not np.isfinite(value):
            raise ValueError(f"{source}: line out of range {line[:60]!r}")
        if np.isfinite(pins[path_index, weight]):
            raise ValueError(f"{source}: path {path_index} weight {weight} given twice")
        pins[path_index, weight] = value
    if np.isnan(pins).any():
        missing = np.argwhere(np.isnan(pins))[0]
        raise ValueError(f"{source}: no current for path {missing[0]} weight {missing[1]}")
    return pins


def same_grid(*grids):
    """Check that the sweeps share one frequency grid."""
    first = grids[0]
    for grid in grids[1:]:
        if grid.shape != first.shape or not np.allclose(grid, first, rtol=GRID_RTOL, atol=0.0):
            raise ValueError("the sweeps do not share one frequency grid")
    return first


def table_text(corner, freqs, entries, front, back, pins, header=()):
    """The model's parameter file."""
    lines = [f"# {line}" if line else "#" for line in header]
    lines.append(f"corner {corner}")
    lines += [f"freq {index} {f / 1e9:.6f}" for index, f in enumerate(freqs)]
    for k, entry in enumerate(entries):
        lines.append(f"state {k} {entry.i_mag} {entry.q_mag} {entry.i_neg} {entry.q_neg}")
    for k in range(STATES):
        for p in range(2):
            for index, value in enumerate(front[k, p]):
                lines.append(f"front {k} {p} {index} {value.real:.9e} {value.imag:.9e}")
    for p in range(2):
        for w in range(WEIGHTS):
            for index, value in enumerate(back[p, w]):
                lines.append(f"back {p} {w} {index} {value.real:.9e} {value.imag:.9e}")
    for p in range(2):
        for w in range(WEIGHTS):
            lines.append(f"pin {p} {w} {pins[p, w]:.6f}")
    return "\n".join(lines) + "\n"


def vector_sum(front, back, entries):
    """S21[k, f] of the plan's equation, in volts of v(rf_out) per volt of source."""
    s21 = []
    for k, entry in enumerate(entries):
        sign_i = -1.0 if entry.i_neg else 1.0
        sign_q = -1.0 if entry.q_neg else 1.0
        s21.append(front[k, 0] * back[0, entry.i_mag] * sign_i + front[k, 1] * back[1, entry.q_mag] * sign_q)
    return np.array(s21)


def read_model_output(text, freqs_ghz, source="model run"):
    """Gain in dB and phase in deg [k, f] from 'model K F GAIN PHASE' lines."""
    gain = np.full((STATES, len(freqs_ghz)), np.nan)
    phase = np.full((STATES, len(freqs_ghz)), np.nan)
    for line in text.splitlines():
        if not line.startswith("model "):
            continue
        fields = line.split()
        try:
            if len(fields) != 5:
                raise ValueError
            k, f, g, ph = int(fields[1]), float(fields[2]), float(fields[3]), float(fields[4])
        except ValueError:
            raise ValueError(f"{source}: garbled line {line[:60]!r}") from None
        near = np.flatnonzero(np.isclose(freqs_ghz, f, rtol=0.0, atol=1e-6))
        if not 0 <= k < STATES or near.size != 1 or not np.isfinite(g) or not np.isfinite(ph):
            raise ValueError(f"{source}: line out of range {line[:60]!r}")
        if np.isfinite(gain[k, near[0]]):
            raise ValueError(f"{source}: state {k} at {f} GHz given twice")
        gain[k, near[0]] = g
        phase[k, near[0]] = ph
    if np.isnan(gain).any():
        k, index = np.argwhere(np.isnan(gain))[0]
        raise ValueError(f"{source}: no result for state {k} at {freqs_ghz[index]} GHz")
    return gain, phase


def agreement(model_gain_db, model_phase_deg, channel):
    """Largest |phase| and |gain| difference of the model from the channel, with where each lies.

    channel holds v(rf_out) per volt of source [k, f] at the model's points.
    Returns (phase_deg, (k, index), gain_db, (k, index)); the differences keep their sign.
    """
    channel = np.asarray(channel, dtype=complex)
    if channel.shape != np.shape(model_gain_db) or channel.shape != np.shape(model_phase_deg):
        raise ValueError("model and channel results differ in shape")
    if np.any(channel == 0) or not np.all(np.isfinite(channel)):
        raise ValueError("channel output is zero or not finite")
    phase_diff = wrap_deg(np.asarray(model_phase_deg) - np.degrees(np.angle(channel)))
    gain_diff = np.asarray(model_gain_db) - transducer_gain_db(channel, 1.0)
    worst_phase = np.unravel_index(np.argmax(np.abs(phase_diff)), phase_diff.shape)
    worst_gain = np.unravel_index(np.argmax(np.abs(gain_diff)), gain_diff.shape)
    return (float(phase_diff[worst_phase]), tuple(int(i) for i in worst_phase),
            float(gain_diff[worst_gain]), tuple(int(i) for i in worst_gain))
