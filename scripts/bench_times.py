"""Run time of each bench at each corner."""

import argparse
import sys
from pathlib import Path


def run_seconds(folder):
    """Seconds from the deck's (or command's) writing to its log's last change; None where either is missing."""
    for start, log in ((folder / "run.sp", folder / "run.log"), (folder / "command.log.cmd", folder / "command.log")):
        if start.exists() and log.exists():
            return log.stat().st_mtime - start.stat().st_mtime
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of bench run times from a signoff run folder.")
    parser.add_argument("folder", nargs="?", default="build/signoff/txch/spec", help="the run's spec folder")
    args = parser.parse_args(argv)
    root = Path(args.folder)
    if not root.is_dir():
        print(f"bench_times: {root} is not a folder", file=sys.stderr)
        return 1

    # Collect the nominal runs, one folder per bench and corner
    corners = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
    benches = sorted(path.name for path in root.iterdir() if path.is_dir())
    print("| bench | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for bench in benches:
        cells = []
        for corner in corners:
            seconds = run_seconds(root / bench / corner)
            cells.append("" if seconds is None else f"{seconds:.0f}")
        print(f"| {bench} | " + " | ".join(cells) + " |")

    # Add the mismatch samples of each bench that has them
    for bench in benches:
        samples = [run_seconds(path) for path in sorted((root / bench).glob("*_sample_*"))]
        samples = [seconds for seconds in samples if seconds is not None]
        if samples:
            print(f"\n{bench}: {len(samples)} mismatch samples, {sum(samples):.0f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
