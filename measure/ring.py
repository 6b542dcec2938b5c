"""Common-mode ring after a kick, with the bias network's recovery taken out.

The stability bench kicks the bases of every pair and writes the common mode
of each pair's bases as real vectors:

    wrdata ring.txt cm_lca cm_core cm_drv

and `python3 -m measure.ring ring.txt` prints cm_growth, the largest over the
three pairs of the late peak-to-peak ring over the early one, and each pair's
ring in both windows. The slow recovery of the bias network (about 2 ns) would
swamp the ring, so each signal first loses its centred moving average over
--average seconds, a high-pass that passes the tens of GHz at which a pair
could ring. The average is taken from the trapezoid integral of the raw
points, because ngspice's steps are uneven.
"""

import sys

import numpy as np

from measure import cli
from measure.phasor import parse_pair, read_wrdata

PAIRS = ["cm_lca", "cm_core", "cm_drv"]


def high_pass(t, v, width):
    """v less its centred moving average over width, at the points whose whole average lies in the data."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 3:
        raise ValueError("time and value must be 1-D arrays of one length, three points or more")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not increasing")
    if not width > 0:
        raise ValueError(f"average width {width:g} s is not positive")

    # Moving average from the running trapezoid integral
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    inside = (t - width / 2 >= t[0]) & (t + width / 2 <= t[-1])
    times = t[inside]
    average = (np.interp(times + width / 2, t, integral) - np.interp(times - width / 2, t, integral)) / width
    return times, v[inside] - average


def peak_to_peak(t, v, start, stop):
    """Peak-to-peak of v inside [start, stop]; a window with too few points raises ValueError."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"window {start:g}:{stop:g} s holds fewer than three points of the high-passed signal")
    return float(np.ptp(v[inside]))


def growth(t, v, early, late, width):
    """(late ring / early ring, early ring, late ring) of one signal, after the high-pass."""
    times, ring = high_pass(t, v, width)
    first = peak_to_peak(times, ring, *early)
    last = peak_to_peak(times, ring, *late)
    if not first > 0:
        raise ValueError(f"no ring in the early window {early[0]:g}:{early[1]:g} s")
    return last / first, first, last


def _main(argv):
    parser = cli.Parser(prog="measure.ring")
    parser.add_argument("file", help="wrdata file of cm_lca, cm_core and cm_drv")
    parser.add_argument("--early", type=parse_pair, default=(0.2e-9, 0.7e-9), help="START:STOP (s)")
    parser.add_argument("--late", type=parse_pair, default=(5.5e-9, 6.0e-9), help="START:STOP (s)")
    parser.add_argument("--average", type=float, default=100e-12, help="moving-average width (s)")
    args = parser.parse_args(argv)
    if not args.early[1] <= args.late[0]:
        raise ValueError("the early window must end before the late one starts")

    # Ring of each pair, and the worst growth
    path = cli.data_path(args.file)
    t, vectors = read_wrdata(path, PAIRS, complex_=False)
    figures = {}
    worst = None
    for name in PAIRS:
        ratio, first, last = growth(t, vectors[name], args.early, args.late, args.average)
        pair = name.removeprefix("cm_")
        figures[f"ring_{pair}_early_mv"] = first * 1e3
        figures[f"ring_{pair}_late_mv"] = last * 1e3
        worst = ratio if worst is None else max(worst, ratio)
    figures["cm_growth"] = worst
    problems = []
    cli.emit(figures, problems)
    return problems


def main(argv=None):
    return cli.run("measure.ring", _main, argv)


if __name__ == "__main__":
    sys.exit(main())
