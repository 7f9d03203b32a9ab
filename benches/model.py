#!/usr/bin/env python3
# ==============================================================================
# model.py  model parameters from one die, then the model calibrated
# ==============================================================================
"""Command bench: the real-number model of one die at one corner and seed.

The static currents come from an operating point of the same dac8 netlist at
the seed, with the sequencer's ports driven from sources in the calibrated
state (every trim on), so they are that die's. One DC sweep of temperature
gives them at the corner's own temperature and at the far ends of -40 to
85 C, where the INL is taken with the trim codes found at the corner's own
temperature. The comparator and single-cell figures stay the corner's. Each
trim source's current is the sum of its two steering switches' currents, and
a cell's own current is its source cascode's less the trims it carries.

The comparator offset d comes from a small comparator deck at the same seed,
not from dac8's own comparator. The kit draws mismatch in netlist order, so
that comparator is another draw from the same distribution, not this die's.
A decision search in dac8 itself costs about 0.5 s a simulated ns, far over
the bench's budget. The comparator noise is an estimate from .noise of the
preamp and its sense resistors, because ngspice devices are silent in
transient. The kit's rppd resistors do make noise there: at 1 MHz, tt and
seed 1, one sense resistor gives 8.4e-8 of the 2.9e-7 V/sqrt(Hz) at the
preamp output in ngspice's noise summary.

A single 16 LSB cell on its driver and the bias, into 25 ohm, 1 pF and the
output wire, gives the step response, the glitch charge and the output
resistance. The other cells' output capacitance is not on its outputs.

The SFDR record is the model's differential output averaged over each clock
period (20 points a period), one sample a period.

Each of the three decks starts its operating point from a .nodeset of the
nominal die at the same corner (benches/nodeset/, written by
tools/gen_model_nodeset.py). A nodeset only seeds Newton's first iterations:
the point found is the same die's own, to within the solver's tolerance,
where gmin stepping from zero took about 800 iterations of the dac8 netlist.
A node of the nodeset that the netlist no longer has is counted and printed
(nodeset_missing), so a stale nodeset shows.
"""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import modelsim                                        # noqa: E402
from meas.record import MeasError                      # noqa: E402
from meas.spectrum import load_record, sfdr            # noqa: E402
from meas.static import linearity                      # noqa: E402

UNARY = 15
BINARY = [8, 4, 2, 1]
TEMPERATURE_RANGE = (-40.0, 85.0)
LSB = 10e-6
PERIOD_NS = 4.0
NODESET_DIR = ROOT / "benches" / "nodeset"

# Coherent record: 379 cycles (prime) in 4096 codes, 23.13 MHz at 250 MS/s
RECORD_SAMPLES = 4096
RECORD_CYCLES = 379

# Offset budget of the comparator, sigma referred to the cell current
OFFSET_SIGMA_LSB = 0.2
FORCED_SIGMAS = 4

# Comparator search: a forcing trial 1 LSB below the preamp's DC zero, then
# trials rising in 1/16 LSB steps across it
TRIALS = 16
TRIAL_STEP_LSB = 1 / 16
FORCE_LSB = -1.0


def trial_offsets():
    return [FORCE_LSB] + [(2 * j - TRIALS + 1) / 2 * TRIAL_STEP_LSB for j in range(TRIALS)]


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Simulation runs
# ------------------------------------------------------------------------------
def ngspice(directory, name, text):
    (directory / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (directory / f"{name}.log").write_text(log)
    if run.returncode != 0 or f"{name}_done" not in run.stdout:
        raise BenchError(f"ngspice {name} failed (exit {run.returncode}); see {directory / name}.log")
    if re.search(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted", log, re.MULTILINE):
        raise BenchError(f"ngspice {name} reported an error; see {directory / name}.log")
    return log


def nodeset(deck):
    """The .nodeset of a deck at the run's corner, and the line that takes it.

    MODEL_NODESET=off is for tools/gen_model_nodeset.py only, which writes the
    nodesets from decks that start from zero by gmin stepping.
    """
    if os.environ.get("MODEL_NODESET") == "off":
        return ["* no nodeset (MODEL_NODESET=off): gmin stepping from zero", "option noopiter"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    path = NODESET_DIR / f"{deck}_{corner}.inc"
    if not path.is_file():
        raise BenchError(f"no nodeset {path} for corner '{corner}'; make nodesets writes it")
    return [f".include {path}"]


def nodeset_missing(log):
    """Nodes of the nodeset that the netlist does not have."""
    return len(re.findall(r"Nodeset on non-existent node", log))


def printed(log, names):
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s+=\s+([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if not match:
            raise BenchError(f"{name} missing from the ngspice log")
        values[name] = float(match.group(1))
    return values


def vectors(path, names, shortest=10):
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].split() != names:
        raise BenchError(f"{path}: header is not {' '.join(names)}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: unparsed line") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < shortest:
        raise BenchError(f"{path}: garbled or short record")
    return {name: data[:, k] for k, name in enumerate(names)}


def wrap(text, width=100):
    words, lines, line = text.split(" "), [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


# ------------------------------------------------------------------------------
# Operating point of dac8
# ------------------------------------------------------------------------------
def output_cells():
    return [str(k) for k in range(1, UNARY + 1)] + [f"b{bit}" for bit in range(3, -1, -1)] + ["x"]


def op_probes():
    probes = {}
    for name in output_cells():
        probes[f"cs{name}"] = f"@n.xdac.xcell{name}.xcs.nsg13_hv_nmos[ids]"
        probes[f"kp{name}"] = f"@n.xdac.xcell{name}.xkp.nsg13_hv_nmos[ids]"
        probes[f"kn{name}"] = f"@n.xdac.xcell{name}.xkn.nsg13_hv_nmos[ids]"
    for k in range(1, UNARY + 1):
        for bit in range(4):
            probes[f"sw{k}_{bit}"] = f"@n.xdac.xtrim{k}_{bit}.xsw.nsg13_lv_nmos[ids]"
            probes[f"ds{k}_{bit}"] = f"@n.xdac.xtrim{k}_{bit}.xds.nsg13_lv_nmos[ids]"
    probes["csref"] = "@n.xdac.xcellref.xcs.nsg13_hv_nmos[ids]"
    for bit in range(5):
        probes[f"swref_{bit}"] = f"@n.xdac.xtrimref_{bit}.xsw.nsg13_lv_nmos[ids]"
        probes[f"dsref_{bit}"] = f"@n.xdac.xtrimref_{bit}.xds.nsg13_lv_nmos[ids]"
    return probes


def sweep_temperatures(corner_temp):
    """The corner's own temperature and the far ends of the range."""
    ends = [end for end in TEMPERATURE_RANGE if end != corner_temp]
    return [corner_temp] + ends


def temperature_sweeps(temperatures):
    """DC temperature sweeps that pass every temperature: start, stop, step.

    The first runs between the ends of the wanted temperatures, continuing
    from one end to the other in one step. A temperature between the ends is
    an operating point of its own: one sweep through -40, 27 and 85 C needs
    1 C steps, 126 points where two fresh operating points from the nodeset
    cost less.
    """
    points = sorted(set(temperatures))
    if any(point != round(point) for point in points):
        raise BenchError(f"temperatures {points} are not whole degrees")
    low, high = points[0], points[-1]
    sweeps = [(low, high, max(high - low, 1))]
    sweeps += [(point, point, 1) for point in points[1:-1]]
    return sweeps


def op_records(directory, temperatures):
    """The record files of the operating-point sweeps, one an analysis."""
    count = len(temperature_sweeps(temperatures))
    return [directory / ("model_op.txt" if k == 0 else f"model_op_{k + 1}.txt")
            for k in range(count)]


def op_deck(header, netlist, temperatures):
    harness = (ROOT / "benches" / "harness.inc").read_text()
    harness = harness.replace(".include cells/dac8.sp", f".include {ROOT / 'cells' / 'dac8.sp'}")
    probes = op_probes()
    start_lines = nodeset("model_op")
    nodeset_control = [line for line in start_lines if line.startswith("option")]
    if not nodeset_control:
        # From the nodeset, KLU reaches the same point as Sparse (to 2e-8 at
        # ss_cold) in about 2 s less; from zero it failed at ss_cold with a
        # singular matrix at the PSP noise nodes, so gmin stepping keeps Sparse.
        nodeset_control = ["option klu"]
    lines = ["model_op: dac8 at its operating point in the calibrated state",
             f".include {header}",
             f".include {netlist}",
             harness,
             f".include {ROOT / 'benches' / 'state.inc'}",
             "VCLK CLKSRC 0 0",
             *[line for line in start_lines if not line.startswith("option")]]
    lines += [f"VD{bit} DIN{bit} 0 0" for bit in range(8)]
    lines += ["VIP AVDD LOADP 0", "RLP LOADP OUTP 25", "CLP OUTP 0 1p",
              "VIN AVDD LOADN 0", "RLN LOADN OUTN 25", "CLN OUTN 0 1p",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=10",
              "",
              "* From zero the first Newton run always fails on this netlist (NaN in",
              "* the stdcell flops and drivers) and gmin stepping takes about 800",
              "* iterations, so Newton starts from the nominal die's nodeset.",
              *nodeset_control,
              "",
              "* The far end of the sweep continues from the near one in a few",
              "* iterations; a temperature between the ends has its own analysis.",
              "save avdd outn vip#branch vin#branch"]
    names = list(probes.values())
    lines += ["save " + " ".join(names[k:k + 8]) for k in range(0, len(names), 8)]
    for (start, stop, step), record in zip(temperature_sweeps(temperatures),
                                           op_records(pathlib.Path("."), temperatures)):
        lines += ["", f"dc temp {start} {stop} {step}"]
        for name, probe in probes.items():
            lines.append(f"let {name} = {probe}")
        lines += ["let ioutp = i(vip)", "let ioutn = i(vin)", "let drop = v(avdd) - v(outn)",
                  f"wrdata {record.name} " + " ".join([*probes, "ioutp", "ioutn", "drop"])]
    lines += ["echo model_op_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_values(paths, temperatures):
    """Probe values of the operating-point sweeps at each wanted temperature."""
    names = ["temp-sweep", *op_probes(), "ioutp", "ioutn", "drop"]
    records = [vectors(path, names, shortest=1) for path in paths]
    found = {}
    for temperature in temperatures:
        rows = [(path, record, row) for path, record in zip(paths, records)
                for row in np.flatnonzero(np.abs(record["temp-sweep"] - temperature) < 1e-6)]
        if len(rows) != 1:
            names_read = ", ".join(str(path) for path in paths)
            raise BenchError(f"{names_read}: no single operating point at {temperature} C")
        _, record, row = rows[0]
        found[temperature] = {name: float(record[name][row]) for name in names[1:]}
    return found


def static_params(value):
    params = {}

    # A closed trim switch conducts from the cell's source node into the
    # trim source, so its drain current is negative; the size counts.
    for k in range(1, UNARY + 1):
        trims = [abs(value[f"sw{k}_{bit}"]) + abs(value[f"ds{k}_{bit}"]) for bit in range(4)]
        carried = sum(abs(value[f"sw{k}_{bit}"]) for bit in range(4))
        params[f"cell{k}_ua"] = 1e6 * (value[f"cs{k}"] - carried)
        for bit in range(4):
            params[f"trim{k}_{bit}_ua"] = 1e6 * trims[bit]
    carried = sum(abs(value[f"swref_{bit}"]) for bit in range(5))
    params["ref_ua"] = 1e6 * (value["csref"] - carried)
    for bit in range(5):
        params[f"trimref_{bit}_ua"] = 1e6 * (abs(value[f"swref_{bit}"]) + abs(value[f"dsref_{bit}"]))
    for weight, bit in zip(BINARY, range(3, -1, -1)):
        params[f"binary{weight}_ua"] = 1e6 * value[f"csb{bit}"]
    params["bx_ua"] = 1e6 * value["csx"]

    # At code 0 every cell, BX and its trims flow into OUTN, and every cell is
    # idle on OUTP. What OUTP draws beyond its sinks is taken as the idle
    # residue of either output; what OUTN draws beyond its cells, its sinks
    # and that residue is the conducting output cascodes' excess. OUTN's sinks
    # were read with their drains conducting: keep_n_ua is moved to the idle
    # level once the cell deck has given the shift.
    outputs = output_cells()
    cells = sum(value[f"cs{name}"] for name in outputs)
    sink_p = sum(value[f"kp{name}"] for name in outputs)
    sink_n = sum(value[f"kn{name}"] for name in outputs)
    residue = value["ioutp"] - sink_p
    excess = (value["ioutn"] - cells - sink_n - residue) / cells
    params["keep_p_ua"] = 1e6 * value["ioutp"]
    params["keep_n_ua"] = 1e6 * (sink_n + residue)
    params["excess_ppm"] = 1e6 * excess
    params["op_drop_mv"] = 1e3 * value["drop"]
    balance = {"op_outn_balance_ua": 1e6 * (value["ioutn"] - cells - sink_n),
               "op_outp_balance_ua": 1e6 * residue}
    return params, balance


# ------------------------------------------------------------------------------
# Comparator: DC zero of the preamp, noise, then a short decision search
# ------------------------------------------------------------------------------
def comparator_deck(header, netlist):
    start_lines = nodeset("model_comparator")
    cycle = 12.0
    first = 21.0
    points = []
    for j, offset in enumerate(trial_offsets()):
        level = f"{{(x0c + ({offset:.6f}))*lsb}}"
        start = 0.0 if j == 0 else first + cycle * (j - 1) + 4.0
        points.append((start, level))
    pwl = []
    for j, (start, level) in enumerate(points):
        if j == 0:
            # the operating point sits at the preamp zero, for the noise
            pwl.append(f"0 {{x0c*lsb}} 0.5n {{x0c*lsb}} 0.56n {level}")
        else:
            pwl.append(f"{start:.2f}n {points[j - 1][1]} {start + 0.06:.2f}n {level}")
    clock = ["0 0"]
    for j in range(len(trial_offsets())):
        rise = first + cycle * j
        clock.append(f"{rise:.2f}n 0 {rise + 0.06:.2f}n {{vdd}} {rise + 4:.2f}n {{vdd}} {rise + 4.06:.2f}n 0")
    stop = first + cycle * TRIALS + 4.5
    offs = [f"xoff{k} cala seloff vl 0 sg13_lv_nmos w=32u l=0.3u ng=16" for k in range(2, 16)]
    offs += ["xoffb3 cala seloff vl 0 sg13_lv_nmos w=16u l=0.3u ng=8",
             "xoffb2 cala seloff vl 0 sg13_lv_nmos w=8u  l=0.3u ng=4",
             "xoffb1 cala seloff vl 0 sg13_lv_nmos w=4u  l=0.3u ng=2",
             "xoffb0 cala seloff vl 0 sg13_lv_nmos w=2u  l=0.3u ng=1",
             "xoffx  cala seloff vl 0 sg13_lv_nmos w=2u  l=0.3u ng=1"]
    lines = ["model_comparator: comparator offset and noise on the calibration bus",
             f".include {header}",
             f".include {netlist}",
             ".param lsb = 10u",
             ".param x0c = 0",
             "",
             "* supplies and bias",
             "vvdd   vdd   0     {vdd}",
             "vvddc  vddc  0     {vdd}",
             "vvdda  vdda  0     {vdda}",
             "iref   vdda  iref  20u",
             "xbias  iref vbn vbc vboc vbk vl vdda vdd 0 bias",
             "",
             "* sequencer lines: 60 ps edges behind 200 ohm",
             *wrap("vclk clks 0 pwl(" + " ".join(clock) + ")"),
             "rclk   clks  clkc  200",
             "ven    ens   0     {vdd}",
             "ren    ens   en    200",
             "vsel   sels  0     {vdd}",
             "rsel   sels  sel   200",
             "vseloff selz 0     0",
             "rseloff selz seloff 200",
             "",
             "* cell under calibration on CALA, trial current on its source node",
             "xua    sa  vbn sma 0 sg13_hv_nmos w=90u l=1.35u ng=15",
             "xuat   sa  vbn sma 0 sg13_hv_nmos w=6u  l=1.35u ng=1",
             "vma    sma 0   0",
             *wrap("itrial sa 0 ac 1 pwl(" + " ".join(pwl) + ")"),
             "xcella sa vl vl sel cala outp outn vbc vboc vbk 0 steer n=16",
             "",
             "* reference cell on CALB",
             "xur    sr  vbn smr 0 sg13_hv_nmos w=84u l=1.35u ng=14",
             "xurt   sr  vbn smr 0 sg13_hv_nmos w=12u l=1.35u ng=2",
             "vmr    smr 0   0",
             "xcellr sr vl vl vdd calb vdda vdda vbc vboc vbk 0 steer n=16",
             "",
             "* idle calibration switches on CALA",
             *offs,
             "",
             "* wires, loads and the comparator",
             "xwire_cala cala 0 cparasitic c=60f",
             "xwire_calb calb 0 cparasitic c=20f",
             "routp  vdda outp 25",
             "routn  vdda outn 25",
             "xdut   cala calb clkc en out vddc 0 comparator",
             "xload  q qn 0 out vdd vdd 0 sg13g2_dfrbp_1",
             "xwire  out 0 cparasitic c=10f",
             ".options reltol=1e-4",
             *[line for line in start_lines if not line.startswith("option")],
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=7",
             *[line for line in start_lines if line.startswith("option")],
             "save clkc out xdut.x2p xdut.x2n vma#branch vmr#branch",
             "",
             "* preamp zero with the comparator enabled and its clock low",
             "* Swept over +/-4 LSB, twice the reference trim range, so an offset that",
             "* the range cannot hold is still measured and shows as a code at an end.",
             "dc itrial -40u 40u 0.25u",
             "let vdiff = v(xdut.x2p) - v(xdut.x2n)",
             "meas dc x0 when vdiff=0",
             "let gain = deriv(vdiff)",
             "meas dc gain_at find gain when vdiff=0",
             "let ima = i(vma)",
             "let imr = i(vmr)",
             "meas dc icella find ima when vdiff=0",
             "meas dc icellr find imr when vdiff=0",
             "echo \"x0 = $&x0\"",
             "echo \"gain = $&gain_at\"",
             "echo \"icella = $&icella\"",
             "echo \"icellr = $&icellr\"",
             "let x0_lsb = x0/1e-5",
             "set x0_text = \"$&x0_lsb\"",
             "",
             "* noise of the preamp and its sense resistors at the zero",
             "alterparam x0c = $x0_text",
             "reset",
             "noise v(xdut.x2p,xdut.x2n) itrial dec 10 1k 30G",
             "setplot noise2",
             "let onoise = onoise_total",
             "echo \"onoise = $&onoise\"",
             "",
             "* decision search, trials rising by 1/16 LSB across the zero",
             "* The step may grow to 1 ns where the lines are quiet. This halves the",
             "* run and leaves every decision as it was with 50 ps steps.",
             f"tran 50p {stop:.2f}n 0 1n",
             "wrdata comparator_tran.txt v(clkc) v(out)",
             "echo model_comparator_done",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def comparator_params(directory, log, vdd):
    value = printed(log, ["x0", "gain", "icella", "icellr", "onoise"])
    if not value["gain"] > 0:
        raise BenchError("the preamp output does not rise with the current into CALA")
    record = vectors(directory / "comparator_tran.txt",
                     ["time", "v(clkc)", "v(out)"])
    t, clock, out = record["time"], record["v(clkc)"], record["v(out)"]
    half = vdd / 2
    falls = t[1:][(clock[:-1] >= half) & (clock[1:] < half)]
    offsets = trial_offsets()
    if len(falls) != len(offsets):
        raise BenchError(f"comparator record holds {len(falls)} clock falls, not {len(offsets)}")
    decisions = [float(np.interp(fall - 100e-12, t, out)) > half for fall in falls]
    x0_lsb = value["x0"] / LSB
    if decisions[0]:
        raise BenchError(f"the forcing trial {FORCE_LSB:+.1f} LSB below the preamp zero decided high")
    decisions, offsets = decisions[1:], offsets[1:]
    if decisions[0] or not decisions[-1]:
        raise BenchError(f"the comparator threshold lies outside the trials around the preamp zero "
                         f"({x0_lsb:+.4f} LSB {offsets[0]:+.4f} to {offsets[-1]:+.4f}): {decisions}")
    first = decisions.index(True)
    if not all(decisions[first:]):
        raise BenchError(f"comparator decisions are not monotonic in the trial current: {decisions}")
    threshold = x0_lsb + (offsets[first - 1] + offsets[first]) / 2

    # CALA carries the cell and the trial, CALB the reference
    offset_ua = 1e6 * (threshold * LSB + value["icella"] - value["icellr"])
    noise_ua = 1e6 * value["onoise"] / value["gain"]
    extra = {"preamp_zero_lsb": x0_lsb + (value["icella"] - value["icellr"]) / LSB,
             "preamp_gain_v_per_ua": value["gain"] * 1e-6}
    return {"offset_ua": offset_ua, "noise_ua": noise_ua}, extra


# ------------------------------------------------------------------------------
# One 16 LSB cell on its driver: step response, glitch, output resistance
# ------------------------------------------------------------------------------
CELL_LAUNCH_NS = (4.0, 16.0)
CELL_STOP_NS = 28.0
ZOUT_STEP_V = 0.1


def cell_deck(header, netlist):
    start_lines = nodeset("model_cell")
    spares = " ".join(["SPARE"] * 81)
    lines = ["model_cell: one 16 LSB cell switched by its driver into its load",
             f".include {header}",
             f".include {netlist}",
             "",
             "* supplies and reference",
             "VDD   VDD  0 {vdd}",
             "VDDA  VDDA 0 {vdda}",
             "IREF  VDDA IREF 20u",
             "RIREF VDDA IREF 10Meg",
             "XBIAS IREF VBN VBC VBOC VBK VL VDDA VDD 0 bias",
             "",
             "* array, unary cell 1 at trim code 8",
             *wrap(f"XARRAY U1S U1T3 U1T2 U1T1 U1T0 {spares} VBN 0 csarray"),
             "VSPARE SPARE 0 0.3",
             "XT3   U1T3 U1S VDD VBC VDDA VDD 0 trim weight=1",
             "XT2   U1T2 U1S 0   VBC VDDA VDD 0 trim weight=0.5",
             "XT1   U1T1 U1S 0   VBC VDDA VDD 0 trim weight=0.25",
             "XT0   U1T0 U1S 0   VBC VDDA VDD 0 trim weight=0.125",
             "",
             "* clock and data, 50 ps edges through 100 ohm",
             "VCLK  CLKSRC 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)",
             "RCLK  CLKSRC CLK 100",
             "VD    DSRC 0 pwl(0 0 3n 0 3.05n {vdd} 15n {vdd} 15.05n 0)",
             "RD    DSRC D 100",
             "VPARK PARK 0 0",
             "",
             "* driver, cell and loads: 25 ohm to VDDA, 1 pF and the output wire",
             "XDRV  D CLK PARK GP GN VL VDD 0 driver",
             "VSEL  SEL 0 0",
             "RCAL  VDD CAL 1.5k",
             "XCELL U1S GP GN SEL CAL OUTP OUTN VBC VBOC VBK 0 steer n=16",
             "VMP   VDDA MP 0",
             "RP    MP   OUTP 25",
             "CP    OUTP VDDA 1p",
             "XWP   OUTP 0 cparasitic c=120f",
             "VMN   VDDA MN 0",
             "RN    MN   OUTN 25",
             "CN    OUTN VDDA 1p",
             "XWN   OUTN 0 cparasitic c=120f",
             *[line for line in start_lines if not line.startswith("option")],
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=7",
             *[line for line in start_lines if line.startswith("option")],
             "save clk vmp#branch vmn#branch xcell.dp xcell.dn",
             "save @n.xcell.xkp.nsg13_hv_nmos[gds] @n.xcell.xkn.nsg13_hv_nmos[gds]",
             "",
             "* conducting side lowered by 0.1 V at DC",
             f"dc vmn 0 {ZOUT_STEP_V} {ZOUT_STEP_V}",
             "let zout_change = i(vmn)[0] - i(vmn)[1]",
             "echo \"zout_change = $&zout_change\"",
             "",
             "* keep-alive sinks against the drain of each side, at the unshifted point",
             "let keep_sweep_p = @n.xcell.xkp.nsg13_hv_nmos[gds]",
             "let keep_sweep_n = @n.xcell.xkn.nsg13_hv_nmos[gds]",
             "let keep_gp = keep_sweep_p[0]",
             "let keep_gn = keep_sweep_n[0]",
             "let drain_p = v(xcell.dp)[0]",
             "let drain_n = v(xcell.dn)[0]",
             "echo \"keep_gp = $&keep_gp\"",
             "echo \"keep_gn = $&keep_gn\"",
             "echo \"drain_p = $&drain_p\"",
             "echo \"drain_n = $&drain_n\"",
             "",
             f"tran 5p {CELL_STOP_NS:.1f}n 0 50p",
             "wrdata cell_tran.txt v(clk) i(vmp) i(vmn)",
             "echo model_cell_done",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def cell_params(directory, log, vdd):
    change = printed(log, ["zout_change"])["zout_change"]
    if not change > 0:
        raise BenchError("the cell current does not fall with its output voltage")
    zout16_kohm = ZOUT_STEP_V / change / 1e3

    # An idle drain sits above a conducting one, so the idle side's sink draws
    # more; 16 cells of 16 LSB make the whole output.
    sinks = printed(log, ["keep_gp", "keep_gn", "drain_p", "drain_n"])
    shift16 = 0.5 * (sinks["keep_gp"] + sinks["keep_gn"]) * abs(sinks["drain_p"] - sinks["drain_n"])
    keep_shift_ua = 1e6 * 16 * shift16

    record = vectors(directory / "cell_tran.txt", ["time", "v(clk)", "i(vmp)", "i(vmn)"])
    t, clock = record["time"], record["v(clk)"]
    outputs = {"p": record["i(vmp)"], "n": record["i(vmn)"]}
    half = vdd / 2
    falls = t[1:][(clock[:-1] >= half) & (clock[1:] < half)]
    delays, taus, gains, losses = [], [], [], []
    for launch_ns, gaining, losing in zip(CELL_LAUNCH_NS, ("p", "n"), ("n", "p")):
        near = falls[np.abs(falls - launch_ns * 1e-9) < 0.5e-9]
        if len(near) != 1:
            raise BenchError(f"no launching CLK fall near {launch_ns} ns in the cell record")
        launch = near[0]
        end = launch + 11e-9
        if t[-1] < end - 1e-12:
            raise BenchError("cell record ends before its hold")

        # first-order fit of the differential step from its 50 % and 90 % points
        diff = outputs["p"] - outputs["n"]
        before = mean(t, diff, launch - 1e-9, launch)
        after = mean(t, diff, end - 2e-9, end)
        step = after - before
        fraction = (diff - before) / step
        window = (t >= launch) & (t <= end)
        t50 = crossing(t[window], fraction[window], 0.5)
        t90 = crossing(t[window], fraction[window], 0.9)
        tau = (t90 - t50) / math.log(5)
        start = t50 - tau * math.log(2)
        delays.append(start - launch)
        taus.append(tau)

        # charge of each output beyond that fit over one clock period
        for side, store in ((gaining, gains), (losing, losses)):
            current = outputs[side]
            level0 = mean(t, current, launch - 1e-9, launch)
            level1 = mean(t, current, end - 2e-9, end)
            elapsed = np.maximum(t - start, 0)
            fit = level0 + (level1 - level0) * (1 - np.exp(-elapsed / tau))
            period = (t >= launch) & (t <= launch + PERIOD_NS * 1e-9)
            store.append(np.trapezoid(current[period] - fit[period], t[period]))

    if min(taus) <= 0 or min(delays) < 0:
        raise BenchError(f"cell step fit failed: delays {delays}, time constants {taus}")
    return {"step_delay_ns": 1e9 * np.mean(delays), "step_tau_ns": 1e9 * np.mean(taus),
            "glitch_on_fc": 1e15 * np.mean(gains), "glitch_off_fc": 1e15 * np.mean(losses),
            "zout16_kohm": zout16_kohm, "keep_shift_ua": keep_shift_ua}


def mean(t, y, start, stop):
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 3:
        raise BenchError(f"no samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.trapezoid(y[window], t[window]) / (t[window][-1] - t[window][0]))


def crossing(t, y, level):
    above = np.flatnonzero(y >= level)
    if len(above) == 0 or above[0] == 0:
        raise BenchError(f"the cell step never crosses {level:.0%}")
    k = above[0]
    return float(t[k - 1] + (level - y[k - 1]) * (t[k] - t[k - 1]) / (y[k] - y[k - 1]))


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def margin(figures):
    codes = [int(figures[f"trim_code_{k}"]) for k in range(1, UNARY + 1)]
    reference = int(figures["ref_code"])
    # The sequencer adds one code to the reference after its search, so a
    # search that ended at 0 leaves code 1: the reference's range is 1 to 31.
    return min([min(code, 15 - code) for code in codes] + [min(reference - 1, 31 - reference)])


def calibration_ok(figures):
    """CAL_OK as the sequencer printed it with CAL_DONE."""
    value = figures.get("cal_ok")
    if value not in (0, 1):
        raise BenchError(f"the model calibration printed no cal_ok of 0 or 1 ({value})")
    return int(value)


def unary_codes(figures):
    return [int(figures[f"trim_code_{k}"]) for k in range(1, UNARY + 1)]


def temperature_inl(directory, params, shifted, codes, ref_code):
    """Worst INL at other temperatures with the trim codes of the corner's own.

    shifted maps each temperature to the static parameters of the same die
    there; the comparator and the single-cell figures are the corner's.
    """
    worst = {}
    for temperature, static in shifted.items():
        moved = dict(params, **static)
        moved["keep_n_ua"] += params["keep_shift_ua"]
        levels = modelsim.static_transfer(directory, moved, codes, ref_code)
        worst[temperature] = linearity(levels).inl_max
    return worst


def model_figures(directory, params, seed, shifted=None):
    unit = (sum(params[f"binary{weight}_ua"] for weight in BINARY) + params["bx_ua"]) / 16
    record = directory / "model_record.txt"
    figures, levels = modelsim.calibrate(directory, params, "model", seed=seed, record=record,
                                         cycles=RECORD_CYCLES, samples=RECORD_SAMPLES)
    if figures.get("cal_done") != 1 or levels is None:
        return [("cal_done", 0)]
    static = linearity(levels)
    spectrum = sfdr(load_record(record), RECORD_CYCLES, RECORD_SAMPLES)
    write_levels(directory / "model_levels.txt", levels)

    out = [("cal_done", 1),
           ("cal_ok", calibration_ok(figures)),
           ("trim_margin_codes", margin(figures)),
           ("ref_code", int(figures["ref_code"]))]
    out += [(f"trim_code_{k}", int(figures[f"trim_code_{k}"])) for k in range(1, UNARY + 1)]
    out += [("offset_lsb", params["offset_ua"] / unit),
            ("noise_lsb", params["noise_ua"] / unit),
            ("inl_lsb", static.inl_max),
            ("dnl_lsb", static.dnl_max),
            ("sfdr_dbc", spectrum.sfdr_dbc),
            ("sfdr_spur_bin", spectrum.spur_bin),
            ("unit_ua", unit)]

    if shifted:
        inl = temperature_inl(directory, params, shifted, unary_codes(figures), int(figures["ref_code"]))
        out.append(("inl_temperature_lsb", max(inl.values())))
        out += [(f"inl_at_{temperature_tag(t)}_lsb", value) for t, value in inl.items()]

    # comparator offset forced to either end of four sigma of its budget
    forced_runs = []
    for sign, tag in ((1, "plus"), (-1, "minus")):
        forced = dict(params, offset_ua=sign * FORCED_SIGMAS * OFFSET_SIGMA_LSB * unit)
        figures, levels = modelsim.calibrate(directory, forced, f"model_{tag}4sigma", seed=seed)
        if figures.get("cal_done") != 1 or levels is None:
            raise BenchError(f"the model calibration with d at {sign * FORCED_SIGMAS} sigma did not complete")
        forced_runs.append((margin(figures), linearity(levels)))
        out.append((f"ref_code_{tag}4sigma", int(figures["ref_code"])))
    out += [("trim_margin_4sigma_codes", min(run[0] for run in forced_runs)),
            ("inl_4sigma_lsb", max(run[1].inl_max for run in forced_runs)),
            ("dnl_4sigma_lsb", max(run[1].dnl_max for run in forced_runs))]
    return out


def temperature_tag(temperature):
    degrees = int(round(temperature))
    return f"minus{-degrees}c" if degrees < 0 else f"{degrees}c"


def write_levels(path, levels):
    rows = ["code idiff_a"] + [f"{code} {level:.9e}" for code, level in enumerate(levels)]
    pathlib.Path(path).write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        # A nominal run has no mismatch seed, and its model noise takes seed 1.
        seed = int(os.environ["SIGNOFF_SEED"] or 1)
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: {error} in the bench environment", file=sys.stderr)
        return 2

    started = time.process_time()
    try:
        modelsim.compile_model(directory)
        temperatures = sweep_temperatures(corner_temp)
        log = ngspice(directory, "model_op", op_deck(header, netlist, temperatures))
        missing = nodeset_missing(log)
        values = op_values(op_records(directory, temperatures), temperatures)
        params, balance = static_params(values[corner_temp])
        shifted = {t: static_params(values[t])[0] for t in temperatures[1:]}
        log = ngspice(directory, "model_comparator", comparator_deck(header, netlist))
        missing += nodeset_missing(log)
        comparator, preamp = comparator_params(directory, log, vdd)
        params.update(comparator)
        log = ngspice(directory, "model_cell", cell_deck(header, netlist))
        missing += nodeset_missing(log)
        params.update(cell_params(directory, log, vdd))
        params["keep_n_ua"] += params["keep_shift_ua"]
        modelsim.write_params(directory / "model.params", params)
        results = model_figures(directory, params, seed, shifted)
    except (BenchError, MeasError, modelsim.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value:.6g}")
    for name, value in {**balance, **preamp}.items():
        print(f"{name} = {value:.6g}")
    for name in ["keep_shift_ua", "excess_ppm", *modelsim.DYNAMIC_NAMES]:
        print(f"{name} = {params[name]:.6g}")
    print(f"nodeset_missing = {missing}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
