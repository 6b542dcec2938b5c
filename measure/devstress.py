"""Device stress from a whole-circuit transient.

The bench saves every node and writes its transients with ngspice's `write`
in ASCII raw form (`set filetype=ascii`). This entry flattens the run's deck
(run.sp and the files it includes) from the top down to the kit devices of one
kind and, over every raw file given, finds the largest voltage across them:

- `lv`: every sg13_lv_nmos and sg13_lv_pmos, the largest of |vds|, |vgs| and
  |vgd|, against the kit's lv rating (1.5 V drain to source);
- `hbt`: every npn13G2, the largest vce.

It prints `KIND_vmax_v = number`, and on stderr the device, the
terminal pair, the raw file and the time that set it.

    python3 -m measure.devstress lv --deck run.sp seq_a.raw seq_b.raw
"""

import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from measure import cli

KINDS = {
    "lv": {"models": ("sg13_lv_nmos", "sg13_lv_pmos"), "pairs": (("d", "s"), ("g", "s"), ("g", "d")), "abs": True,
           "terminals": ("d", "g", "s", "b")},
    "hbt": {"models": ("npn13g2",), "pairs": (("c", "e"),), "abs": False,
            "terminals": ("c", "b", "e", "bn")},
}

# ngspice takes gnd as node 0 in every subcircuit
GROUND = ("0", "gnd")

Device = namedtuple("Device", "path model nets")


def _logical_lines(text):
    """Join continuation lines and drop comments; lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def read_deck(path, seen=None):
    """Logical lines of a deck and, in place, of every file it .includes."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    lines = []
    for line in _logical_lines(path.read_text()):
        if line.startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            target = Path(name) if Path(name).is_absolute() else path.parent / name
            if not target.exists():
                raise ValueError(f"{path}: included file {name} not found")
            if target.suffix == ".lib":
                continue
            lines.extend(read_deck(target, seen))
        else:
            lines.append(line)
    return lines


def _instance(line):
    """Nets and subcircuit of an X or M line."""
    tokens = [t for t in line.split() if "=" not in t]
    if len(tokens) < 3:
        raise ValueError(f"instance line too short: {line}")
    return tokens[0], tokens[1:-1], tokens[-1]


def flatten(lines, models):
    """Every instance of the given models, with hierarchical net names."""
    subckts, top, current = {}, [], None
    for line in lines:
        if line.startswith(".subckt"):
            tokens = [t for t in line.split() if "=" not in t]
            current = (tokens[1], tokens[2:], [])
            subckts[tokens[1]] = current
        elif line.startswith(".ends"):
            current = None
        elif line[0] in "xm":
            (current[2] if current else top).append(line)
    found = []

    def expand(body, prefix, portmap):
        for line in body:
            name, nets, model = _instance(line)
            nets = [portmap.get(n, "0" if n in GROUND else prefix + n) for n in nets]
            if model in models:
                found.append(Device(prefix + name, model, nets))
            elif model in subckts and line[0] == "x":
                _, ports, inner = subckts[model]
                if len(ports) != len(nets):
                    raise ValueError(f"{prefix + name}: {len(nets)} nets for {len(ports)} ports of {model}")
                expand(inner, prefix + name + ".", dict(zip(ports, nets)))

    expand(top, "", {})
    return found


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, by lower-case name without v()."""
    lines = Path(path).read_text().splitlines()
    try:
        nvars = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not an ASCII raw file")
    names = []
    for line in lines[start:start + nvars]:
        parts = line.split()
        if len(parts) < 3:
            raise ValueError(f"{path}: bad variable line {line!r}")
        name = parts[1].lower()
        match = re.fullmatch(r"v\((.*)\)", name)
        names.append(match.group(1) if match else name)
    numbers = " ".join(lines[values:]).split()
    if len(numbers) != npts * (nvars + 1):
        raise ValueError(f"{path}: {len(numbers)} numbers for {npts} points of {nvars} vectors")
    data = np.array(numbers, dtype=float).reshape(npts, nvars + 1)[:, 1:]
    return {name: data[:, i] for i, name in enumerate(names)}


def worst(devices, runs, kind):
    """Largest stress over devices and runs: (value, device, pair, run, time)."""
    spec = KINDS[kind]
    best = None
    for label, vectors in runs:
        time = vectors.get("time")
        if time is None:
            raise ValueError(f"{label}: no time vector")
        for dev in devices:
            volts = {}
            for term, net in zip(spec["terminals"], dev.nets):
                if net == "0":
                    volts[term] = np.zeros_like(time)
                elif net in vectors:
                    volts[term] = vectors[net]
                else:
                    raise ValueError(f"{label}: net {net} of {dev.path} was not saved")
            for a, b in spec["pairs"]:
                diff = volts[a] - volts[b]
                if spec["abs"]:
                    diff = np.abs(diff)
                i = int(np.argmax(diff))
                if best is None or diff[i] > best[0]:
                    best = (float(diff[i]), dev.path, f"v{a}{b}", label, float(time[i]))
    if best is None:
        raise ValueError(f"no {kind} device found in the deck")
    return best


def main(argv=None):
    parser = cli.Parser(prog="measure.devstress")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--deck", required=True)
    parser.add_argument("raw", nargs="+")

    def body(argv):
        args = parser.parse_args(argv)
        devices = flatten(read_deck(cli.data_path(args.deck)), KINDS[args.kind]["models"])
        runs = [(str(p.name), read_raw(p)) for p in cli.data_paths(args.raw)]
        value, path, pair, label, time = worst(devices, runs, args.kind)
        print(f"{args.kind}: {len(devices)} devices; worst {path} {pair} in {label} at {time * 1e9:.4g} ns", file=sys.stderr)
        problems = []
        cli.emit({f"{args.kind}_vmax_v": value}, problems)
        return problems

    return cli.run("measure.devstress", body, argv)


if __name__ == "__main__":
    sys.exit(main())
