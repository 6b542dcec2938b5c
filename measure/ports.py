"""Network parameters of the channel.

The stability and s22 benches measure the open-circuit Z matrix of the
three ports in_p, in_n and out in three ac runs. Run j drives a 1 A ac
current into port j with the other ports left as the circuit presents them,
and the port voltages of that run are column j of Z. One file holds one
state, with all nine complex vectors written after the third run:

    wrdata z_state0.txt ac1.z11 ac1.z21 ac1.z31 ac2.z12 ac2.z22 ac2.z32 z13 z23 z33

The entries take one or more such files (wildcards allowed) and report the
worst over all of them:

    python3 -m measure.ports stability z_state*.txt   prints mu_min, mu_min_freq_ghz
    python3 -m measure.ports s22 z_state*.txt         prints s22_max_db

--band FMIN FMAX judges only the points inside it. With --wide, stability
also prints mu_min_200 and mu_min_200_ghz over 1 to 200 GHz, which the sweep
must cover, and with --active FMIN FMAX mu_min_active and mu_min_active_ghz
over that band, where the channel has gain. With --pad-ff C, s22 also prints
s22_pad_max_db with C from the output port to ground, as a bond pad adds it;
the capacitor is added to the measured Z matrix, which is exact for a linear
network.

Each port is referred to 50 ohm single-ended, so the differential input
is a 100 ohm port.
"""

import sys

import numpy as np

from measure import cli
from measure.phasor import read_wrdata

Z0 = 50.0
Z_NAMES = ["z11", "z21", "z31", "z12", "z22", "z32", "z13", "z23", "z33"]
S22_FLOOR_DB = -300.0
WIDE_BAND = (1e9, 200e9)
BAND_RTOL = 1e-9


def _square_stack(matrix, what):
    matrix = np.asarray(matrix, dtype=complex)
    single = matrix.ndim == 2
    if single:
        matrix = matrix[np.newaxis]
    if matrix.ndim != 3 or matrix.shape[1] != matrix.shape[2]:
        raise ValueError(f"{what} must be [n_freq, N, N], got shape {matrix.shape}")
    return matrix, single


def z_to_s(z, z0=Z0):
    """S matrix of an N-port from its Z matrix, with real reference z0 (scalar or per port)."""
    z, single = _square_stack(z, "Z")
    ports = z.shape[1]
    reference = np.broadcast_to(np.asarray(z0, dtype=float), (ports,))
    if np.any(reference <= 0):
        raise ValueError("reference impedances must be positive")

    # Form S = F (Z - G) (Z + G)^-1 F^-1 with F = diag(1 / (2 sqrt(z0)))
    g = np.diag(reference)
    scale = np.sqrt(reference)
    try:
        inverse = np.linalg.inv(z + g)
    except np.linalg.LinAlgError:
        raise ValueError("Z + Z0 is singular") from None
    s = (z - g) @ inverse
    s = s * (scale[np.newaxis, np.newaxis, :] / scale[np.newaxis, :, np.newaxis])
    return s[0] if single else s


def mixed_mode_diff_in(s3):
    """2-port of differential input (ports 1, 2) to single-ended output (port 3)."""
    s3, single = _square_stack(s3, "S")
    if s3.shape[1] != 3:
        raise ValueError(f"expected a 3-port, got {s3.shape[1]} ports")

    # Transform to differential, common and output waves
    root = np.sqrt(0.5)
    m = np.array([[root, -root, 0.0],
                  [root, root, 0.0],
                  [0.0, 0.0, 1.0]])
    mixed = m @ s3 @ m.T

    # Drop the common mode
    keep = [0, 2]
    s2 = mixed[:, keep][:, :, keep]
    return s2[0] if single else s2


def _two_port(s):
    s, _ = _square_stack(s, "S")
    if s.shape[1] != 2:
        raise ValueError(f"expected a 2-port, got {s.shape[1]} ports")
    return s


def mu(s):
    """Edwards-Sinsky mu of the load side, per frequency."""
    s = _two_port(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def mu_prime(s):
    """Edwards-Sinsky mu of the source side, per frequency."""
    s = _two_port(s)
    return mu(s[:, ::-1, ::-1])


def mu_min(s):
    """Least of mu and mu' over frequency, and the index where it falls."""
    both = np.minimum(mu(s), mu_prime(s))
    if np.any(np.isnan(both)):
        raise ValueError("mu is not a number at some frequency")
    index = int(np.argmin(both))
    return float(both[index]), index


def s22_db(s):
    """Output reflection of a 2-port per frequency, dB, floored at -300 dB."""
    s = _two_port(s)
    magnitude = np.maximum(np.abs(s[:, 1, 1]), 10 ** (S22_FLOOR_DB / 20))
    return 20.0 * np.log10(magnitude)


def shunt_at_port(z, freq, port, capacitance):
    """Z matrices with a capacitor from one port to ground: Z - z_col z_row y / (1 + y z_pp)."""
    z, single = _square_stack(z, "Z")
    freq = np.asarray(freq, dtype=float)
    if freq.shape != (z.shape[0],):
        raise ValueError(f"{len(freq)} frequencies for {z.shape[0]} Z matrices")
    y = 2j * np.pi * freq * capacitance
    column = z[:, :, port]
    row = z[:, port, :]
    shunted = z - (y / (1 + y * z[:, port, port]))[:, None, None] * column[:, :, None] * row[:, None, :]
    return shunted[0] if single else shunted


def read_z3(path):
    """Frequencies and 3-port Z matrices [n, 3, 3] from one state's file."""
    freq, vectors = read_wrdata(path, Z_NAMES, complex_=True)
    z = np.empty((len(freq), 3, 3), dtype=complex)
    for name in Z_NAMES:
        row, column = int(name[1]) - 1, int(name[2]) - 1
        z[:, row, column] = vectors[name]
    return freq, z


def channel_two_port(path, pad=0.0):
    """Frequencies and the channel's 2-port S matrix from one state's file, with pad farads at the output."""
    freq, z = read_z3(path)
    if pad:
        z = shunt_at_port(z, freq, 2, pad)
    try:
        s3 = z_to_s(z, Z0)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return freq, mixed_mode_diff_in(s3)


def _band_mask(path, freq, band):
    if band is None:
        return np.ones(len(freq), dtype=bool)
    mask = (freq >= band[0] * (1 - BAND_RTOL)) & (freq <= band[1] * (1 + BAND_RTOL))
    if not np.any(mask):
        raise ValueError(f"{path}: no frequency point in the band")
    return mask


def _covered_mask(path, freq, band):
    if freq[0] > band[0] * (1 + BAND_RTOL) or freq[-1] < band[1] * (1 - BAND_RTOL):
        raise ValueError(f"{path}: sweep from {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz "
                         f"does not cover {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")
    return _band_mask(path, freq, band)


def _main(argv):
    parser = cli.Parser(prog="measure.ports",
                        description="Stability and output match from 3-port Z matrices.")
    parser.add_argument("figure", choices=["stability", "s22"])
    parser.add_argument("files", nargs="+", help="one wrdata file of z11..z33 per state")
    parser.add_argument("--band", nargs=2, type=float, metavar=("FMIN", "FMAX"),
                        help="judge only these frequencies, Hz (default: the whole file)")
    parser.add_argument("--wide", action="store_true",
                        help="stability only: also mu_min_200 over 1 to 200 GHz")
    parser.add_argument("--active", nargs=2, type=float, metavar=("FMIN", "FMAX"),
                        help="stability only: also mu_min_active over this band, Hz")
    parser.add_argument("--pad-ff", type=float,
                        help="s22 only: also s22_pad_max_db with this capacitance (fF) at the output")
    parser.add_argument("--states", type=int,
                        help="number of state files expected")
    args = parser.parse_args(argv)
    if args.wide and args.figure != "stability":
        raise ValueError("--wide applies to stability only")
    if args.active and args.figure != "stability":
        raise ValueError("--active applies to stability only")
    if args.pad_ff is not None and (args.figure != "s22" or not args.pad_ff > 0):
        raise ValueError("--pad-ff takes a positive capacitance and applies to s22 only")

    # Collect the state files
    paths = cli.data_paths(args.files)
    if args.states is not None and len(paths) != args.states:
        raise ValueError(f"{len(paths)} state files where {args.states} are expected")

    # Find the worst over states and frequencies
    figures = {}
    worst = None
    worst_wide = None
    worst_active = None
    worst_pad = None
    for path in paths:
        freq_all, s2_all = channel_two_port(path)
        mask = _band_mask(path, freq_all, args.band)
        freq, s2 = freq_all[mask], s2_all[mask]
        if args.figure == "stability":
            value, index = mu_min(s2)
            if worst is None or value < worst[0]:
                worst = (value, freq[index])
            if args.wide:
                wide = _covered_mask(path, freq_all, WIDE_BAND)
                value, index = mu_min(s2_all[wide])
                if worst_wide is None or value < worst_wide[0]:
                    worst_wide = (value, freq_all[wide][index])
            if args.active:
                active = _covered_mask(path, freq_all, args.active)
                value, index = mu_min(s2_all[active])
                if worst_active is None or value < worst_active[0]:
                    worst_active = (value, freq_all[active][index])
        else:
            value = float(np.max(s22_db(s2)))
            if worst is None or value > worst[0]:
                worst = (value, None)
            if args.pad_ff is not None:
                _, s2_pad = channel_two_port(path, args.pad_ff * 1e-15)
                value = float(np.max(s22_db(s2_pad[mask])))
                if worst_pad is None or value > worst_pad:
                    worst_pad = value

    if args.figure == "stability":
        figures["mu_min"] = worst[0]
        figures["mu_min_freq_ghz"] = worst[1] / 1e9
        if args.wide:
            figures["mu_min_200"] = worst_wide[0]
            figures["mu_min_200_ghz"] = worst_wide[1] / 1e9
        if args.active:
            figures["mu_min_active"] = worst_active[0]
            figures["mu_min_active_ghz"] = worst_active[1] / 1e9
    else:
        figures["s22_max_db"] = worst[0]
        if args.pad_ff is not None:
            figures["s22_pad_max_db"] = worst_pad
    problems = []
    cli.emit(figures, problems)
    return problems


def main(argv=None):
    return cli.run("measure.ports", _main, argv)


if __name__ == "__main__":
    sys.exit(main())
