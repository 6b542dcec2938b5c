"""Entry-point plumbing.

An entry prints only the figures it computed, as `name = number` lines on
stdout. A missing or garbled input, or a figure it could not compute, ends it
with exit status 1 and one line on stderr. A bad command line gives status 2.
"""

import argparse
import glob
import os
import sys
from pathlib import Path

import numpy as np


class Parser(argparse.ArgumentParser):
    """Argument parser whose errors take one line."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def read_text(path):
    """A file's text; a missing or unreadable file raises ValueError naming it."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from None


def data_path(name):
    """Resolve a data file name against $SIGNOFF_DIR."""
    path = Path(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        path = Path(folder) / path
    return path


def data_paths(names):
    """Resolve names, expanding wildcards in sorted order."""
    paths = []
    for name in names:
        path = data_path(name)
        if glob.has_magic(str(path)):
            found = sorted(glob.glob(str(path)))
            if not found:
                raise ValueError(f"{path}: no file matches")
            paths.extend(Path(p) for p in found)
        else:
            paths.append(path)
    return paths


def emit(figures, problems):
    """Print the finite figures and note the others in problems."""
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            problems.append(f"{name} is not finite")
            continue
        print(f"{name} = {float(value):.6g}")


def run(prog, body, argv=None):
    """Run body(argv), which returns problems, and map them to an exit status."""
    try:
        problems = body(argv)
    except (ValueError, OSError) as error:
        problems = [str(error)]
    sys.stdout.flush()
    if problems:
        message = "; ".join(problems).replace("\n", " ")
        print(f"{prog}: {message}", file=sys.stderr)
        return 1
    return 0
