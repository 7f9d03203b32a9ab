#!/usr/bin/env python3
# ==============================================================================
# calibrate.py  transistor calibration and 250 MS/s ramp of dac8
# ==============================================================================
"""Command bench: one transient of the whole DAC, then its figures.

The run starts from the operating point. Reset is released, the sequencer
trims the reference and the 15 unary cells through the transistor comparator,
and after CAL_DONE the DAC plays a 250 MS/s ramp and holds code 255. The trim
codes, the per-cell currents and the comparator offset are read at the end of
the same run. The sequencer is compiled with a start-up wait of
BENCH_WAIT_STEPS, because the bias starts settled at the operating point; the
product's wait is covered by the bias_start bench and the sequencer's own bench.

INL and DNL are the worse of two readings of the same die: the ramp with each
code sampled at the end of its period, and the static transfer summed from the
per-cell currents. A staircase settled to 0.01 LSB is not run, for its CPU time.

The real-number model is then loaded with this run's currents and trim codes,
and with the dynamic and output terms of the model bench's single-cell deck at
the same corner, and its static transfer is compared with the ramp at every
code (model_error_lsb). transfer.txt keeps the four transfers for the plots.
"""

import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.clock import check_running, timing           # noqa: E402
from meas.record import MeasError, load                # noqa: E402
from meas.static import function_error, linearity, ramp_samples  # noqa: E402
import model                                           # noqa: E402
import modelsim                                        # noqa: E402

UNARY = 15
BINARY = [8, 4, 2, 1]
PERIOD_NS = 4.0
HOLD_NS = 40.0
EDGE_NS = 0.05
LOAD_OHM = 25.0

# Sequencer timing: reset released at 8 ns, first step end at 26 ns, 82 steps
# of search and handover, CAL_DONE on a CLK rise, the data path one fall later
BENCH_WAIT_STEPS = 4
STEP_NS = 12.0
FIRST_STEP_END_NS = 26.0
SEARCH_STEPS = 82
RAMP_LEAD_NS = 26.0


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
def settle_steps():
    """The product's wait after the last trim, from the sequencer's source."""
    text = (ROOT / "rtl" / "calseq.sv").read_text()
    match = re.search(r"parameter\s+int\s+SETTLE_STEPS\s*=\s*(\d+)", text)
    if not match:
        raise MeasError("rtl/calseq.sv: no SETTLE_STEPS parameter")
    return int(match.group(1))


def cal_done_time():
    """The CLK rise at which CAL_DONE is expected."""
    steps = BENCH_WAIT_STEPS + SEARCH_STEPS - 1 + settle_steps()
    return FIRST_STEP_END_NS + STEP_NS * steps


def ramp_start():
    """Launch time of the ramp's first code, RAMP_LEAD_NS after CAL_DONE."""
    return cal_done_time() + RAMP_LEAD_NS


def clock_sources():
    """A sine through the calibration and a square wave from 10 ns before CAL_DONE.

    Both cross half supply rising at 2.025 ns + k x 4 ns and sit at 0 V at
    1.025 ns + k x 4 ns, where the generator hands over. The square's four
    breakpoints a period cost 30 % more CPU time in the quiet calibration; a
    sine through the running data path costs more Newton iterations instead.
    """
    handover = 1.025 + PERIOD_NS * ((cal_done_time() - 10 - 1.025) // PERIOD_NS)
    return ["VSINE   CLKSINE 0 sin({vdd/2} {vdd/2} 250MEG 1.025n 0 270)",
            "VSQUARE CLKSQUARE 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)",
            f"BCLK    CLKSRC 0 v = time < {handover:.3f}e-9 ? v(CLKSINE) : v(CLKSQUARE)"]


def schedule():
    """(time in ns, code) of every data change after CAL_DONE."""
    start = ramp_start()
    events = [(start + PERIOD_NS * code, code) for code in range(256)]
    stop = start + PERIOD_NS * 255 + HOLD_NS
    return events, stop


def data_sources(events):
    lines = []
    for bit in range(7, -1, -1):
        points = ["0 0"]
        level = 0
        for time, code in events:
            new = (code >> bit) & 1
            if new != level:
                low, high = ("{vdd}", "0") if level else ("0", "{vdd}")
                points.append(f"{time:.2f}n {low} {time + EDGE_NS:.2f}n {high}")
                level = new
        text = f"VD{bit} DIN{bit} 0 pwl(" + " ".join(points) + ")"
        lines += model.wrap(text)
    return lines


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def trim_nets():
    nets = [f"t{k}_{bit}" for k in range(1, UNARY + 1) for bit in range(3, -1, -1)]
    return nets + [f"tr{bit}" for bit in range(4, -1, -1)]


def cell_probes():
    """Source-cascode current of every cell: the cell current with its trims."""
    probes = {f"cell{k}": f"@n.xdac.xcell{k}.xcs.nsg13_hv_nmos[ids]" for k in range(1, UNARY + 1)}
    probes["ref"] = "@n.xdac.xcellref.xcs.nsg13_hv_nmos[ids]"
    for bit in range(3, -1, -1):
        probes[f"binary{bit}"] = f"@n.xdac.xcellb{bit}.xcs.nsg13_hv_nmos[ids]"
    probes["bx"] = "@n.xdac.xcellx.xcs.nsg13_hv_nmos[ids]"
    return probes


def trim_probes():
    """Both steering switches of every trim source: to the cell and to its dump."""
    owners = [(f"trim{k}_{bit}", f"xtrim{k}_{bit}") for k in range(1, UNARY + 1)
              for bit in range(3, -1, -1)]
    owners += [(f"trimref_{bit}", f"xtrimref_{bit}") for bit in range(4, -1, -1)]
    probes = {}
    for name, instance in owners:
        probes[name] = f"@n.xdac.{instance}.xsw.nsg13_lv_nmos[ids]"
        probes[f"{name}_dump"] = f"@n.xdac.{instance}.xds.nsg13_lv_nmos[ids]"
    return probes


def keep_probes():
    """Keep-alive sinks of every cell that steers into OUTP and OUTN."""
    cells = [f"xcell{k}" for k in range(1, UNARY + 1)] + [f"xcellb{bit}" for bit in range(3, -1, -1)]
    cells.append("xcellx")
    probes = {}
    for cell in cells:
        probes[f"keep_p_{cell}"] = f"@n.xdac.{cell}.xkp.nsg13_hv_nmos[ids]"
        probes[f"keep_n_{cell}"] = f"@n.xdac.{cell}.xkn.nsg13_hv_nmos[ids]"
    return probes


def all_probes():
    return {**cell_probes(), **trim_probes(), **keep_probes()}


def harness_text():
    text = (ROOT / "benches" / "harness.inc").read_text()
    return text.replace(".include cells/dac8.sp", f".include {ROOT / 'cells' / 'dac8.sp'}")


# 25 ohm to VDDA and 1 pF on each output, with a sense source for its current
OUTPUT_LOADS = ["VIP AVDD LOADP 0",
                "RLP LOADP OUTP 25",
                "CLP OUTP 0 1p",
                "VIN AVDD LOADN 0",
                "RLN LOADN OUTN 25",
                "CLN OUTN 0 1p"]


def transient(saves, probes, analysis, read_ns):
    """Control lines up to the measures of every trim net and probe at read_ns."""
    saves = saves + [f"v({net})" for net in trim_nets()] + list(probes.values())
    lines = [".control",
             "set num_threads=1",
             "set xtrtol=7",
             "set wr_singlescale",
             "set wr_vecnames",
             "option numdgt=7"]
    lines += model.wrap("save " + " ".join(saves))
    lines += [analysis, "rusage all"]
    for net in trim_nets():
        lines.append(f"meas tran {net} find v({net}) at={read_ns:.1f}n")
    for name, probe in probes.items():
        lines.append(f"meas tran i_{name} find {probe} at={read_ns:.1f}n")
    return lines


def deck(header, netlist, stop_ns, read_ns):
    events, _ = schedule()
    lines = ["calibrate: transistor calibration and ramp of dac8",
             f".include {header}",
             f".include {netlist}",
             harness_text(),
             ".include calseq.inc",
             *clock_sources(),
             *OUTPUT_LOADS]
    lines += data_sources(events)

    probes = all_probes()
    saves = ["v(clk)", "v(cal_done)", "v(cal_ok)"] + [f"v(d{bit})" for bit in range(8)] + ["i(vip)", "i(vin)"]
    lines += transient(saves, probes, f"tran 20p {stop_ns:.1f}n {ramp_start() - 20:.1f}n 500p", read_ns)
    lines += ["let ioutp = i(vip)", "let ioutn = i(vin)", "let clk = v(clk)",
              "let cal_done = v(cal_done)", "let cal_ok = v(cal_ok)"]
    lines += [f"let d{bit} = v(d{bit})" for bit in range(8)]
    lines.append("wrdata record.txt clk cal_done cal_ok " + " ".join(f"d{bit}" for bit in range(8))
                 + " ioutp ioutn")
    lines += ["echo calibrate_transient_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def read_measures(log, names):
    values = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s+=\s+([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise MeasError(f"measure {name} missing from the ngspice log")
        values[name] = float(match.group(1))
    return values


def codes_from(levels, vdd):
    unary = []
    for k in range(1, UNARY + 1):
        bits = [levels[f"t{k}_{bit}"] > vdd / 2 for bit in range(3, -1, -1)]
        unary.append(int("".join("1" if b else "0" for b in bits), 2))
    bits = [levels[f"tr{bit}"] > vdd / 2 for bit in range(4, -1, -1)]
    return unary, int("".join("1" if b else "0" for b in bits), 2)


def static_levels(cells, binary, bx):
    """Differential output of every code from per-cell currents (A)."""
    total = sum(cells) + sum(binary) + bx
    levels = []
    for code in range(256):
        on = sum(cells[:code >> 4])
        on += sum(weight for bit, weight in zip(range(3, -1, -1), binary) if (code >> bit) & 1)
        levels.append(2 * on - total)
    return np.array(levels)


def trim_current(measures, name):
    """A trim source's current, whichever way it is steered."""
    return abs(measures[f"i_{name}"]) + abs(measures[f"i_{name}_dump"])


def model_params(measures, unary_codes, ref_code, offset):
    """The model's parameters from this run's currents at code 255 (uA).

    A cell's source cascode carries its units and the trims steered into it,
    so the cell current without trims is that less its closed trim switches.
    The comparator plays no part in a static transfer at forced codes: its
    offset is this run's and its noise is set to zero.
    """
    params = {}
    for k, code in enumerate(unary_codes, start=1):
        on = sum(abs(measures[f"i_trim{k}_{bit}"]) for bit in range(4) if (code >> bit) & 1)
        params[f"cell{k}_ua"] = (measures[f"i_cell{k}"] - on) * 1e6
        for bit in range(4):
            params[f"trim{k}_{bit}_ua"] = trim_current(measures, f"trim{k}_{bit}") * 1e6
    on = sum(abs(measures[f"i_trimref_{bit}"]) for bit in range(5) if (ref_code >> bit) & 1)
    params["ref_ua"] = (measures["i_ref"] - on) * 1e6
    for bit in range(5):
        params[f"trimref_{bit}_ua"] = trim_current(measures, f"trimref_{bit}") * 1e6
    for weight, bit in zip(BINARY, range(3, -1, -1)):
        params[f"binary{weight}_ua"] = measures[f"i_binary{bit}"] * 1e6
    params["bx_ua"] = measures["i_bx"] * 1e6
    params["offset_ua"] = offset * 1e6
    params["noise_ua"] = 0.0
    return params


def output_params(measures, ioutp, ioutn, keep_shift_ua):
    """Keep-alive and output-cascode terms of the model from code 255 (uA, ppm).

    With code 255 held every cell but BX conducts on OUTP. What OUTN draws
    beyond BX and its idle sinks is taken as the idle residue of either
    output; what OUTP draws beyond its cells, its sinks and that residue is
    the conducting output cascodes' excess. The sinks were read with their
    own side's drains, so they are moved to the idle level of the model's
    reference by their share of the shift.
    """
    sink = {side: sum(value for name, value in measures.items() if name.startswith(f"i_keep_{side}_"))
            for side in ("p", "n")}
    on_p = sum(measures[f"i_cell{k}"] for k in range(1, UNARY + 1))
    on_p += sum(measures[f"i_binary{bit}"] for bit in range(4))
    residue = ioutn - measures["i_bx"] - sink["n"]
    excess = (ioutp - on_p - sink["p"] - residue) / on_p
    return {"keep_p_ua": 1e6 * (sink["p"] + residue) + keep_shift_ua * 255 / 256,
            "keep_n_ua": 1e6 * (sink["n"] + residue) + keep_shift_ua / 256,
            "excess_ppm": 1e6 * excess}


def write_transfer(path, ramp, cells, before, modelled):
    """Differential levels of every code for the datasheet's plots (A)."""
    lines = ["code ramp_a cells_a before_a model_a"]
    for code in range(256):
        lines.append(f"{code} {ramp[code]:.9e} {cells[code]:.9e} {before[code]:.9e} "
                     f"{modelled[code]:.9e}")
    path.write_text("\n".join(lines) + "\n")


def figures(directory, vdd, header, netlist, read_s):
    log = (directory / "ngspice.log").read_text()
    names = trim_nets() + [f"i_{name}" for name in all_probes()]
    measures = read_measures(log, names)
    unary_codes, ref_code = codes_from(measures, vdd)

    ramp = load(directory / "record.txt")
    clock = timing(ramp)
    check_running(ramp, "cal_done", clock.threshold, clock.runs[0].rise)
    samples = ramp_samples(ramp)
    function, _ = function_error(samples)
    sampled = linearity(samples)

    # per-cell currents at the end of the run, code 255
    cells = [measures[f"i_cell{k}"] for k in range(1, UNARY + 1)]
    binary = [measures[f"i_binary{bit}"] for bit in range(3, -1, -1)]
    bx = measures["i_bx"]
    reference = measures["i_ref"]
    unit = (sum(binary) + bx) / 16

    # Before calibration every unary cell sits at code 8: its units and its
    # own 1 LSB trim source, whichever way the search left that source
    # steered. The trim switch conducts from the cell's source node to the
    # trim source, so its drain current is negative; its size is what counts.
    untrimmed = []
    for k, (current, code) in enumerate(zip(cells, unary_codes), start=1):
        added = sum(abs(measures[f"i_trim{k}_{bit}"]) for bit in range(4) if (code >> bit) & 1)
        untrimmed.append(current - added + trim_current(measures, f"trim{k}_3"))
    before = linearity(static_levels(untrimmed, binary, bx))
    summed = linearity(static_levels(cells, binary, bx))

    # The search leaves the reference at B + 1 - d, a code below its final one,
    # within one eighth of a LSB, so d is read to +/- 1/16 LSB. This is the
    # comparator inside dac8; the model bench's comparator deck at the same
    # seed draws other mismatch values, and its offset is printed beside it.
    offset = (sum(binary) + bx - (reference - unit / 8) - unit / 16) / unit
    log = model.ngspice(directory, "model_comparator", model.comparator_deck(header, netlist))
    comparator, _ = model.comparator_params(directory, log, vdd)
    offset_deck = comparator["offset_ua"] * 1e-6 / unit

    # The model at the trim codes that the transistors found, with this die's
    # currents, against the ramp as the transistors' static transfer. The
    # currents were read with code 255 held, so OUTP carried them.
    params = model_params(measures, unary_codes, ref_code, offset * unit)
    params["op_drop_mv"] = 1e3 * LOAD_OHM * float(ramp.at("ioutp", read_s))
    log = model.ngspice(directory, "model_cell", model.cell_deck(header, netlist))
    params.update(model.cell_params(directory, log, vdd))
    params.update(output_params(measures, float(ramp.at("ioutp", read_s)),
                                float(ramp.at("ioutn", read_s)), params["keep_shift_ua"]))
    modelled = modelsim.static_transfer(directory, params, unary_codes, ref_code)
    model_error = float(np.max(np.abs(modelled - samples))) / sampled.lsb
    write_transfer(directory / "transfer.txt", samples, static_levels(cells, binary, bx),
                   static_levels(untrimmed, binary, bx), modelled)

    # Floor of the calibrated INL: the untrimmed B3 against the lower binary
    # cells (the DNL of every 7 to 8 carry), the offset from B + 1 that every
    # unary cell shares (REF's step and the comparator's residue), and each
    # cell's own step
    group = sum(binary) + bx
    carry = (binary[0] - sum(binary[1:])) / unit - 1
    residues = [(current - group) / unit for current in cells]
    common = float(np.mean(residues))
    spread = max(abs(residue - common) for residue in residues)

    # The sequencer adds one code to the reference after its search, so a
    # search that ended at 0 leaves code 1: the reference's range is 1 to 31.
    margin = min([min(code, 15 - code) for code in unary_codes] + [min(ref_code - 1, 31 - ref_code)])
    out = [("cal_done", 1),
           ("trim_margin_codes", margin),
           ("ref_code", ref_code)]
    out += [(f"trim_code_{k}", code) for k, code in enumerate(unary_codes, start=1)]
    out += [("offset_in_dac8_lsb", offset),
            ("offset_deck_lsb", offset_deck),
            ("cal_ok", int(read_cal_ok(ramp, read_s, vdd))),
            ("inl_lsb", max(sampled.inl_max, summed.inl_max)),
            ("dnl_lsb", max(sampled.dnl_max, summed.dnl_max)),
            ("inl_ramp_lsb", sampled.inl_max),
            ("dnl_ramp_lsb", sampled.dnl_max),
            ("inl_cells_lsb", summed.inl_max),
            ("dnl_cells_lsb", summed.dnl_max),
            ("inl_uncalibrated_cells_lsb", before.inl_max),
            ("dnl_uncalibrated_cells_lsb", before.dnl_max),
            ("binary_carry_error_lsb", carry),
            ("cells_common_offset_lsb", common),
            ("cells_own_offset_lsb", spread),
            ("function_error_lsb", function),
            ("model_error_lsb", model_error),
            ("unit_ua", unit * 1e6),
            ("ref_ua", reference * 1e6)]
    out += [(f"cell{k}_ua", current * 1e6) for k, current in enumerate(cells, start=1)]
    out += [(f"binary{weight}_ua", current * 1e6) for weight, current in zip(BINARY, binary)]
    out.append(("bx_ua", bx * 1e6))
    return out


def read_cal_ok(ramp, read_s, vdd):
    """CAL_OK at the end of the run; it is valid while CAL_DONE is high."""
    if float(ramp.at("cal_done", read_s)) < vdd / 2:
        raise MeasError("CAL_DONE is low at the end of the run")
    return float(ramp.at("cal_ok", read_s)) > vdd / 2


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
def bench_environment(bench):
    """The sign-off's variables of a run, or None with the missing one reported."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as error:
        print(f"{bench}: {error.args[0]} is not set", file=sys.stderr)
        return None


def build_sequencer(directory, wait_steps=None, replace=()):
    """Compiles the sequencer into the run folder and writes its calseq.inc.

    wait_steps overrides the start-up wait; replace holds (old, new) lines of
    benches/calseq.inc, each of which must occur exactly once.
    """
    option = [f"-Pcalseq_cosim.WAIT_STEPS={wait_steps}"] if wait_steps is not None else []
    build = subprocess.run(["iverilog", "-g2012", *option, "-o", str(directory / "calseq_cosim"),
                            str(ROOT / "rtl" / "calseq.sv"), str(ROOT / "rtl" / "calseq_cosim.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasError(f"iverilog failed\n{build.stderr}")
    calseq = (ROOT / "benches" / "calseq.inc").read_text()
    if "$RUN/calseq_cosim" not in calseq:
        raise MeasError("benches/calseq.inc does not name $RUN/calseq_cosim")
    for old, new in replace:
        if calseq.count(old) != 1:
            raise MeasError(f"benches/calseq.inc: expected one line '{old}'")
        calseq = calseq.replace(old, new)
    (directory / "calseq.inc").write_text(calseq.replace("$RUN", str(directory)))


def run_deck(directory, name, text):
    """Runs NAME.sp in batch; its control block must echo NAME_transient_done."""
    (directory / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory,
                         capture_output=True, text=True)
    (directory / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or f"{name}_transient_done" not in run.stdout:
        raise MeasError(f"ngspice failed (exit {run.returncode}); see {directory / 'ngspice.log'}")


def print_figures(results):
    for name, value in results:
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    environment = bench_environment("calibrate")
    if environment is None:
        return 2
    header, netlist, directory, vdd = environment

    # sequencer with the bench's start-up wait, compiled into the run folder
    _, stop = schedule()
    try:
        build_sequencer(directory, BENCH_WAIT_STEPS)
        run_deck(directory, "calibrate", deck(header, netlist, stop, stop - 1.0))
        results = figures(directory, vdd, header, netlist, (stop - 1.0) * 1e-9)
    except (MeasError, model.BenchError, modelsim.ModelError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
