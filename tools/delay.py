#!/usr/bin/env python3
# ==============================================================================
# delay.py  delay tables of decoder gates and the switch driver
# ==============================================================================
import csv
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(PDK, "libs.tech", "ngspice", "models")
OSDI = os.path.join(PDK, "libs.tech", "ngspice", "osdi")
STDCELLS = os.path.join(PDK, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
CELLS = [os.path.join(ROOT, "cells", name + ".sp") for name in ("driver", "steer", "bias")]
COMMAND = "python3 tools/delay.py"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# vl is the low rail that the bias generator gives at each corner.
CORNERS = {
    "tt":      dict(mos="mos_tt", res="res_typ", cap="cap_typ", vdd=1.20, vdda=3.30, temp=27,  vl=0.55),
    "ss_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", vdd=1.08, vdda=2.97, temp=-40, vl=0.35),
    "ff_hot":  dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", vdd=1.32, vdda=3.63, temp=85,  vl=0.75),
}
LOADS_FF = [2, 5, 10, 20]
CELL_WEIGHTS = [1, 2, 4, 8, 16]

# cell, arc name, input pin, side pins held at a level, output pin
GATES = [
    ("sg13g2_and2_1", "A", "A", {"B": 1}, "X"),
    ("sg13g2_or2_1",  "A", "A", {"B": 0}, "X"),
    ("sg13g2_a21o_1", "B1", "B1", {"A1": 1, "A2": 0}, "X"),
    ("sg13g2_a21o_1", "A2", "A2", {"A1": 1, "B1": 0}, "X"),
]
PINS = {
    "sg13g2_and2_1": ["X", "A", "B"],
    "sg13g2_or2_1":  ["X", "A", "B"],
    "sg13g2_a21o_1": ["X", "A1", "A2", "B1"],
}


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
def header(corner):
    c = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {c['mos']}",
        f".lib {MODELS}/cornerMOShv.lib {c['mos']}",
        f".lib {MODELS}/cornerRES.lib {c['res']}",
        f".lib {MODELS}/cornerCAP.lib {c['cap']}",
        f".include {STDCELLS}",
        f".param vdd={c['vdd']} vdda={c['vdda']} vl={c['vl']}",
        f".temp {c['temp']}",
        ".options method=gear reltol=1e-4",
    ])


def run_deck(text):
    """Run one deck in a fresh folder and return its printed figures."""
    with tempfile.TemporaryDirectory(prefix="delay_") as work:
        # OSDI models are loaded from a local .spiceinit, before the netlist.
        with open(os.path.join(work, ".spiceinit"), "w") as init:
            for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
                init.write(f"osdi '{os.path.join(OSDI, name)}'\n")
        with open(os.path.join(work, "deck.sp"), "w") as deck:
            deck.write(text)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work,
                              capture_output=True, text=True, timeout=900)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^Error|simulation interrupted|timestep too small",
                                         log, re.M | re.I):
        sys.exit(f"delay.py: ngspice failed\n{log[-3000:]}")
    figures = dict((m.group(1), float(m.group(2)))
                   for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M))
    return figures


def need(figures, names):
    missing = [n for n in names if n not in figures]
    if missing:
        sys.exit(f"delay.py: measure did not run: {', '.join(missing)}")
    return [figures[n] for n in names]


# ------------------------------------------------------------------------------
# Standard cells
# ------------------------------------------------------------------------------
def gate_deck(corner, cell, pin, side, out):
    lines = [f"delay of {cell} {pin} to {out}", header(corner),
             "vdd vdd 0 {vdd}",
             "vin src 0 pulse(0 {vdd} 1n 60p 60p 1.94n 4n)"]
    meas = []
    for n, load in enumerate(LOADS_FF):
        # each copy gets its own input inverter, so the edges are the same
        lines.append(f"xbuf{n} inb{n} src vdd 0 sg13g2_inv_1")
        lines.append(f"xin{n} in{n} inb{n} vdd 0 sg13g2_inv_1")
        nets = {pin: f"in{n}", out: f"out{n}"}
        for name, level in side.items():
            nets[name] = "vdd" if level else "0"
        lines.append(f"xg{n} " + " ".join(nets[p] for p in PINS[cell]) + f" vdd 0 {cell}")
        lines.append(f"cl{n} out{n} 0 {load}f")
        meas += [
            f"meas tran tr{n} trig v(in{n}) val=$&mid rise=1 td=0.5n targ v(out{n}) val=$&mid rise=1 td=0.5n",
            f"meas tran tf{n} trig v(in{n}) val=$&mid fall=1 td=0.5n targ v(out{n}) val=$&mid fall=1 td=0.5n",
            f"meas tran sr{n} trig v(out{n}) val=$&lo rise=1 td=0.5n targ v(out{n}) val=$&hi rise=1 td=0.5n",
            f"meas tran sf{n} trig v(out{n}) val=$&hi fall=1 td=0.5n targ v(out{n}) val=$&lo fall=1 td=0.5n",
        ]
    lines += control(meas, 6e-9)
    return "\n".join(lines) + "\n"


def flop_deck(corner):
    lines = ["delay of sg13g2_dfrbp_1 CLK to Q", header(corner),
             "vdd vdd 0 {vdd}",
             "vclk clk 0 pulse(0 {vdd} 1n 60p 60p 1.94n 4n)",
             "vdat dat 0 pulse(0 {vdd} 0 60p 60p 3.94n 8n)",
             "vrst rst 0 pwl(0 0 0.4n 0 0.46n {vdd})"]
    meas = []
    for n, load in enumerate(LOADS_FF):
        lines.append(f"xbuf{n} ckb{n} clk vdd 0 sg13g2_inv_1")
        lines.append(f"xin{n} in{n} ckb{n} vdd 0 sg13g2_inv_1")
        # a reset pulse first, because the operating point can leave Q high
        lines.append(f"xff{n} out{n} qn{n} in{n} dat rst vdd 0 sg13g2_dfrbp_1")
        lines.append(f"cl{n} out{n} 0 {load}f")
        # D is high at the first CLK rise and low at the second
        meas += [
            f"meas tran tr{n} trig v(in{n}) val=$&mid rise=1 td=0.5n targ v(out{n}) val=$&mid rise=1 td=0.5n",
            f"meas tran tf{n} trig v(in{n}) val=$&mid rise=2 td=0.5n targ v(out{n}) val=$&mid fall=1 td=0.5n",
            f"meas tran sr{n} trig v(out{n}) val=$&lo rise=1 td=0.5n targ v(out{n}) val=$&hi rise=1 td=0.5n",
            f"meas tran sf{n} trig v(out{n}) val=$&hi fall=1 td=0.5n targ v(out{n}) val=$&lo fall=1 td=0.5n",
        ]
    lines += control(meas, 10e-9)
    return "\n".join(lines) + "\n"


def control(meas, stop):
    return [".control", "set num_threads=1", f"tran 2p {stop:.3g}",
            "let mid = 0.5*vecmax(v(vdd))", "let lo = 0.1*vecmax(v(vdd))",
            "let hi = 0.9*vecmax(v(vdd))"] + meas + [".endc", ".end"]


def stdcell_rows():
    rows = []
    arcs = [(cell, f"{pin}->{out}", lambda c, g=(cell, pin, side, out): gate_deck(c, *g))
            for cell, _, pin, side, out in GATES]
    arcs.append(("sg13g2_dfrbp_1", "CLK->Q", flop_deck))
    for cell, arc, make in arcs:
        for corner in CORNERS:
            figures = run_deck(make(corner))
            for n, load in enumerate(LOADS_FF):
                tr, tf, sr, sf = need(figures, [f"tr{n}", f"tf{n}", f"sr{n}", f"sf{n}"])
                rows.append([cell, arc, corner, load] +
                            [round(1e12 * x, 1) for x in (tr, tf, sr, sf)])
            print(f"{cell} {arc} {corner}: done", flush=True)
    return rows


# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------
def driver_deck(corner, weight):
    vl = CORNERS[corner]["vl"]
    lines = [f"driver edges into a steering cell of {weight} LSB", header(corner)]
    lines += [f".include {path}" for path in CELLS]
    lines += ["vdd vdd 0 {vdd}", "vdda vdda 0 {vdda}",
              "vvl vlsrc 0 {vl}", "rvl vlsrc vl 1", "cvl vl 0 50p",
              "iref vdda iref 20u",
              "xbias iref vbn vbc vboc vbk vlbias vdda vdd 0 bias",
              "vclk clksrc 0 pulse(0 {vdd} 2n 60p 60p 1.94n 4n)", "rclk clksrc clk 100",
              "vd dsrc 0 pulse(0 {vdd} 2.5n 60p 60p 3.94n 8n)", "rd dsrc d 100",
              "xdut d clk 0 gp gn vl vdd 0 driver"]
    lines += [f"xu{k} src vbn 0 0 sg13_hv_nmos w=6u l=1.35u" for k in range(weight)]
    lines += [f"xcell src gp gn 0 cal outp outn vbc vboc vbk 0 steer n={weight}",
              "rcal vdd cal 1.65k", "routp vdda outp 25", "routn vdda outn 25",
              ".control", "set num_threads=1", "save clk gp gn vdd", "tran 2p 10n",
              "let vdd = vecmax(v(vdd))",
              f"let lo = {vl} + 0.1*(vdd - {vl})",
              f"let hi = {vl} + 0.9*(vdd - {vl})",
              "let mid = 0.5*vdd"]
    for n, (td, up, down) in enumerate([(3.9, "gp", "gn"), (7.9, "gn", "gp")]):
        lines += [
            f"meas tran tc{n} when v(clk)=$&mid fall=1 td={td - 0.4}n",
            f"meas tran tx{n} when v(gp)=v(gn) td={td}n",
            f"meas tran vx{n} find v(gp) at=tx{n}",
            f"meas tran rs{n} trig v({up}) val=$&lo rise=1 td={td}n targ v({up}) val=$&hi rise=1 td={td}n",
            f"meas tran fs{n} trig v({down}) val=$&hi fall=1 td={td}n targ v({down}) val=$&lo fall=1 td={td}n",
            f"let dl{n} = tx{n} - tc{n}",
            f"print dl{n}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def driver_rows():
    rows = []
    for corner in CORNERS:
        for weight in CELL_WEIGHTS:
            figures = run_deck(driver_deck(corner, weight))
            for n, edge in enumerate(["GP rise", "GP fall"]):
                dl, vx, rs, fs = need(figures, [f"dl{n}", f"vx{n}", f"rs{n}", f"fs{n}"])
                rows.append([corner, CORNERS[corner]["vl"], weight, edge,
                             round(1e12 * dl, 1), round(vx, 3),
                             round(1e12 * rs, 1), round(1e12 * fs, 1)])
            print(f"driver {corner} {weight} LSB: done", flush=True)
    return rows


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def write_table(path, columns, rows):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {COMMAND}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


def main():
    stdcell = stdcell_rows()
    # A delay outside this range means the output did not switch on the
    # measured edge.
    delays = np.array([row[4:6] for row in stdcell])
    if not np.all((delays > 0) & (delays < 1000)):
        sys.exit("delay.py: a gate delay is outside 0 to 1000 ps")
    write_table(os.path.join(ROOT, "tables", "delay_stdcell.csv"),
                ["cell", "arc", "corner", "load_ff",
                 "delay_rise_ps", "delay_fall_ps", "slew_rise_ps", "slew_fall_ps"],
                stdcell)

    driver = driver_rows()
    write_table(os.path.join(ROOT, "tables", "delay_driver.csv"),
                ["corner", "vl_v", "cell_lsb", "edge",
                 "clk_to_cross_ps", "cross_v", "rise_ps", "fall_ps"],
                driver)


if __name__ == "__main__":
    main()
