"""Datasheet plots."""

import re
import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import cli  # noqa: E402
from measure.model import read_channel  # noqa: E402
from measure.states import (BAND, STATES, STEP_DEG, phase_errors,  # noqa: E402
                            rms_gain_error_per_point, rms_phase_error_per_point,
                            transducer_gain_db)
from measure.testpin import (FULL_SCALE, FULL_SCALE_SHARE, NOMINAL_SHARE,  # noqa: E402
                             UNIT_CURRENT, allowance, nominal_currents, read_phase_table,
                             read_testpin, sample_steps)

PROG = "datasheet_plots"
SIZE = (9.0, 5.0)
DPI = 100
BAND_COLOUR = "#e8eef7"
CORNER_STYLE = {
    "tt": ("black", "o"),
    "slow_cold": ("tab:blue", "v"),
    "slow_hot": ("tab:purple", "^"),
    "fast_cold": ("tab:green", "s"),
    "fast_hot": ("tab:red", "D"),
}
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
POST_FLAGS = ("--table", "--period", "--first-edge", "--before")
CORE_SUBCKT = re.compile(r"^\.subckt\s+vsps_core\s", re.IGNORECASE | re.MULTILINE)
CORE_EXTRACTED = re.compile(r"^\*\s*vsps_core, extracted by", re.IGNORECASE | re.MULTILINE)


def say(text):
    print(f"{PROG}: {text}", file=sys.stderr, flush=True)


def read_config(path):
    """Corners, RMS limits and the testpin bench's sampling from the sign-off configuration."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
        limits_path = ROOT / config["include"]
        limits = tomllib.loads(limits_path.read_text())
    except FileNotFoundError as error:
        raise ValueError(f"{error.filename}: file not found") from None
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: cannot be read ({error})") from None

    # Corners and limits
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise ValueError(f"{limits_path}: no corners")
    rows = {row["name"]: row for row in limits.get("spec", [])}
    try:
        limit = {"phase": float(rows["rms_phase_error"]["max"]),
                 "gain": float(rows["rms_gain_error"]["max"])}
    except KeyError as error:
        raise ValueError(f"{limits_path}: no max for {error}") from None

    # Sampling of the testpin bench, from its post command
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    if "testpin" not in benches or "post" not in benches["testpin"]:
        raise ValueError(f"{path}: no testpin bench with a post command")
    words = shlex.split(benches["testpin"]["post"])
    sampling = {}
    for flag in POST_FLAGS:
        if flag not in words or words.index(flag) + 1 >= len(words):
            raise ValueError(f"{path}: the testpin post command has no {flag}")
        sampling[flag] = words[words.index(flag) + 1]
    try:
        timing = tuple(float(sampling[flag]) for flag in POST_FLAGS[1:])
    except ValueError:
        raise ValueError(f"{path}: the testpin post command has a garbled time") from None
    return corners, limit, ROOT / sampling["--table"], timing


def read_values(path):
    """Rows of values.csv as {(row, where): (value, netlist)}."""
    path = Path(path)
    lines = cli.read_text(path).splitlines()
    if not lines or tuple(lines[0].strip().split(",")) != VALUE_COLUMNS:
        raise ValueError(f"{path}: first line is not {','.join(VALUE_COLUMNS)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(VALUE_COLUMNS):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields")
        try:
            value = float(fields[2]) if fields[2] else None
        except ValueError:
            raise ValueError(f"{path}: line {number} has a garbled value {fields[2][:20]!r}") from None
        values[(fields[0], fields[1])] = (value, fields[4])
    return values


def core_netlist(folder):
    """'extracted' or 'schematic': the core that a run simulated, from its cells.spice."""
    path = Path(folder) / "cells.spice"
    text = cli.read_text(path)
    if not CORE_SUBCKT.search(text):
        raise ValueError(f"{path}: no subcircuit vsps_core")
    return "extracted" if CORE_EXTRACTED.search(text) else "schematic"


def relative_phase_deg(vout):
    """Phase of each state from state 0, k * 22.5 deg plus its error, [16, n]."""
    return STEP_DEG * np.arange(STATES)[:, np.newaxis] + phase_errors(vout)


def band_worst(freqs, per_point, path):
    """Largest value over 40 to 45 GHz."""
    band = (freqs >= BAND[0] * (1 - 1e-9)) & (freqs <= BAND[1] * (1 + 1e-9))
    if freqs[0] > BAND[0] * (1 + 1e-9) or freqs[-1] < BAND[1] * (1 - 1e-9):
        raise ValueError(f"{path}: frequencies {freqs[0] / 1e9:g} to {freqs[-1] / 1e9:g} GHz "
                         f"do not cover 40 to 45 GHz")
    return float(np.max(per_point[band]))


def read_corner_channel(path):
    """Frequencies and v(rf_out)[k, f] of one corner, with the file named in every error."""
    freqs, vout = read_channel(path)
    try:
        phase_errors(vout)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return freqs, vout


def step_currents(path, timing):
    """Pin current of the 32 steps in step order (2 * code + channel), A."""
    period, first_edge, before = timing
    t, current = read_testpin(path)
    try:
        return sample_steps(t, current, period, first_edge, before).reshape(-1)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def step_errors_ua(measured, table):
    """Measured minus nominal and the allowance of each step, uA, in step order."""
    nominal = nominal_currents(table).reshape(-1)
    measured = np.asarray(measured, dtype=float)
    if measured.shape != nominal.shape:
        raise ValueError(f"{measured.size} step currents where {nominal.size} are expected")
    return 1e6 * (measured - nominal), 1e6 * allowance(nominal)


def source_note(run_name, core):
    run = run_name if run_name.lower().startswith("the ") else f"the {run_name}"
    if core == "extracted":
        how = "extracted core: transistor simulation, phase-shifter core extracted from its layout (capacitance only)"
    else:
        how = "core schematic: transistor simulation of the schematic, no layout"
    return f"From {run}, {how}.\nMade by scripts/datasheet_plots.py."


def shade_band(axis):
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color=BAND_COLOUR, zorder=0, lw=0)


def finish(figure, note, path):
    figure.text(0.01, 0.01, note, fontsize=7, color="0.35", ha="left", va="bottom")
    figure.savefig(path, dpi=DPI, metadata={"Software": "scripts/datasheet_plots.py"})
    plt.close(figure)
    say(f"wrote {path}")


def plot_states(freqs, vout, note, path):
    """Gain and phase from state 0 of the 16 states at tt."""
    figure, (gain_axis, phase_axis) = plt.subplots(1, 2, figsize=SIZE)
    colours = plt.get_cmap("viridis")(np.linspace(0.0, 0.88, STATES))
    gain = transducer_gain_db(vout, 1.0)
    phase = relative_phase_deg(vout)
    ghz = freqs / 1e9

    # Curves of each state
    for k in range(STATES):
        gain_axis.plot(ghz, gain[k], color=colours[k], lw=1.2)
        phase_axis.plot(ghz, phase[k], color=colours[k], lw=1.2)
        phase_axis.text(ghz[-1] + 0.15, phase[k, -1], str(k), fontsize=6.5, va="center",
                        color=colours[k])

    # Axes
    for axis in (gain_axis, phase_axis):
        shade_band(axis)
        axis.set_xlabel("Frequency (GHz)")
        axis.set_xlim(ghz[0], ghz[-1])
        axis.grid(True, lw=0.4, color="0.85")
    phase_axis.set_xlim(ghz[0], ghz[-1] + 0.7)
    ticks = np.arange(np.ceil(ghz[0]), np.floor(ghz[-1]) + 1)
    gain_axis.set_xticks(ticks)
    phase_axis.set_xticks(ticks)
    gain_axis.set_ylabel("Transducer gain (dB)")
    gain_axis.set_title("Gain of the 16 states (colours as at right)", fontsize=10)
    phase_axis.set_ylabel("Phase from state 0 (°)")
    phase_axis.set_title("Insertion phase from state 0 (state number at right)", fontsize=10)
    phase_axis.set_yticks(np.arange(0, 361, 45))
    figure.suptitle("Channel states at tt, 100 Ω source to 50 Ω load; band 40 to 45 GHz shaded",
                    fontsize=10.5)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    finish(figure, note, path)


def plot_rms(channels, limit, note, path):
    """RMS phase and gain error of the 16 states over frequency at every corner."""
    figure, (phase_axis, gain_axis) = plt.subplots(1, 2, figsize=SIZE)

    # One line per corner
    highest = {"phase": 0.0, "gain": 0.0}
    for corner, (freqs, vout, worst_phase, worst_gain) in channels.items():
        colour, _ = CORNER_STYLE.get(corner, ("0.4", "o"))
        ghz = freqs / 1e9
        phase_axis.plot(ghz, rms_phase_error_per_point(vout), color=colour, lw=1.3,
                        label=f"{corner}: {worst_phase:.2f}°, {worst_gain:.2f} dB")
        gain_axis.plot(ghz, rms_gain_error_per_point(vout), color=colour, lw=1.3)
        highest["phase"] = max(highest["phase"], rms_phase_error_per_point(vout).max())
        highest["gain"] = max(highest["gain"], rms_gain_error_per_point(vout).max())

    # Limits over the band
    for axis, key, unit in ((phase_axis, "phase", "°"), (gain_axis, "gain", " dB")):
        value = limit[key]
        shade_band(axis)
        axis.hlines(value, BAND[0] / 1e9, BAND[1] / 1e9, colors="tab:red", linestyles="--", lw=1.2)
        axis.text(BAND[0] / 1e9 + 0.1, value, f"limit {value:g}{unit}", color="tab:red",
                  fontsize=7.5, va="bottom", ha="left")
        axis.set_ylim(0, max(1.15 * value, 1.05 * highest[key]))
        axis.set_xlabel("Frequency (GHz)")
        axis.grid(True, lw=0.4, color="0.85")
    phase_axis.set_ylabel("RMS phase error (°)")
    phase_axis.set_title("RMS phase error over the 16 states", fontsize=10)
    gain_axis.set_ylabel("RMS gain error (dB)")
    gain_axis.set_title("RMS gain error over the 16 states", fontsize=10)
    figure.suptitle("RMS errors of the 16 states at every corner; band 40 to 45 GHz shaded",
                    fontsize=10.5)
    figure.legend(loc="upper center", bbox_to_anchor=(0.5, 0.95), ncol=len(channels), fontsize=7.5,
                  title="Corner: worst in band", title_fontsize=7.5, frameon=False)
    figure.tight_layout(rect=(0, 0.06, 1, 0.9))
    finish(figure, note, path)


def plot_testpin(errors, allowed, note, path):
    """Test-pin current error of the 32 steps at every corner."""
    figure, axis = plt.subplots(figsize=SIZE)
    steps = np.arange(allowed.size)
    edges = np.append(steps - 0.5, steps[-1] + 0.5)

    # Allowance band
    axis.stairs(allowed, edges, baseline=-allowed, fill=True, color=BAND_COLOUR, lw=0)
    axis.stairs(allowed, edges, color="tab:red", ls="--", lw=1.0,
                label=f"allowance, max({100 * NOMINAL_SHARE:g} % of nominal, "
                      f"{1e6 * FULL_SCALE_SHARE * FULL_SCALE:g} µA)")
    axis.stairs(-allowed, edges, color="tab:red", ls="--", lw=1.0)

    # Markers of each corner, spread a little across the step
    offsets = np.linspace(-0.24, 0.24, len(errors)) if len(errors) > 1 else [0.0]
    for offset, (corner, values) in zip(offsets, errors.items()):
        colour, marker = CORNER_STYLE.get(corner, ("0.4", "o"))
        axis.plot(steps + offset, values, ls="", marker=marker, ms=4, color=colour, label=corner)

    # Axes
    axis.axhline(0, color="0.5", lw=0.6)
    axis.set_xlim(edges[0], edges[-1])
    axis.set_xticks(steps)
    axis.set_xticklabels([f"{step // 2}{'IQ'[step % 2]}" for step in steps], fontsize=7)
    axis.set_xlabel("Test step (code and DAC routed to the pin)")
    axis.set_ylabel("Pin current minus nominal (µA)")
    axis.grid(True, axis="y", lw=0.4, color="0.85")
    axis.legend(fontsize=7.5, ncol=6, loc="upper center")
    largest = max(allowed.max(), max(np.abs(values).max() for values in errors.values()))
    axis.set_ylim(-1.25 * largest, 1.45 * largest)
    axis.set_title("Test-pin current error of the 32 test steps at every corner; nominal is the "
                   f"decode table's magnitude times {1e6 * UNIT_CURRENT:g} µA", fontsize=10)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    finish(figure, note, path)


def compare_row(values, row, corner, plotted, unit):
    """Report the plotted worst beside the row's value in values.csv."""
    entry = values.get((row, corner))
    if entry is None or entry[0] is None:
        say(f"{corner}: {row} {plotted:.2f} {unit} on the plot; values.csv has no value for it")
    else:
        say(f"{corner}: {row} {plotted:.2f} {unit} on the plot, {entry[0]:.2f} {unit} in values.csv "
            f"(netlist {entry[1] or 'not given'})")


def run(argv=None):
    parser = cli.Parser(prog=PROG, description="The datasheet's plots from a sign-off run.")
    parser.add_argument("--spec", required=True, help="the run's spec folder")
    parser.add_argument("--run-name", required=True, help='e.g. "CI run of commit abc1234"')
    parser.add_argument("--out", default="doc", help="folder for the PNGs (default doc)")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "txch.toml"),
                        help="sign-off configuration (default signoff/txch.toml)")
    args = parser.parse_args(argv)
    spec, out = Path(args.spec), Path(args.out)
    if not spec.is_dir():
        raise ValueError(f"{spec}: no such folder")
    if not out.is_dir():
        raise ValueError(f"{out}: no such folder")

    # Configuration and row values
    corners, limit, table_path, timing = read_config(args.config)
    table = read_phase_table(table_path)
    values = read_values(spec / "values.csv")
    say(f"corners {' '.join(corners)}; decode table {table_path}")

    # Channel of every corner
    channels = {}
    cores = {}
    for corner in corners:
        path = spec / "model" / corner / "channel.txt"
        say(f"reading {path}")
        freqs, vout = read_corner_channel(path)
        cores[path.parent] = core_netlist(path.parent)
        worst_phase = band_worst(freqs, rms_phase_error_per_point(vout), path)
        worst_gain = band_worst(freqs, rms_gain_error_per_point(vout), path)
        channels[corner] = (freqs, vout, worst_phase, worst_gain)
        compare_row(values, "rms_phase_error", corner, worst_phase, "deg")
        compare_row(values, "rms_gain_error", corner, worst_gain, "dB")

    # Test-pin steps of every corner
    errors = {}
    allowed = None
    for corner in corners:
        path = spec / "testpin" / corner / "testpin.txt"
        say(f"reading {path}")
        errors[corner], allowed = step_errors_ua(step_currents(path, timing), table)
        cores[path.parent] = core_netlist(path.parent)
        ratios = np.abs(errors[corner]) / allowed
        worst = int(np.argmax(ratios))
        say(f"{corner}: largest test-pin error {errors[corner][worst]:+.1f} uA at step {worst}, "
            f"allowance {allowed[worst]:.0f} uA")
        compare_row(values, "test_pin_current", corner, ratios[worst], "of the allowance")

    # Plots
    if len(set(cores.values())) != 1:
        mixed = ", ".join(f"{folder} {core}" for folder, core in cores.items())
        raise ValueError(f"the runs simulated different cores ({mixed})")
    core = next(iter(cores.values()))
    say(f"every run simulated the {core} core")
    note = source_note(args.run_name, core)
    if "tt" not in channels:
        raise ValueError(f"{args.config}: no corner tt for the states plot")
    plot_states(channels["tt"][0], channels["tt"][1], note, out / "plot_states.png")
    plot_rms(channels, limit, note, out / "plot_rms.png")
    plot_testpin(errors, allowed, note, out / "plot_testpin.png")
    return 0


def main(argv=None):
    try:
        return run(argv)
    except (ValueError, OSError) as error:
        message = str(error).replace("\n", " ")
        print(f"{PROG}: {message}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
