"""Device stress from a whole-circuit transient.

The bench saves every node and writes its transients with ngspice's `write`
(ASCII or binary raw). This entry flattens the run's deck (run.sp and the
files it includes) from the top down to the kit devices of one kind and finds
the largest voltage across them:

- `lv`: every sg13_lv_nmos and sg13_lv_pmos, the largest of |vds|, |vgs| and
  |vgd|, against the kit's lv rating (1.5 V drain to source), over every raw
  file given; it prints `lv_vmax_v`;
- `hbt`: every npn13G2, the largest vce. With `--levels`, the transient holds
  one drive level in each window START:STOP, and the entry takes the output
  power of each window from the peak-to-peak of `--out` into 50 ohm, the
  largest vce of each window, and prints `vce_max_v`, the vce interpolated
  to `--rated-dbm` between the levels around it (the nearest level's figure
  past either end); without it, `hbt_vmax_v` over the whole run.

On stderr it names the device, the terminal pair and the time that set each
figure.

    python3 -m measure.devstress lv --deck run.sp seq_a.raw seq_b.raw
    python3 -m measure.devstress hbt --deck run.sp stress.raw --out rf_out
        --levels 0.7e-9:1.2e-9,1.8e-9:2.3e-9,2.8e-9:3.3e-9 --rated-dbm -3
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
    """Vectors of an ngspice raw file, ASCII or binary, by lower-case name without v()."""
    blob = Path(path).read_bytes()
    binary = blob.find(b"\nBinary:\n")
    head = blob[:binary if binary >= 0 else len(blob)].decode("ascii", "replace").splitlines()
    try:
        nvars = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in head if l.startswith("No. Points:")).split(":")[1])
        start = head.index("Variables:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not an ngspice raw file")
    if any(l.startswith("Flags:") and "complex" in l for l in head):
        raise ValueError(f"{path}: complex data, not a transient")
    names = []
    for line in head[start:start + nvars]:
        parts = line.split()
        if len(parts) < 3:
            raise ValueError(f"{path}: bad variable line {line!r}")
        name = parts[1].lower()
        match = re.fullmatch(r"v\((.*)\)", name)
        names.append(match.group(1) if match else name)
    if binary >= 0:
        data = np.frombuffer(blob[binary + len(b"\nBinary:\n"):], dtype="<f8")
        if data.size != npts * nvars:
            raise ValueError(f"{path}: {data.size} numbers for {npts} points of {nvars} vectors")
        data = data.reshape(npts, nvars)
    else:
        try:
            values = head.index("Values:") + 1
        except ValueError:
            raise ValueError(f"{path}: no Values section")
        numbers = " ".join(head[values:]).split()
        if len(numbers) != npts * (nvars + 1):
            raise ValueError(f"{path}: {len(numbers)} numbers for {npts} points of {nvars} vectors")
        data = np.array(numbers, dtype=float).reshape(npts, nvars + 1)[:, 1:]
    return {name: data[:, i] for i, name in enumerate(names)}


def worst(devices, runs, kind, window=None):
    """Largest stress over devices and runs, within a time window: (value, device, pair, run, time)."""
    spec = KINDS[kind]
    best = None
    for label, vectors in runs:
        time = vectors.get("time")
        if time is None:
            raise ValueError(f"{label}: no time vector")
        if window is not None:
            keep = (time >= window[0]) & (time <= window[1])
            if keep.sum() < 2:
                raise ValueError(f"{label}: fewer than two points in {window[0]:g} to {window[1]:g} s")
            time = time[keep]
            vectors = {k: v[keep] for k, v in vectors.items()}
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


def rated(pout_dbm, vce, rated_dbm):
    """vce at the rated output power, linear between the levels around it."""
    if len(pout_dbm) != len(vce) or len(vce) < 2:
        raise ValueError("need two or more levels")
    if any(b <= a for a, b in zip(pout_dbm, pout_dbm[1:])):
        raise ValueError("output power does not rise from level to level")
    if rated_dbm <= pout_dbm[0]:
        return vce[0]
    if rated_dbm >= pout_dbm[-1]:
        return vce[-1]
    return float(np.interp(rated_dbm, pout_dbm, vce))


def _windows(text):
    try:
        pairs = [tuple(float(v) for v in part.split(":")) for part in text.split(",")]
    except ValueError:
        raise ValueError(f"--levels {text!r} is not START:STOP,...")
    if any(len(p) != 2 or p[1] <= p[0] for p in pairs):
        raise ValueError(f"--levels {text!r} is not START:STOP,...")
    return pairs


def main(argv=None):
    parser = cli.Parser(prog="measure.devstress")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--deck", required=True)
    parser.add_argument("--levels", help="drive windows START:STOP,... in s (hbt)")
    parser.add_argument("--out", default="rf_out", help="output net into 50 ohm")
    parser.add_argument("--rated-dbm", type=float, default=-3.0)
    parser.add_argument("raw", nargs="+")

    def body(argv):
        args = parser.parse_args(argv)
        devices = flatten(read_deck(cli.data_path(args.deck)), KINDS[args.kind]["models"])
        runs = [(str(p.name), read_raw(p)) for p in cli.data_paths(args.raw)]
        problems = []
        if args.levels is None:
            value, path, pair, label, time = worst(devices, runs, args.kind)
            print(f"{args.kind}: {len(devices)} devices; worst {path} {pair} in {label} at {time * 1e9:.4g} ns",
                  file=sys.stderr)
            cli.emit({f"{args.kind}_vmax_v": value}, problems)
            return problems
        if args.kind != "hbt" or len(runs) != 1:
            raise ValueError("--levels takes the hbt kind and one raw file")
        label, vectors = runs[0]
        if args.out not in vectors:
            raise ValueError(f"{label}: output net {args.out} was not saved")
        figures, pout, vce = {}, [], []
        for k, window in enumerate(_windows(args.levels), start=1):
            keep = (vectors["time"] >= window[0]) & (vectors["time"] <= window[1])
            out = vectors[args.out][keep]
            if out.size < 2:
                raise ValueError(f"{label}: fewer than two points in level {k}")
            pp = float(out.max() - out.min())
            if pp <= 0:
                raise ValueError(f"{label}: no output swing in level {k}")
            value, path, pair, _, time = worst(devices, runs, "hbt", window)
            print(f"hbt level {k}: worst {path} {pair} at {time * 1e9:.4g} ns", file=sys.stderr)
            pout.append(10 * np.log10((pp / 2) ** 2 / 100 / 1e-3))
            vce.append(value)
            figures[f"pout{k}"] = pout[-1]
            figures[f"vce_lev{k}"] = value
        figures["vce_max_v"] = rated(pout, vce, args.rated_dbm)
        cli.emit(figures, problems)
        return problems

    return cli.run("measure.devstress", body, argv)


if __name__ == "__main__":
    sys.exit(main())
