"""Phase of each code from a transient.

The main bench writes the output and a reference carrier as two real
vectors:

    wrdata main.txt v(out) v(ref)

and `python3 -m measure.transient main.txt --freq 42.5e9` prints
phase_err_max_deg, code_err_deg_K and code_amp_mv_K. The windows are given
either as 16 start:stop pairs (--windows) or by --period, --first, --width
and --guard, where code k occupies [first + k period, first + (k + 1) period)
and its window is the last --width seconds before --guard. With --drift it
also prints drift_max_deg, the largest change of a code's phase from the first
half of its window to the second, which shows a code still settling.

The phasor is a weighted least-squares fit on the raw time points, because
ngspice's steps are uneven and interpolation would add an error of its own.
Each point is weighted by its share of the window (trapezoid rule), so a
dense stretch does not outvote a sparse one and harmonics over whole periods
nearly drop out, as in a Fourier integral. A pure sinusoid is fitted exactly
whatever the spacing, but no step inside a window may exceed 1/8 of a period.
"""

import sys

import numpy as np

from measure import cli
from measure.phasor import parse_pair, read_wrdata, wrap_deg

CODES = 16
STEP_DEG = 360.0 / CODES
POINTS_PER_PERIOD = 8


def phasor(t, v, f, t_start, t_stop):
    """Complex amplitude A with v(t) = Re(A exp(j 2 pi f t)) + c inside [t_start, t_stop]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("time and value must be 1-D arrays of one length")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not increasing")
    period = 1.0 / f
    if t_stop - t_start < period * (1 - 1e-9):
        raise ValueError(f"window {t_start:g}:{t_stop:g} s is shorter than one period")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:g}:{t_stop:g} s lies outside the data "
                         f"({t[0]:g} to {t[-1]:g} s)")

    # Take the points inside the window
    inside = (t >= t_start) & (t <= t_stop)
    times = t[inside]
    values = v[inside]
    edges = np.concatenate(([t_start], times, [t_stop]))
    if len(times) < 3 or np.max(np.diff(edges)) > period / POINTS_PER_PERIOD:
        raise ValueError(f"window {t_start:g}:{t_stop:g} s has a time step above 1/"
                         f"{POINTS_PER_PERIOD} of a period; lower the bench's maximum step")

    # Weight each point by its share of the window
    steps = np.diff(times)
    weight = np.zeros(len(times))
    weight[:-1] += steps / 2
    weight[1:] += steps / 2
    root = np.sqrt(weight)

    # Fit a cos + b sin + c
    phase = 2 * np.pi * f * times
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones(len(times))))
    (a, b, _), *_ = np.linalg.lstsq(basis * root[:, np.newaxis], values * root, rcond=None)
    return complex(a, -b)


def code_phasors(t, vout, vref, f, windows):
    """Output and reference phasors of each code's window."""
    windows = list(windows)
    if len(windows) != CODES:
        raise ValueError(f"{len(windows)} windows where {CODES} codes are expected")
    out = np.array([phasor(t, vout, f, start, stop) for start, stop in windows])
    ref = np.array([phasor(t, vref, f, start, stop) for start, stop in windows])
    return out, ref


def errors_from_phasors(out, ref):
    """Phase error of each code from its phasors, and the worst magnitude."""
    if np.any(out == 0) or np.any(ref == 0):
        raise ValueError("a window has no signal at the carrier")
    relative = np.degrees(np.angle(out / ref))
    errors = wrap_deg(relative - relative[0] - STEP_DEG * np.arange(CODES))
    return errors, float(np.max(np.abs(errors)))


def step_phase_errors(t, vout, vref, f, windows):
    """Phase error of each code against k * 22.5 deg from code 0, and the worst magnitude."""
    return errors_from_phasors(*code_phasors(t, vout, vref, f, windows))


def phase_drifts(t, vout, vref, f, windows):
    """Phase of each window's second half against its first half (deg), and the worst magnitude."""
    halves = [((start, (start + stop) / 2), ((start + stop) / 2, stop)) for start, stop in windows]
    out_first, ref_first = code_phasors(t, vout, vref, f, [first for first, _ in halves])
    out_second, ref_second = code_phasors(t, vout, vref, f, [second for _, second in halves])
    if np.any(out_first == 0) or np.any(out_second == 0):
        raise ValueError("a half window has no signal at the carrier")
    drifts = np.degrees(np.angle((out_second / ref_second) / (out_first / ref_first)))
    return drifts, float(np.max(np.abs(drifts)))


def periodic_windows(period, first, width, guard=0.0):
    """Windows of the last `width` before `guard` in each of 16 codes of `period` from `first`."""
    if width <= 0 or guard < 0 or width + guard > period:
        raise ValueError("window width and guard must fit inside one code period")
    ends = first + period * np.arange(1, CODES + 1) - guard
    return [(end - width, end) for end in ends]


def _main(argv):
    parser = cli.Parser(prog="measure.transient",
                        description="Phase step error of the 16 codes from a transient.")
    parser.add_argument("file", help="wrdata file of v(out) and v(ref)")
    parser.add_argument("--freq", type=float, required=True, help="carrier frequency, Hz")
    parser.add_argument("--windows", nargs="+", metavar="START:STOP",
                        help="one measurement window per code, s")
    parser.add_argument("--period", type=float, help="time per code, s")
    parser.add_argument("--first", type=float, default=0.0, help="start of code 0, s")
    parser.add_argument("--width", type=float, help="window length at the end of each code, s")
    parser.add_argument("--guard", type=float, default=0.0,
                        help="time left out before the next code, s")
    parser.add_argument("--drift", action="store_true",
                        help="also print each code's phase drift across its window")
    args = parser.parse_args(argv)

    # Choose the windows
    if args.windows and args.period is None:
        windows = [parse_pair(text) for text in args.windows]
    elif args.period is not None and args.width is not None and not args.windows:
        windows = periodic_windows(args.period, args.first, args.width, args.guard)
    else:
        raise ValueError("give either --windows or --period with --width")
    if len(windows) != CODES:
        raise ValueError(f"{len(windows)} windows where {CODES} codes are expected")

    # Fit each code
    t, vectors = read_wrdata(cli.data_path(args.file), ["out", "ref"], complex_=False)
    try:
        out, ref = code_phasors(t, vectors["out"], vectors["ref"], args.freq, windows)
        errors, worst = errors_from_phasors(out, ref)
        if args.drift:
            drifts, worst_drift = phase_drifts(t, vectors["out"], vectors["ref"], args.freq, windows)
    except ValueError as error:
        raise ValueError(f"{args.file}: {error}") from None

    figures = {"phase_err_max_deg": worst}
    for k in range(CODES):
        figures[f"code_err_deg_{k}"] = float(errors[k])
    for k in range(CODES):
        figures[f"code_amp_mv_{k}"] = 1e3 * abs(out[k])
    if args.drift:
        figures["drift_max_deg"] = worst_drift
        for k in range(CODES):
            figures[f"code_drift_deg_{k}"] = float(drifts[k])
    problems = []
    cli.emit(figures, problems)
    return problems


def main(argv=None):
    return cli.run("measure.transient", _main, argv)


if __name__ == "__main__":
    sys.exit(main())
