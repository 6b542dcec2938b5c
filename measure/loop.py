"""Loop gain from two injections at one break.

The refloop bench breaks the core's unit-gate loop at a 0 V source between
the driving side A (the follower's output) and the driven side B (the
reference half-unit's gate). Run 1 puts 1 V ac in the source; run 2 puts
1 A ac into B. The bench writes three complex vectors:

    wrdata refloop.txt ac1.v(a) ac1.v(b) ac2.i(source)

where i(source) flows from A to B. With Tv = -v(a)/v(b) and
Ti = -i / (i + 1), the loop gain is (Middlebrook)

    T = (Tv Ti - 1) / (Tv + Ti + 2)

whatever the impedances on either side of the break.
`python3 -m measure.loop refloop.txt` prints loop_gain_lf_db (at the lowest
frequency), loop_ugf_mhz (the last fall of |T| through 1) and loop_pm_deg,
180 deg plus the phase of T, the least at any crossing of |T| through 1.
The phase is followed from the lowest frequency, where T must be positive
(negative feedback); the sweep must start above and end below unity gain.
"""

import sys

import numpy as np

from measure import cli
from measure.phasor import read_wrdata

NAMES = ["va", "vb", "i"]
LF_PHASE_LIMIT_DEG = 45.0


def combine(v_a, v_b, i_ab):
    """Loop gain from the voltage run's v(a), v(b) and the current run's i(a to b)."""
    v_a, v_b, i_ab = (np.asarray(x, dtype=complex) for x in (v_a, v_b, i_ab))
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = -v_a / v_b
        ti = -i_ab / (i_ab + 1.0)
        t = (tv * ti - 1.0) / (tv + ti + 2.0)
    if not np.all(np.isfinite(t)):
        raise ValueError("the loop gain is not finite at some frequency")
    return t


def _log_cross(freq, value, index):
    """Log-frequency where value (in dB) crosses 0 between index and index + 1."""
    f0, f1 = np.log10(freq[index]), np.log10(freq[index + 1])
    y0, y1 = value[index], value[index + 1]
    share = y0 / (y0 - y1)
    return share, 10 ** (f0 + share * (f1 - f0))


def margins(freq, t):
    """Low-frequency gain (dB), unity-gain frequency (Hz) and phase margin (deg)."""
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.ndim != 1 or freq.shape != t.shape or len(freq) < 2:
        raise ValueError("frequency and loop gain must be 1-D arrays of one length, 2 or more")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency is not positive and increasing")

    # Follow the phase from the lowest frequency
    db = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > LF_PHASE_LIMIT_DEG:
        raise ValueError(f"loop gain at {freq[0]:g} Hz has phase {phase[0]:.1f} deg, "
                         "not the positive value of negative feedback")
    if db[0] <= 0:
        raise ValueError(f"loop gain at {freq[0]:g} Hz is {db[0]:.2f} dB, not above unity")
    if db[-1] >= 0:
        raise ValueError(f"loop gain at {freq[-1]:g} Hz is {db[-1]:.2f} dB; "
                         "the sweep ends before unity gain")

    # Each crossing of unity gain, up or down
    above = db >= 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    margin = None
    ugf = None
    for index in crossings:
        share, f = _log_cross(freq, db, index)
        pm = 180.0 + phase[index] + share * (phase[index + 1] - phase[index])
        margin = pm if margin is None else min(margin, pm)
        if above[index]:
            ugf = f
    return float(db[0]), float(ugf), float(margin)


def _main(argv):
    parser = cli.Parser(prog="measure.loop",
                        description="Loop gain, unity-gain frequency and phase margin.")
    parser.add_argument("file", help="wrdata file of v(a), v(b) and i(a to b)")
    args = parser.parse_args(argv)

    freq, vectors = read_wrdata(cli.data_path(args.file), NAMES, complex_=True)
    try:
        t = combine(vectors["va"], vectors["vb"], vectors["i"])
        gain_db, ugf, pm = margins(freq, t)
    except ValueError as error:
        raise ValueError(f"{args.file}: {error}") from None

    figures = {"loop_gain_lf_db": gain_db, "loop_ugf_mhz": ugf / 1e6, "loop_pm_deg": pm}
    problems = []
    cli.emit(figures, problems)
    return problems


def main(argv=None):
    return cli.run("measure.loop", _main, argv)


if __name__ == "__main__":
    sys.exit(main())
