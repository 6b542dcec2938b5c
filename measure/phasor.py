"""Reading wrdata files.

ngspice's `wrdata FILE a b ...` writes one row per scale point. Each real
vector takes two columns (scale, value) and each complex vector three
(scale, real, imaginary), so `wrdata f.txt a b` of a transient gives
`time a time b`. With `set wr_singlescale` the scale is written once in the
first column, and with `set wr_vecnames` the first line holds the names.
Both are accepted, and a header's names must match the expected ones.
"""

import re
from pathlib import Path

import numpy as np

from measure.cli import read_text

SCALE_RTOL = 1e-9


def wrap_deg(angle):
    """Wrap degrees into (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(angle, dtype=float), 360.0)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _header_matches(token, name):
    # Accept ac1.z11 for z11 and v(out) for out, as ngspice names them
    token = token.lower()
    name = name.lower()
    for form in (name, f"v({name})"):
        if token == form or token.endswith("." + form):
            return True
    return False


def _check_header(path, tokens, names, per, single):
    if single:
        found = tokens[1:]
    else:
        found = [token for index, token in enumerate(tokens) if index % (per + 1)]
    expected = [name for name in names for _ in range(per)]
    if len(found) != len(expected):
        raise ValueError(f"{path}: header has {len(tokens)} names, which does not fit "
                         f"{len(names)} vectors {' '.join(names)}")
    for token, name in zip(found, expected):
        if not _header_matches(token, name):
            raise ValueError(f"{path}: header names {token} where {name} is expected")


def read_wrdata(path, names, complex_=True):
    """Read vectors `names` from a wrdata file.

    Returns (scale, {name: array}), complex arrays when complex_ is true.
    Raises ValueError naming the file on a missing or empty file, a ragged,
    non-numeric or non-finite line, a column count that does not fit the
    names, a header that names other vectors, or scales that differ.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError(f"{path}: no vector names given")
    per = 2 if complex_ else 1
    kind = "complex" if complex_ else "real"

    # Read the lines
    text = read_text(path)
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    # Split off a header of names
    first = lines[0].split()
    header = None
    start = 0
    if first and not _is_number(first[0]):
        header = first
        start = 1

    # Parse the rows
    rows = []
    width = None
    for number, line in enumerate(lines[start:], start + 1):
        fields = line.split()
        if not fields:
            raise ValueError(f"{path}: line {number} is blank inside the data")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(f for f in fields if not _is_number(f))
            raise ValueError(f"{path}: line {number} is not numeric ({bad[:20]!r})") from None
        if not all(np.isfinite(values)):
            raise ValueError(f"{path}: line {number} holds a non-finite value")
        if width is None:
            width = len(values)
        elif len(values) != width:
            raise ValueError(f"{path}: line {number} has {len(values)} columns where "
                             f"line {start + 1} has {width}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: header but no data")
    data = np.array(rows)

    # Match the columns to the names
    paired = len(names) * (per + 1)
    single = 1 + len(names) * per
    if width == paired:
        layout_single = False
    elif width == single:
        layout_single = True
    else:
        raise ValueError(f"{path}: {width} columns do not fit {len(names)} {kind} vectors "
                         f"({' '.join(names)}), which take {paired} columns")
    if header is not None:
        _check_header(path, header, names, per, layout_single)

    # Take the scale and the vectors
    scale = data[:, 0].copy()
    vectors = {}
    for index, name in enumerate(names):
        if layout_single:
            column = 1 + index * per
        else:
            column = index * (per + 1) + 1
            own = data[:, column - 1]
            if not np.allclose(own, scale, rtol=SCALE_RTOL, atol=0.0):
                row = int(np.argmax(~np.isclose(own, scale, rtol=SCALE_RTOL, atol=0.0)))
                raise ValueError(f"{path}: scale of {name} differs from that of {names[0]} "
                                 f"at line {start + row + 1}")
        if complex_:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name] = data[:, column].copy()
    return scale, vectors


def parse_pair(text):
    """Parse 'start:stop' into two floats."""
    match = re.fullmatch(r"\s*([^:\s]+)\s*:\s*([^:\s]+)\s*", text)
    if not match:
        raise ValueError(f"window {text!r} is not start:stop")
    try:
        start, stop = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise ValueError(f"window {text!r} is not start:stop in seconds") from None
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise ValueError(f"window {text!r} does not end after it starts")
    return start, stop
