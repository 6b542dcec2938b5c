"""Output compression from a stepped drive.

The compression bench holds a 42.5 GHz drive at one level after another and
writes the output and the source EMF (differential, before the source
resistance) as two real vectors:

    wrdata compression.txt v(rf_out) emf

Level k is held from first + k hold to first + (k + 1) hold, and its window
is the last --periods carrier periods before --guard. In each window the
entry fits the fundamental phasor of both vectors (measure.transient.phasor,
a Fourier integral over whole periods) and takes the large-signal gain as
their ratio. With the levels in rising order of EMF amplitude, whatever the
order in time, it prints for level K:

- pin_dbm_K, the available power of the source (EMF and --source-ohms);
- pout_dbm_K, the power into --load-ohms;
- comp_db_K and am_pm_deg_K, the gain's drop and phase shift from level 1;

and gain_db, the available gain at level 1, and in_p1db_dbm, out_p1db_dbm
and am_pm_at_p1db_deg at the first 1 dB of compression, each linear in input
dBm between the two levels around it. A positive phase shift is an output
that leads more at the higher level. A sweep that never compresses by 1 dB
fails. The table for the model, --tab (compression.tab in the run folder),
holds one line a level in the same order:

    comp <EMF amplitude, V> <gain ratio, real> <gain ratio, imaginary>

and is written only when every figure was found.

To show that each level has settled, the entry also fits the two halves of
each window and prints settle_db_max and settle_deg_max, the largest change
of gain from the first half to the second.

    python3 -m measure.compression compression.txt --freq 42.5e9
        --first 0 --hold 0.5e-9 --levels 11 --periods 8 --guard 0.01e-9
"""

import os
import sys

import numpy as np

from measure import cli
from measure.phasor import read_wrdata
from measure.transient import phasor

COMPRESSION_DB = 1.0


def level_windows(freq, first, hold, levels, periods, guard=0.0):
    """Windows of whole carrier periods at the end of each level."""
    if freq <= 0 or hold <= 0 or levels < 2 or guard < 0:
        raise ValueError("need freq and hold above 0, two or more levels and a guard of 0 or more")
    if periods < 2 or periods % 2:
        raise ValueError(f"{periods} periods in a window; give an even number, 2 or more")
    width = periods / freq
    if width + guard > hold:
        raise ValueError(f"{periods} periods and the guard do not fit in a hold of {hold:g} s")
    ends = first + hold * np.arange(1, levels + 1) - guard
    return [(end - width, end) for end in ends]


def halves(windows):
    """First and second halves of each window."""
    middles = [(start + stop) / 2 for start, stop in windows]
    first = [(start, middle) for (start, _), middle in zip(windows, middles)]
    second = [(middle, stop) for (_, stop), middle in zip(windows, middles)]
    return first, second


def level_phasors(t, out, emf, freq, windows):
    """Output and EMF phasors of each window."""
    out_ph = np.array([phasor(t, out, freq, start, stop) for start, stop in windows])
    emf_ph = np.array([phasor(t, emf, freq, start, stop) for start, stop in windows])
    return out_ph, emf_ph


def settling(early_out, early_emf, late_out, late_emf):
    """Largest change of gain, dB and degrees, from the first halves of the windows to the second."""
    change = (np.asarray(late_out) / np.asarray(late_emf)) / (np.asarray(early_out) / np.asarray(early_emf))
    return float(np.max(np.abs(20 * np.log10(np.abs(change))))), float(np.max(np.abs(np.degrees(np.angle(change)))))


def sweep(out_ph, emf_ph, source_ohms=100.0, load_ohms=50.0):
    """Per level, in rising EMF amplitude: amplitude, pin, pout (dBm) and gain ratio to the smallest."""
    out_ph = np.asarray(out_ph, dtype=complex)
    emf_ph = np.asarray(emf_ph, dtype=complex)
    if len(out_ph) != len(emf_ph) or len(out_ph) < 2:
        raise ValueError("need output and EMF phasors of two or more levels")
    amplitude = np.abs(emf_ph)
    if np.any(amplitude == 0) or np.any(out_ph == 0):
        raise ValueError("a level has no signal at the carrier")

    # Sort by drive
    order = np.argsort(amplitude, kind="stable")
    amplitude, out_ph, emf_ph = amplitude[order], out_ph[order], emf_ph[order]
    if np.any(np.diff(amplitude) <= 1e-6 * amplitude[1:]):
        raise ValueError("two levels have the same drive amplitude")

    # Powers and gain ratio
    pin = 10 * np.log10(amplitude ** 2 / (8 * source_ohms) / 1e-3)
    pout = 10 * np.log10(np.abs(out_ph) ** 2 / (2 * load_ohms) / 1e-3)
    gain = out_ph / emf_ph
    ratio = gain / gain[0]
    ratio[0] = 1.0
    return amplitude, pin, pout, ratio


def compression_db(ratio):
    return 20 * np.log10(1 / np.abs(ratio))


def turn_deg(ratio):
    """Phase of the gain ratio from the smallest level on, unwrapped."""
    return np.degrees(np.unwrap(np.angle(ratio)))


def p1db(pin, pout, ratio):
    """Input and output power and phase shift at the first 1 dB of compression."""
    comp = compression_db(ratio)
    turn = turn_deg(ratio)
    past = np.nonzero(comp >= COMPRESSION_DB)[0]
    if len(past) == 0:
        raise ValueError(f"the sweep never compresses by {COMPRESSION_DB:g} dB "
                         f"(largest {comp.max():.3g} dB, drive up to {pin[-1]:.3g} dBm)")
    k = int(past[0])
    share = (COMPRESSION_DB - comp[k - 1]) / (comp[k] - comp[k - 1])

    def between(values):
        return values[k - 1] + share * (values[k] - values[k - 1])

    return between(pin), between(pout), between(turn)


def write_tab(path, amplitude, ratio):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    lines = [f"# Large-signal gain against source amplitude at {corner}, from a transient of the channel",
             "# in state 0 at 42.5 GHz (benches/compression.sp), generated by measure/compression.py",
             "# (make compression). Do not edit.",
             *(f"comp {a:.6e} {r.real:.9f} {r.imag:.9f}" for a, r in zip(amplitude, ratio))]
    path.write_text("\n".join(lines) + "\n")


def _main(argv):
    parser = cli.Parser(prog="measure.compression",
                        description="Output compression and AM-PM from a stepped drive.")
    parser.add_argument("file", help="wrdata file of v(out) and the source EMF")
    parser.add_argument("--freq", type=float, required=True, help="carrier frequency, Hz")
    parser.add_argument("--first", type=float, default=0.0, help="start of the first level, s")
    parser.add_argument("--hold", type=float, required=True, help="time per level, s")
    parser.add_argument("--levels", type=int, required=True, help="number of levels")
    parser.add_argument("--periods", type=int, required=True, help="carrier periods in each window, even")
    parser.add_argument("--guard", type=float, default=0.0, help="time left out before the next level, s")
    parser.add_argument("--source-ohms", type=float, default=100.0)
    parser.add_argument("--load-ohms", type=float, default=50.0)
    parser.add_argument("--tab", default="compression.tab", help="table for the model")
    args = parser.parse_args(argv)

    # Drop a table of an earlier run
    tab = cli.data_path(args.tab)
    tab.unlink(missing_ok=True)

    # Fit each level
    windows = level_windows(args.freq, args.first, args.hold, args.levels, args.periods, args.guard)
    t, vectors = read_wrdata(cli.data_path(args.file), ["out", "emf"], complex_=False)
    try:
        out_ph, emf_ph = level_phasors(t, vectors["out"], vectors["emf"], args.freq, windows)
        early, late = halves(windows)
        settle_db, settle_deg = settling(*level_phasors(t, vectors["out"], vectors["emf"], args.freq, early),
                                         *level_phasors(t, vectors["out"], vectors["emf"], args.freq, late))
        amplitude, pin, pout, ratio = sweep(out_ph, emf_ph, args.source_ohms, args.load_ohms)
        in_p1db, out_p1db, am_pm = p1db(pin, pout, ratio)
    except ValueError as error:
        raise ValueError(f"{args.file}: {error}") from None

    # Figures, then the table
    figures = {}
    comp, turn = compression_db(ratio), turn_deg(ratio)
    for k in range(len(pin)):
        figures[f"pin_dbm_{k + 1}"] = pin[k]
        figures[f"pout_dbm_{k + 1}"] = pout[k]
        figures[f"comp_db_{k + 1}"] = comp[k]
        figures[f"am_pm_deg_{k + 1}"] = turn[k]
    figures["gain_db"] = pout[0] - pin[0]
    figures["in_p1db_dbm"] = in_p1db
    figures["out_p1db_dbm"] = out_p1db
    figures["am_pm_at_p1db_deg"] = am_pm
    figures["settle_db_max"] = settle_db
    figures["settle_deg_max"] = settle_deg
    problems = []
    cli.emit(figures, problems)
    if not problems:
        write_tab(tab, amplitude, ratio)
    return problems


def main(argv=None):
    return cli.run("measure.compression", _main, argv)


if __name__ == "__main__":
    sys.exit(main())
