"""Test-pin current check.

In test mode the controller steps through 32 steps, step s showing code s // 2
and routing the I DAC (s even) or the Q DAC (s odd) to the test pin. The
nominal current of a channel is its DAC magnitude from the decode table
times the 200 uA unit, so full scale is 3.0 mA, and the allowance is the
larger of 5% of nominal and 1% of full scale.

The decode table is read from rtl/phase_table.svh, one line per state in
state order, in exactly this form:

      '{4'd14, 4'd6, 1'b0, 1'b0},  // state 1

that is I magnitude, Q magnitude, I inversion and Q inversion (the comma
after the last entry may be left out). A line whose comment starts with
`state` but has another form is an error, as is an entry without that
comment.

The testpin bench writes one real vector, the current into the test pin in
amperes, positive when the channel sinks it:

    wrdata testpin.txt itest

`python3 -m measure.testpin testpin.txt --table rtl/phase_table.svh
--period T --first-edge T0` samples step s at T0 + (s + 1) T - before and
prints err_ratio and worst_step, settle_ns, the longest time from a step's
edge until the pin stays within a quarter of its allowance of the sampled
value, and pin_after_exit_ua, the largest current
in the window given by --exit-window.
"""

import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from measure import cli
from measure.phasor import parse_pair, read_wrdata

STATES = 16
CHANNELS = 2
STEPS = STATES * CHANNELS
UNIT_CURRENT = 200e-6
FULL_SCALE = 3.0e-3
NOMINAL_SHARE = 0.05
FULL_SCALE_SHARE = 0.01
SETTLE_SHARE = 0.25
MAGNITUDE_MAX = 15

TableEntry = namedtuple("TableEntry", "i_mag q_mag i_neg q_neg")

STATE_COMMENT = re.compile(r"//\s*state\b")
ENTRY_START = re.compile(r"'\{\s*4'd")
ENTRY = re.compile(r"\s*'\{\s*4'd(\d+)\s*,\s*4'd(\d+)\s*,\s*1'b([01])\s*,\s*1'b([01])\s*\}"
                   r"\s*,?\s*//\s*state\s+(\d+)\s*")


def read_testpin(path):
    """Time and test-pin current of the testpin bench's wrdata file."""
    t, vectors = read_wrdata(path, ["itest"], complex_=False)
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{path}: time is not increasing")
    return t, vectors["itest"]


def read_phase_table(path):
    """Decode table as 16 TableEntry rows in state order."""
    path = Path(path)
    lines = cli.read_text(path).splitlines()

    # Parse the state lines
    entries = []
    for number, line in enumerate(lines, 1):
        has_comment = STATE_COMMENT.search(line)
        if not has_comment and not ENTRY_START.search(line):
            continue
        match = ENTRY.fullmatch(line)
        if not match:
            raise ValueError(f"{path}: line {number} is not a table entry of the form "
                             f"'{{4'dI, 4'dQ, 1'bI, 1'bQ}},  // state K': {line.strip()[:60]}")
        i_mag, q_mag, i_neg, q_neg, state = (int(group) for group in match.groups())
        if state != len(entries):
            raise ValueError(f"{path}: line {number} is state {state} where state "
                             f"{len(entries)} is expected")
        if i_mag > MAGNITUDE_MAX or q_mag > MAGNITUDE_MAX:
            raise ValueError(f"{path}: line {number} has a magnitude above {MAGNITUDE_MAX}")
        entries.append(TableEntry(i_mag, q_mag, i_neg, q_neg))

    if len(entries) != STATES:
        raise ValueError(f"{path}: {len(entries)} states where {STATES} are expected")
    return entries


def nominal_currents(table):
    """Nominal pin current of each code and channel (I, Q), [16, 2] in A."""
    if len(table) != STATES:
        raise ValueError(f"{len(table)} states where {STATES} are expected")
    magnitudes = np.array([[entry.i_mag, entry.q_mag] for entry in table], dtype=float)
    return magnitudes * UNIT_CURRENT


def allowance(nominal):
    """Allowed current error: max(5% of nominal, 1% of full scale)."""
    return np.maximum(NOMINAL_SHARE * np.abs(nominal), FULL_SCALE_SHARE * FULL_SCALE)


def error_ratios(measured, table):
    """|measured - nominal| / allowance for each code and channel, [16, 2]."""
    measured = np.asarray(measured, dtype=float)
    nominal = nominal_currents(table)
    if measured.shape != nominal.shape:
        raise ValueError(f"measured currents have shape {measured.shape}, "
                         f"expected {nominal.shape}")
    return np.abs(measured - nominal) / allowance(nominal)


def err_ratio(measured, table):
    """Worst error ratio and its step (2 * code + channel)."""
    ratios = error_ratios(measured, table)
    step = int(np.argmax(ratios.reshape(-1)))
    return float(ratios.reshape(-1)[step]), step


def sample_steps(t, current, period, first_edge, before):
    """Pin current of each of the 32 steps just before the following edge, [16, 2]."""
    if not 0 < before < period:
        raise ValueError("--before must lie between 0 and one period")
    times = first_edge + period * np.arange(1, STEPS + 1) - before
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError(f"step samples from {times[0]:g} to {times[-1]:g} s fall outside "
                         f"the data ({t[0]:g} to {t[-1]:g} s)")
    return np.interp(times, t, current).reshape(STATES, CHANNELS)


def settle_times(t, current, table, period, first_edge, before):
    """Time from each step's edge until the pin stays within a quarter of its allowance
    of the value sampled before the following edge, [16, 2] in s. It is taken at the
    first time point after the last one outside, so coarse data reads long, never short."""
    sampled = sample_steps(t, current, period, first_edge, before).reshape(-1)
    band = SETTLE_SHARE * allowance(nominal_currents(table)).reshape(-1)
    times = np.zeros(STEPS)
    for step in range(STEPS):
        edge = first_edge + step * period
        inside = (t >= edge) & (t <= edge + period - before)
        outside = inside & (np.abs(current - sampled[step]) > band[step])
        if np.any(outside):
            last = np.flatnonzero(outside)[-1]
            times[step] = t[min(last + 1, t.size - 1)] - edge
    return times.reshape(STATES, CHANNELS)


def largest_in_window(t, current, start, stop):
    """Largest magnitude of the current inside [start, stop]."""
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:g}:{stop:g} s lies outside the data")
    inside = (t > start) & (t < stop)
    values = np.concatenate(([np.interp(start, t, current)], current[inside],
                             [np.interp(stop, t, current)]))
    return float(np.max(np.abs(values)))


def _main(argv):
    parser = cli.Parser(prog="measure.testpin",
                        description="Test-pin current error over the 32 test steps.")
    parser.add_argument("file", help="wrdata file of itest")
    parser.add_argument("--table", required=True, help="decode table, rtl/phase_table.svh")
    parser.add_argument("--period", type=float, required=True, help="clock period, s")
    parser.add_argument("--first-edge", type=float, required=True,
                        help="time of the edge that starts step 0, s")
    parser.add_argument("--before", type=float, default=1e-9,
                        help="sample this long before the following edge, s (default 1 ns)")
    parser.add_argument("--exit-window", metavar="START:STOP",
                        help="window after test mode ends for pin_after_exit_ua, s")
    args = parser.parse_args(argv)

    # Read the inputs
    table = read_phase_table(args.table)
    t, current = read_testpin(cli.data_path(args.file))
    exit_window = parse_pair(args.exit_window) if args.exit_window else None

    # Compare each step with its nominal
    measured = sample_steps(t, current, args.period, args.first_edge, args.before)
    worst, step = err_ratio(measured, table)
    figures = {"err_ratio": worst, "worst_step": step}
    figures["settle_ns"] = 1e9 * float(np.max(settle_times(t, current, table, args.period,
                                                          args.first_edge, args.before)))

    # Check the pin after the sequence
    if exit_window:
        figures["pin_after_exit_ua"] = 1e6 * largest_in_window(t, current, *exit_window)

    problems = []
    cli.emit(figures, problems)
    return problems


def main(argv=None):
    return cli.run("measure.testpin", _main, argv)


if __name__ == "__main__":
    sys.exit(main())
