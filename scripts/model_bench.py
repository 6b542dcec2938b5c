"""Model bench: block chains, the model in Icarus and the channel in ngspice."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import model  # noqa: E402
from measure.testpin import read_phase_table  # noqa: E402

# Deck name, template and its placeholders; the decks run side by side, one thread each
DECKS = (
    ("front", "front", {}),
    ("back_0", "back", {"WFIRST": "0", "WSTOP": "8", "BACK_TXT": "back_0.txt"}),
    ("back_1", "back", {"WFIRST": "8", "WSTOP": "16", "BACK_TXT": "back_1.txt"}),
    ("channel", "channel", {}),
)
FSTART_GHZ = 38.0
FSTEP_GHZ = 0.5
FCOUNT = 19
COMPARE_GHZ = (40.0, 42.5, 45.0)

# The SV model must match the same tables' vector sum in Python to this
IMPLEMENTATION_DEG = 0.01
IMPLEMENTATION_DB = 0.001


def say(text):
    print(f"model_bench: {text}", file=sys.stderr, flush=True)


def write_deck(name, template, fields, root, folder, header, netlist):
    """Put the signoff header, the cells and the chain ahead of a deck's body."""
    title, *body = (root / "model" / f"{template}.sp").read_text().splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    if template != "channel":
        lines += [f".include {root}/model/chain.sp", f".include {root}/benches/supplies.inc"]
    for line in body:
        if line.startswith(".include "):
            target = line.split(None, 1)[1]
            if target == "TABLE_INC":
                target = str(root / "build" / "rtl" / "phase_table.inc")
            elif target == "CHANNEL":
                target = str(root / "circuits" / "txch.sp")
            else:
                target = str(root / "benches" / target)
            line = f".include {target}"
        for key, value in fields.items():
            line = line.replace(key, value)
        lines.append(line)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    return deck


def start_ngspice(deck, folder):
    """Start one deck in batch mode, its stdout and stderr in files of their own."""
    # Keep stderr apart, because its notes land inside echoed lines
    say(f"simulating {deck.name}")
    with (folder / f"{deck.stem}.log").open("w") as out, (folder / f"{deck.stem}.err").open("w") as err:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)


def finish_ngspice(deck, folder, process):
    """Wait for one deck; any error voids the bench."""
    log = folder / f"{deck.stem}.log"
    returncode = process.wait()
    text = log.read_text(errors="replace")
    if returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck.name} (exit {returncode}); see {log}")
    for line in text.splitlines() + (folder / f"{deck.stem}.err").read_text(errors="replace").splitlines():
        # A singular-matrix warning while gmin stepping is not an error; the op carries on
        lowered = line.lower()
        if (lowered.startswith("error") or "fatal" in lowered or "aborted" in lowered
                or "interrupted" in lowered or "no convergence" in lowered):
            raise RuntimeError(f"ngspice reported on {deck.name}: {line.strip()[:100]}")
    return text


def compile_model(root, folder):
    """Compile the model with the controller for Icarus; returns the binary."""
    binary = Path(folder) / "txch_model_eval.vvp"
    sources = [root / "model" / "txch_model_eval.sv", root / "model" / "txch_model.sv",
               root / "rtl" / "phase_ctrl.sv"]
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(root / "rtl"),
                                  "-s", "txch_model_eval", "-o", str(binary), *map(str, sources)],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise RuntimeError(f"iverilog failed: {compile_run.stderr.strip()[:300]}")
    return binary


def run_model(binary, table, fstart, fstep, fcount, source_v=0.0, log=None):
    """Run the compiled model over the 16 states; returns its 'model' lines."""
    run = subprocess.run(["vvp", "-n", str(binary), f"+model={table}", f"+fstart={fstart}",
                          f"+fstep={fstep}", f"+fcount={fcount}", f"+source_v={source_v:.6e}"],
                         capture_output=True, text=True)
    if log:
        Path(log).write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        where = f"; see {log}" if log else f": {(run.stdout + run.stderr).strip()[-200:]}"
        raise RuntimeError(f"the model run at {source_v:.4g} V failed (exit {run.returncode}){where}")
    return run.stdout


def bench():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR") or root / "build" / "model").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    vdd_dig = os.environ.get("SIGNOFF_VDD_DIG")
    if not header or not netlist or not corner or not vdd_dig:
        raise RuntimeError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_VDD_DIG "
                           "must be set (run under signoff)")
    float(vdd_dig)
    entries = read_phase_table(root / "rtl" / "phase_table.svh")

    # Simulate the block chains and the channel
    runs = []
    for name, template, fields in DECKS:
        fields = {**fields, "VDD_DIG": vdd_dig}
        deck = write_deck(name, template, fields, root, folder, header, netlist)
        runs.append((name, deck, start_ngspice(deck, folder)))
    logs = {}
    try:
        for name, deck, process in runs:
            logs[name] = finish_ngspice(deck, folder, process)
    finally:
        for _, _, process in runs:
            if process.poll() is None:
                process.kill()
    front_grid, front = model.read_front(folder / "front.txt")
    back_grid, back = model.read_back(folder / "back_0.txt", folder / "back_1.txt")
    channel_grid, channel = model.read_channel(folder / "channel.txt")
    pins = model.read_pins(logs["back_0"] + logs["back_1"], "back_0.log and back_1.log")
    freqs = model.same_grid(front_grid, back_grid, channel_grid)
    wanted = FSTART_GHZ + FSTEP_GHZ * np.arange(FCOUNT)
    if freqs.shape != wanted.shape or not np.allclose(freqs / 1e9, wanted, rtol=0.0, atol=1e-6):
        raise RuntimeError("the decks' sweep is not the bench's frequency grid")

    # Write the parameter table
    table = folder / "txch_model.tab"
    note = [f"Model parameters at {corner}, generated by scripts/model_bench.py (the model bench;",
            "make model-table keeps the tt table as model/txch_tt.tab) from block simulations:",
            "the front end to each core input in each state, the back end from each core input",
            "at each weight, and the test-pin current at each weight. Do not edit."]
    table.write_text(model.table_text(corner, freqs, entries, front, back, pins, note))

    # Run the model and check it against the tables' own vector sum
    say("running the model in Icarus")
    binary = compile_model(root, folder)
    output = run_model(binary, table, FSTART_GHZ, FSTEP_GHZ, FCOUNT, log=folder / "model_run.log")
    gain, phase = model.read_model_output(output, wanted)
    direct = model.vector_sum(front, back, entries)
    phase_off, _, gain_off, _ = model.agreement(gain, phase, direct)
    if abs(phase_off) > IMPLEMENTATION_DEG or abs(gain_off) > IMPLEMENTATION_DB:
        raise RuntimeError(f"the SV model departs from its tables' vector sum by {phase_off:.4f} deg, "
                           f"{gain_off:.5f} dB")

    # Compare with the channel at the three frequencies
    columns = [int(np.argmin(np.abs(wanted - f))) for f in COMPARE_GHZ]
    phase_diff, (k_phase, at_phase), gain_diff, (k_gain, at_gain) = model.agreement(
        gain[:, columns], phase[:, columns], channel[:, columns])
    say(f"largest phase difference {phase_diff:+.3f} deg in state {k_phase} at {COMPARE_GHZ[at_phase]} GHz")
    say(f"largest gain difference {gain_diff:+.3f} dB in state {k_gain} at {COMPARE_GHZ[at_gain]} GHz")
    print(f"phase_agree_deg = {abs(phase_diff):.6g}")
    print(f"gain_agree_db = {abs(gain_diff):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the blocks, run the model and compare it "
                                                 "with the channel, at the corner that signoff sets.")
    parser.parse_args(argv)
    try:
        bench()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
