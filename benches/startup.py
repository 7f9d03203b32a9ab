#!/usr/bin/env python3
# ==============================================================================
# startup.py  whole DAC from a cold supply ramp to CAL_DONE
# ==============================================================================
"""Command bench behind `make startup`; no row of the sign-off judges it.

Both supplies ramp from zero in 100 ns with RST_N already released, and IREF
arrives 1 us later. The sequencer keeps the product's start-up wait, so the
run shows the whole power-up sequence: BRDY rising once the cell currents
have settled, the wait, the calibration and CAL_DONE with CAL_OK. The trim
codes and the per-cell currents are read at the end of the run, with the
data path holding code 0.
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.clock import crossings                       # noqa: E402
from meas.record import MeasError, load                # noqa: E402
from meas.static import linearity                      # noqa: E402
import calibrate                                       # noqa: E402

UNARY = 15
RAMP_NS = 100.0
IREF_DELAY_NS = 1000.0

# Stop time: IREF, up to 1.4 us for BRDY (bias_start's late case read up to
# 1 us after IREF), the product's wait of 54 steps, the 82 search steps and
# the settling steps, then a few periods of data path
WAIT_STEPS = 54
BRDY_ALLOWANCE_NS = 1400.0
TAIL_NS = 40.0

# The clock turns square before the earliest CAL_DONE of the first runs
# (3442 ns at ff_hot), as in the calibrate bench
HANDOVER_NS = 3000.0


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def stop_time():
    steps = WAIT_STEPS + calibrate.SEARCH_STEPS + calibrate.settle_steps()
    return IREF_DELAY_NS + RAMP_NS + BRDY_ALLOWANCE_NS + calibrate.STEP_NS * steps + TAIL_NS


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise MeasError(f"benches/harness.inc: expected one line '{old}'")
    return text.replace(old, new)


def harness_text():
    """The common harness with ramped supplies and a late IREF."""
    text = calibrate.harness_text()
    text = replace_once(text, "VDVDD  DVDD  0 {vdd}", f"VDVDD  DVDD  0 pwl(0 0 {RAMP_NS:g}n {{vdd}})")
    text = replace_once(text, "VAVDD  AVDD 0 {vdda}", f"VAVDD  AVDD 0 pwl(0 0 {RAMP_NS:g}n {{vdda}})")
    late = IREF_DELAY_NS + RAMP_NS
    return replace_once(text, "IIREF  AVDD IREF 20u",
                        f"IIREF  AVDD IREF pwl(0 0 {IREF_DELAY_NS:g}n 0 {late:g}n 20u)")


def clock_sources():
    """A sine that ramps with VDD, then from HANDOVER_NS the calibrate bench's square.

    With the sine through the running data path, four of six runs stopped
    with a time step too small after CAL_DONE.
    """
    handover = 1.025 + calibrate.PERIOD_NS * ((HANDOVER_NS - 1.025) // calibrate.PERIOD_NS)
    return ["VSINE   CLKSINE 0 sin({vdd/2} {vdd/2} 250MEG 1.025n 0 270)",
            "VSQUARE CLKSQUARE 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)",
            f"BCLK    CLKSRC 0 v = time < {handover:.3f}e-9 ? v(CLKSINE) * v(DVDD) / {{vdd}} : v(CLKSQUARE)"]


def deck(header, netlist, stop_ns, read_ns):
    lines = ["startup: dac8 from a supply ramp to CAL_DONE",
             f".include {header}",
             f".include {netlist}",
             harness_text(),
             ".include calseq.inc",
             *clock_sources(),
             *calibrate.OUTPUT_LOADS]
    lines += [f"VD{bit} DIN{bit} 0 0" for bit in range(8)]

    probes = {**calibrate.cell_probes(), **calibrate.trim_probes()}
    saves = ["v(brdy)", "v(cal_done)", "v(cal_ok)", "v(dvdd)"]
    lines += calibrate.transient(saves, probes, f"tran 100p {stop_ns:.1f}n 0 500p", read_ns)
    lines += ["let brdy = v(brdy)", "let cal_done = v(cal_done)", "let cal_ok = v(cal_ok)",
              "let dvdd = v(dvdd)",
              "wrdata record.txt dvdd brdy cal_done cal_ok",
              "echo startup_transient_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def edges(record, name, level):
    times, values = record.t, record[name]
    return crossings(times, values, level, True), crossings(times, values, level, False)


def figures(directory, vdd, read_s):
    log = (directory / "ngspice.log").read_text()
    probes = {**calibrate.cell_probes(), **calibrate.trim_probes()}
    measures = calibrate.read_measures(log, calibrate.trim_nets() + [f"i_{name}" for name in probes])
    unary_codes, ref_code = calibrate.codes_from(measures, vdd)

    record = load(directory / "record.txt")
    record.require("brdy", "cal_done", "cal_ok")
    record.check_window(record.start, read_s, "transient")
    level = vdd / 2

    brdy_rise, brdy_fall = edges(record, "brdy", level)
    done_rise, done_fall = edges(record, "cal_done", level)
    if len(brdy_rise) == 0:
        raise MeasError("BRDY never rises")
    iref_s = IREF_DELAY_NS * 1e-9
    early = brdy_rise[brdy_rise < iref_s]
    cal_done = len(done_rise) > 0 and float(record.at("cal_done", read_s)) > level
    cal_ok = cal_done and float(record.at("cal_ok", read_s)) > level

    # per-cell currents at the end, every cell steered to OUTN at code 0
    cells = [measures[f"i_cell{k}"] for k in range(1, UNARY + 1)]
    binary = [measures[f"i_binary{bit}"] for bit in range(3, -1, -1)]
    summed = linearity(calibrate.static_levels(cells, binary, measures["i_bx"]))
    margin = min([min(code, 15 - code) for code in unary_codes] + [min(ref_code - 1, 31 - ref_code)])

    out = [("brdy_ns", float(brdy_rise[0]) * 1e9),
           ("brdy_after_iref_ns", (float(brdy_rise[0]) - iref_s) * 1e9),
           ("brdy_rises", len(brdy_rise)),
           ("brdy_before_iref", len(early)),
           ("cal_done", int(cal_done))]
    if cal_done:
        out.append(("cal_done_ns", float(done_rise[0]) * 1e9))
    out += [("cal_ok", int(cal_ok)),
            ("trim_margin_codes", margin),
            ("ref_code", ref_code)]
    out += [(f"trim_code_{k}", code) for k, code in enumerate(unary_codes, start=1)]
    out += [("inl_cells_lsb", summed.inl_max),
            ("dnl_cells_lsb", summed.dnl_max)]
    return out


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    environment = calibrate.bench_environment("startup")
    if environment is None:
        return 2
    header, netlist, directory, vdd = environment

    # the product's sequencer, with its own start-up wait, and RST_N tied high
    # so that it rises with the logic supply
    text = (ROOT / "rtl" / "calseq.sv").read_text()
    match = re.search(r"parameter\s+int\s+WAIT_STEPS\s*=\s*(\d+)", text)
    if not match or int(match.group(1)) != WAIT_STEPS:
        print(f"startup: rtl/calseq.sv does not keep WAIT_STEPS = {WAIT_STEPS}", file=sys.stderr)
        return 1
    release = ("VRST   RSTSRC 0 pwl(0 0 8n 0 8.05n {vdd})", f"VRST   RSTSRC 0 pwl(0 0 {RAMP_NS:g}n {{vdd}})")
    stop = stop_time()
    try:
        calibrate.build_sequencer(directory, replace=[release])
        calibrate.run_deck(directory, "startup", deck(header, netlist, stop, stop - 1.0))
        results = figures(directory, vdd, (stop - 1.0) * 1e-9)
    except MeasError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    calibrate.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
