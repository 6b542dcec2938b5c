"""Beam patterns of a linear array of channels, from the model."""

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from scripts.model_sweep import FREQS_GHZ, ROOT, run_levels  # noqa: E402

STATES = 16
STEP_DEG = 360.0 / STATES
ANGLES = np.linspace(-90.0, 90.0, 3601)


def element_phases(elements, steer_deg, spacing=0.5):
    """Phase in deg that element n needs to steer a half-wavelength array to steer_deg."""
    return -360.0 * spacing * np.arange(elements) * np.sin(np.radians(steer_deg))


def states_for(phases_deg):
    """Nearest of the 16 states for each wanted phase."""
    return np.mod(np.rint(np.asarray(phases_deg) / STEP_DEG), STATES).astype(int)


def array_factor_db(weights, angles_deg=ANGLES, spacing=0.5):
    """Array factor in dB against its own peak, for complex element weights."""
    weights = np.asarray(weights, dtype=complex)
    n = np.arange(len(weights))
    space = 2 * np.pi * spacing * np.outer(np.sin(np.radians(angles_deg)), n)
    factor = np.abs(np.exp(1j * space) @ weights)
    if factor.max() == 0:
        raise ValueError("the array factor is zero everywhere")
    with np.errstate(divide="ignore"):
        return 20 * np.log10(factor / factor.max())


def beam_figures(pattern_db, angles_deg=ANGLES):
    """Pointing angle and the highest sidelobe (dB) outside the main lobe's first nulls."""
    peak = int(np.argmax(pattern_db))
    left = peak
    while left > 0 and pattern_db[left - 1] < pattern_db[left]:
        left -= 1
    right = peak
    while right < len(pattern_db) - 1 and pattern_db[right + 1] < pattern_db[right]:
        right += 1
    outside = np.concatenate([pattern_db[:left], pattern_db[right + 1:]])
    sidelobe = float(outside.max()) if outside.size else float("-inf")
    return float(angles_deg[peak]), sidelobe


def main(argv=None):
    parser = argparse.ArgumentParser(description="Beam patterns of an array of channels from the model.")
    parser.add_argument("--table", default=str(ROOT / "model" / "txch_tt.tab"))
    parser.add_argument("--elements", type=int, default=8)
    parser.add_argument("--steer", type=float, nargs="+", default=[0.0, 15.0, 30.0, 45.0])
    parser.add_argument("--png", help="write the patterns at 42.5 GHz here")
    parser.add_argument("--run-name", default="the model's tt table")
    args = parser.parse_args(argv)

    # The model's phasor of every state
    try:
        with tempfile.TemporaryDirectory() as folder:
            print(f"beam_pattern: reading the 16 states from the model of {args.table}", file=sys.stderr)
            gains, phases = run_levels(args.table, [0.0], folder)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"beam_pattern: {error}", file=sys.stderr)
        return 1
    phasor = 10 ** (gains[0] / 20) * np.exp(1j * np.radians(phases[0]))

    # Steer with the nearest states and compare with an ideal phase shifter
    centre = int(np.argmin(np.abs(FREQS_GHZ - 42.5)))
    figure, axis = plt.subplots(figsize=(9, 4.6), dpi=100)
    for steer in args.steer:
        states = states_for(element_phases(args.elements, steer))
        for index, freq in enumerate(FREQS_GHZ):
            # Spacing is half a wavelength at 42.5 GHz, so a phase-shifted beam squints with frequency
            weights = phasor[states, index] / phasor[0, index]
            pattern = array_factor_db(weights, spacing=0.5 * freq / 42.5)
            pointing, sidelobe = beam_figures(pattern)
            tag = f"{steer:g}_{freq:g}".replace(".", "p").replace("-", "m")
            print(f"pointing_deg_{tag} = {pointing:.4g}")
            print(f"sidelobe_db_{tag} = {sidelobe:.4g}")
            if index == centre:
                axis.plot(ANGLES, pattern, label=f"steered to {steer:g}°")
    ideal = array_factor_db(np.ones(args.elements))
    axis.plot(ANGLES, ideal, color="grey", linestyle=":", label="ideal, broadside")
    axis.set_ylim(-40, 1)
    axis.set_xlim(-90, 90)
    axis.set_xlabel("Angle from broadside (°)")
    axis.set_ylabel("Array factor (dB)")
    axis.set_title(f"{args.elements} channels, half-wavelength spacing, 42.5 GHz, nearest of the 16 states")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    figure.text(0.01, 0.01, f"From the model with {args.run_name}. Made by scripts/beam_pattern.py.",
                fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    if args.png:
        figure.savefig(args.png)
        print(f"beam_pattern: wrote {args.png}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
