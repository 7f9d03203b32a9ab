#!/usr/bin/env python3
# ==============================================================================
# gen_model_nodeset.py  nodesets of the model bench's decks, one for each corner
# ==============================================================================
"""Write benches/nodeset/DECK_CORNER.inc for the model bench.

For each corner, the model bench is run once on the nominal die (no mismatch)
with MODEL_NODESET=off, so that its three decks (the dac8 operating point,
the comparator and the single cell) start from zero by gmin stepping as they
did before nodesets. Each deck is then solved once more at its first analysis
temperature, and every circuit node's voltage is written as a .nodeset line.

A nodeset only seeds the first Newton iterations of the model bench: the
operating point found is the die's own. The files are generated, committed
with this generator, and written again after a change to a netlist that the
decks hold (the model bench prints nodeset_missing when nodes have gone).

    python3 tools/gen_model_nodeset.py [--corners tt ss_cold ff_hot]
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "benches" / "nodeset"
DECKS = ["model_op", "model_comparator", "model_cell"]
CORNERS = ["tt", "ss_cold", "ff_hot"]


class NodesetError(Exception):
    pass


def run_nominal(corner, work):
    """The model bench on the nominal die, from zero; returns its run folder."""
    env = dict(os.environ, MODEL_NODESET="off")
    if work.exists():
        shutil.rmtree(work)
    run = subprocess.run(["signoff", "sim", "signoff/dac.toml", "model", "--corner", corner,
                          "--samples", "0", "--out", str(work)],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    (work.parent / f"{corner}.log").write_text(run.stdout + run.stderr)
    folder = work / "spec" / "model" / corner
    if run.returncode != 0 or not (folder / "model_op.sp").is_file():
        raise NodesetError(f"the model bench failed at {corner}; see {work.parent / corner}.log")
    for deck in DECKS:
        if "MODEL_NODESET=off" not in (folder / f"{deck}.sp").read_text():
            raise NodesetError(f"{folder / deck}.sp did not start from zero")
    return folder


def first_temperature(text):
    """The temperature of a deck's first analysis: a temperature sweep's start."""
    sweep = re.search(r"^dc temp (\S+)", text, re.MULTILINE)
    if sweep:
        return float(sweep.group(1))
    fixed = re.search(r"^\.temp (\S+)", text, re.MULTILINE)
    if fixed:
        return float(fixed.group(1))
    return None


def solve(folder, deck, spice_init):
    """The operating point of a deck's circuit, as {node: volts}."""
    text = (folder / f"{deck}.sp").read_text()
    circuit = text.split("\n.control", 1)[0]
    header = (folder / "header.spice").read_text()
    temperature = first_temperature(text) or first_temperature(header)
    if temperature is None:
        raise NodesetError(f"{deck}: no temperature")
    raw = folder / f"{deck}.nodeset.raw"
    control = [".control", "set num_threads=1", "option noopiter", f"option temp={temperature}",
               "op", "set filetype=ascii", f"write {raw.name} all", f"echo {deck}_nodeset_done",
               ".endc", ".end"]
    (folder / f"{deck}.nodeset.sp").write_text(circuit + "\n" + "\n".join(control) + "\n")
    run = subprocess.run(["ngspice", "-b", f"{deck}.nodeset.sp"], cwd=folder,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(spice_init)),
                         capture_output=True, text=True)
    (folder / f"{deck}.nodeset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or f"{deck}_nodeset_done" not in run.stdout or not raw.is_file():
        raise NodesetError(f"{deck}: the operating point failed; see {folder / deck}.nodeset.log")
    return temperature, read_raw(raw)


def read_raw(path):
    """Circuit node voltages of an ASCII raw file of one point."""
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = lines.index("Variables:")
        values = lines.index("Values:")
    except (StopIteration, ValueError) as error:
        raise NodesetError(f"{path}: not an ASCII raw file ({error})") from error
    nodes = {}
    for k in range(count):
        _, name, kind = lines[names + 1 + k].split()[:3]
        value = float(lines[values + 1 + k].split("\t")[-1])
        # circuit nodes only: no branch currents, no device-internal nodes
        if kind == "voltage" and name.startswith("v(") and "#" not in name:
            nodes[name] = value
    if not nodes:
        raise NodesetError(f"{path}: no node voltages")
    return nodes


def write(deck, corner, temperature, nodes):
    path = OUT / f"{deck}_{corner}.inc"
    lines = [f"* {deck} at {corner}, {temperature:g} C: nodeset of the nominal die",
             "* Generated by tools/gen_model_nodeset.py; do not edit."]
    lines += [f".nodeset {name}={value:.5g}" for name, value in sorted(nodes.items())]
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--work", default="build/nodeset")
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        for corner in args.corners:
            work = ROOT / args.work / corner
            folder = run_nominal(corner, work)
            for deck in DECKS:
                temperature, nodes = solve(folder, deck, work / "spice")
                path = write(deck, corner, temperature, nodes)
                print(f"{path.relative_to(ROOT)}: {len(nodes)} nodes at {temperature:g} C")
    except NodesetError as error:
        print(f"gen_model_nodeset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
