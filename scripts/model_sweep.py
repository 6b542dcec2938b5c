"""Output compression of every state from the model."""

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import compression, model  # noqa: E402
from scripts.model_bench import compile_model, run_model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQS_GHZ = np.array([40.0, 42.5, 45.0])
SOURCE_OHMS = 100.0


def run_levels(table, levels, folder):
    """Gain and phase [level, k, f] from the SV model with the controller, one Icarus run a level."""
    binary = compile_model(ROOT, folder)
    gains, phases = [], []
    for level in levels:
        gain, phase = model.read_model_output(run_model(binary, table, FREQS_GHZ[0], FREQS_GHZ[1] - FREQS_GHZ[0],
                                                        len(FREQS_GHZ), source_v=level), FREQS_GHZ)
        gains.append(gain)
        phases.append(phase)
    return np.array(gains), np.array(phases)


def compression_points(levels, gains, phases):
    """Output power at 1 dB compression [k, f], dBm, from the model's levels."""
    levels = np.asarray(levels, dtype=float)
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the source levels must rise")
    pin = 10 * np.log10(levels ** 2 / (8 * SOURCE_OHMS) / 1e-3)
    out = np.empty(gains.shape[1:])
    for k in range(gains.shape[1]):
        for index in range(gains.shape[2]):
            change = gains[:, k, index] - gains[0, k, index]
            turn = np.radians(phases[:, k, index] - phases[0, k, index])
            ratio = 10 ** (change / 20) * np.exp(1j * turn)
            _, out[k, index], _ = compression.p1db(pin, pin + gains[:, k, index], ratio)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output P1dB of the 16 states at 40, 42.5 and 45 GHz from the model.")
    parser.add_argument("--table", default=str(ROOT / "model" / "txch_tt.tab"))
    parser.add_argument("--levels", type=int, default=40, help="source levels from 10 mV to 0.36 V")
    args = parser.parse_args(argv)
    levels = np.geomspace(0.01, 0.36, args.levels)
    try:
        with tempfile.TemporaryDirectory() as folder:
            print(f"model_sweep: {args.levels} source levels through the model of {args.table}", file=sys.stderr)
            gains, phases = run_levels(args.table, levels, folder)
        out = compression_points(levels, gains, phases)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    for index, freq in enumerate(FREQS_GHZ):
        tag = f"{freq:g}".replace(".", "p")
        print(f"out_p1db_min_dbm_{tag} = {out[:, index].min():.4g}")
        print(f"out_p1db_max_dbm_{tag} = {out[:, index].max():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
