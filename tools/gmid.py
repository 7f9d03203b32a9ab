#!/usr/bin/env python3
# ==============================================================================
# gmid.py  gm/ID tables of the kit's MOS devices
# ==============================================================================
"""Sweeps each device in ngspice and writes tables/gmid_<device>_<corner>.csv."""

import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"

# ------------------------------------------------------------------------------
# Corners and devices
# ------------------------------------------------------------------------------
CORNERS = {
    "tt":      {"lib": "mos_tt", "temp": 27},
    "ss_cold": {"lib": "mos_ss", "temp": -40},
    "ff_hot":  {"lib": "mos_ff", "temp": 85},
}

# polarity, swept |VGS| top, |VDS| of the table, lengths in um
DEVICES = {
    "lv_nmos": {"subckt": "sg13_lv_nmos", "sign": +1, "vgs_max": 1.2, "vds": 0.6,
                "lengths": [0.13, 0.26, 0.5, 1.0, 2.0, 4.0]},
    "hv_nmos": {"subckt": "sg13_hv_nmos", "sign": +1, "vgs_max": 2.0, "vds": 1.0,
                "lengths": [0.45, 1.0, 2.0, 4.0, 8.0]},
    "lv_pmos": {"subckt": "sg13_lv_pmos", "sign": -1, "vgs_max": 1.2, "vds": 0.6,
                "lengths": [0.13, 0.26, 0.5, 1.0, 2.0, 4.0]},
    "hv_pmos": {"subckt": "sg13_hv_pmos", "sign": -1, "vgs_max": 2.0, "vds": 1.0,
                "lengths": [0.45, 1.0, 2.0, 4.0, 8.0]},
}

WIDTH_UM = 10.0
VGS_STEP = 0.025
COLUMNS = ["l_um", "vgs", "vds", "id_per_w_a_per_um", "gm_over_id",
           "vdsat", "gds_over_id", "vth"]


class SweepError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(device, corner, out_name):
    spec = DEVICES[device]
    sign = spec["sign"]
    lines = [f"gm/ID sweep of {spec['subckt']} at {corner}",
             f".lib {MODELS / 'cornerMOSlv.lib'} {CORNERS[corner]['lib']}",
             f".lib {MODELS / 'cornerMOShv.lib'} {CORNERS[corner]['lib']}",
             f".temp {CORNERS[corner]['temp']}",
             f"vg g 0 0"]
    saves = []
    for index, length in enumerate(spec["lengths"]):
        lines.append(f"vd{index} d{index} 0 {sign * spec['vds']}")
        lines.append(f"x{index} d{index} g 0 0 {spec['subckt']} "
                     f"w={WIDTH_UM}u l={length}u ng=1")
        probe = f"@n.x{index}.n{spec['subckt']}"
        saves += [f"i(vd{index})"] + [f"{probe}[{p}]" for p in ("gm", "gds", "vdss", "vth")]
    stop = sign * spec["vgs_max"]
    step = sign * VGS_STEP
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "save " + " ".join(saves),
              f"dc vg 0 {stop} {step}",
              f"wrdata {out_name} " + " ".join(saves),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, corner, workdir):
    spec = DEVICES[device]
    out_name = f"{device}_{corner}.txt"
    deck_path = workdir / f"{device}_{corner}.sp"
    deck_path.write_text(deck(device, corner, out_name))
    run = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                         capture_output=True, text=True, timeout=600)
    out_path = workdir / out_name
    if run.returncode != 0 or not out_path.exists():
        raise SweepError(f"ngspice failed on {deck_path}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")

    header, *rows = out_path.read_text().split("\n")
    data = np.array([[float(x) for x in row.split()] for row in rows if row.strip()])
    names = header.split()
    vgs = np.abs(data[:, 0])
    sign = spec["sign"]
    table = []
    for index, length in enumerate(spec["lengths"]):
        probe = f"@n.x{index}.n{spec['subckt']}"
        current = np.abs(data[:, names.index(f"i(vd{index})")])
        gm = np.abs(data[:, names.index(f"{probe}[gm]")])
        gds = np.abs(data[:, names.index(f"{probe}[gds]")])
        vdsat = np.abs(data[:, names.index(f"{probe}[vdss]")])
        vth = sign * data[:, names.index(f"{probe}[vth]")]
        if not np.all(np.isfinite(current)) or current[-1] <= 0:
            raise SweepError(f"{device} at {corner}, L {length} um: no drain current")
        for k in range(len(vgs)):
            if current[k] < 1e-12:
                continue
            table.append([length, vgs[k], spec["vds"], current[k] / WIDTH_UM,
                          gm[k] / current[k], vdsat[k], gds[k] / current[k], vth[k]])
    return table


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "tables"))
    parser.add_argument("--devices", nargs="*", default=list(DEVICES))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args(argv)

    if shutil.which("ngspice") is None:
        print("gmid: ngspice not found", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="gmid_") as tmp:
        workdir = pathlib.Path(tmp)
        (workdir / ".spiceinit").write_text(f"osdi '{OSDI}'\n")
        for device in args.devices:
            for corner in args.corners:
                table = sweep(device, corner, workdir)
                path = out / f"gmid_{device}_{corner}.csv"
                with path.open("w") as handle:
                    handle.write(f"# generated by python3 tools/gmid.py: {DEVICES[device]['subckt']} "
                                 f"at {corner}, W {WIDTH_UM} um, |VDS| {DEVICES[device]['vds']} V\n")
                    handle.write(",".join(COLUMNS) + "\n")
                    for row in table:
                        handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
                print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {len(table)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
