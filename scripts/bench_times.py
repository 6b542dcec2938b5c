"""Run time of each bench at each corner."""

import argparse
import sys
from pathlib import Path

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def pair_seconds(start, log):
    """Seconds from a deck's writing to its log's last change."""
    return log.stat().st_mtime - start.stat().st_mtime


def run_seconds(folder):
    """Seconds of simulation in one run folder; None where no deck and log are found.

    A plain deck is run.sp with run.log. A command bench that runs decks of its
    own side by side (the model bench) leaves NAME.sp with NAME.log for each,
    and their sum is its CPU time, one thread a deck; a command bench with no
    deck of its own counts from command.log.cmd to command.log.
    """
    run = (folder / "run.sp", folder / "run.log")
    if run[0].exists() and run[1].exists():
        return pair_seconds(*run)
    decks = [(deck, deck.with_suffix(".log")) for deck in sorted(folder.glob("*.sp"))]
    decks = [(deck, log) for deck, log in decks if log.exists()]
    if decks:
        return sum(pair_seconds(deck, log) for deck, log in decks)
    command = (folder / "command.log.cmd", folder / "command.log")
    if command[0].exists() and command[1].exists():
        return pair_seconds(*command)
    return None


def collect(root, prefix=""):
    """Rows of (name, seconds at each corner, seconds of the mismatch samples) for one spec folder."""
    rows = []
    for bench in sorted(path.name for path in root.iterdir() if path.is_dir()):
        corners = [run_seconds(root / bench / corner) for corner in CORNERS]
        samples = [run_seconds(path) for path in sorted((root / bench).glob("*_sample_*"))]
        samples = [seconds for seconds in samples if seconds is not None]
        rows.append((prefix + bench, corners, samples))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of bench run times from signoff run folders.")
    parser.add_argument("folders", nargs="*", default=["build/signoff/txch/spec"],
                        help="spec folders of runs; the first is the channel's, the others are named "
                             "by their configuration")
    args = parser.parse_args(argv)
    rows = []
    for index, name in enumerate(args.folders):
        root = Path(name)
        if not root.is_dir():
            print(f"bench_times: {root} is not a folder", file=sys.stderr)
            return 1
        prefix = "" if index == 0 else f"{root.parent.name}: "
        rows += collect(root, prefix)
    if not rows:
        print("bench_times: no bench folders found", file=sys.stderr)
        return 1

    # Seconds at each corner, the bench's total and its share of all benches
    totals = [sum(s for s in corners if s is not None) + sum(samples) for _, corners, samples in rows]
    whole = sum(totals)
    print("| bench | " + " | ".join(CORNERS) + " | total | share |")
    print("|---|" + "---|" * (len(CORNERS) + 2))
    for (bench, corners, samples), total in zip(rows, totals):
        cells = ["" if seconds is None else f"{seconds:.0f}" for seconds in corners]
        share = 100 * total / whole if whole > 0 else 0.0
        label = f"{bench} ({len(samples)} mismatch samples)" if samples else bench
        print(f"| {label} | " + " | ".join(cells) + f" | {total:.0f} | {share:.1f} % |")
    print(f"\nall benches: {whole:.0f} s ({whole / 60:.1f} minutes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
