#!/usr/bin/env python3
# ==============================================================================
# logic.py  sequencer bench and reset test in Icarus
# ==============================================================================
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEEDS = range(1, 9)
SEQUENCER = ROOT / "rtl" / "calseq.sv"
MODEL = ROOT / "rtl" / "dac8_model.sv"
BENCH = ROOT / "tests" / "rtl" / "tb_calseq.sv"
RESET = ROOT / "tests" / "rtl" / "tb_calseq_reset.sv"


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    with open(log, "w") as stream:
        status = subprocess.run([str(part) for part in command], stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    text = pathlib.Path(log).read_text()
    if status != 0:
        fail(f"{pathlib.Path(command[0]).name} exited with {status}, see {log}")
    return text


def count(text, name, log):
    values = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(values) != 1:
        fail(f"{len(values)} lines '{name} = N' in {log}")
    return int(values[0])


def main():
    start = time.monotonic()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    for source in (SEQUENCER, MODEL, BENCH, RESET):
        if not source.is_file():
            fail(f"missing {source}")

    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Builds
    writer = work / "tb_calseq_params"
    bench = work / "tb_calseq"
    reset = work / "tb_calseq_reset"
    run(["iverilog", "-g2012", "-Ptb_calseq.WRITE_PARAMS=1", "-o", writer,
         SEQUENCER, MODEL, BENCH], work / "build_params.log")
    run(["iverilog", "-g2012", "-o", bench, SEQUENCER, MODEL, BENCH], work / "build_bench.log")
    run(["iverilog", "-g2012", "-o", reset, SEQUENCER, RESET], work / "build_reset.log")

    # Sequencer bench, one parameter file a seed
    failures = 0
    for seed in SEEDS:
        params = work / f"params_{seed}.txt"
        run(["vvp", "-n", writer, f"+seed={seed}", f"+params={params}"],
            work / f"params_{seed}.log")
        if not params.is_file():
            fail(f"no parameter file for seed {seed}")
        log = work / f"tb_calseq_{seed}.log"
        text = run(["vvp", "-n", bench, f"+seed={seed}", f"+params={params}"], log)
        seed_failures = count(text, "failures", log)
        failures += seed_failures
        summary = re.search(r"^seed \d+: .*$", text, re.M)
        print(summary.group(0) if summary else f"seed {seed}:", f"({seed_failures} failed checks)")
        timing = re.search(r"^seed \d+ request: .*$", text, re.M)
        if timing is None:
            fail(f"no request timing in {log}")
        print(timing.group(0))

    # Reset test
    log = work / "tb_calseq_reset.log"
    text = run(["vvp", "-n", reset], log)
    unknown = count(text, "unknown_outputs", log)
    failures += count(text, "failures", log)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    main()
