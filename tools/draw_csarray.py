#!/usr/bin/env python3
# ==============================================================================
# draw_csarray.py  layout of the unit current-source array
# ==============================================================================
"""Draw build/gds/csarray.gds: the common-centroid unit array and its trims.

Placement. The 273 unit sources fill a 13 x 21 grid exactly, with RT3 on the
centre cell. Every other unit has a partner at the point reflection through
the centre, so every group of an even count (each unary cell's 16 units, RS,
RT4, B3, B2, B1, and the binary group with BX) has its centroid on the centre
and no linear gradient in any direction changes it. The pairs nearest the
centre, at most NEAR_PAIRS in a column pair, hold the odd units: B0 and BX
share the nearest pair, and each unary cell puts its UkT3 unit and its
fifteenth UkS unit on one of the next 15 pairs. The linear residual lies in
those nets alone. B0 and BX sit one row pitch (2.6 um) from the centre, the
UkT3 units 5.2 to 27 um from it, and each UkS centroid 1/15 of its UkT3
distance off (0.35 to 1.8 um). Both are trimmed by calibration except B0 and
BX, where 1 % of gradient over 100 um is 0.0003 LSB. The other pairs are
dealt to the groups in turn, each to the free place farthest from its group's
units already placed, so that every group spans the whole array. A group's
mean squared distance from the centre then lies within 0.85 to 1.24 of the
array's, which is what remains of a quadratic gradient. A column routes at
most TRACKS drain nets on Metal2 over its devices, and the dealing keeps to
that. The script prints every net's centroid offset.

A ring of dummy units with gate, drain and source on VSS surrounds the grid.
The 48 fractional trims sit in a row of columns below it, one column for each
trim DAC, with a dummy column at either end. Every device has its gate along
x and its drain above the gate. --png draws doc/csarray.png.
"""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------
UNARY = 15
ROWS, COLUMNS = 21, 13
TRACKS = 16
NEAR_PAIRS = 5
UNIT_W = "6u"
UNIT_L = "1.35u"
TRIM_L = {"T2": "3.1u", "T1": "6.6u", "T0": "13.6u"}

# ------------------------------------------------------------------------------
# Geometry, nm
# ------------------------------------------------------------------------------
PITCH_X     = 9000    # column: VBN rail, 6 um device, drain tracks, VSS rail
PITCH_Y     = 2600    # row of unit devices
WIDTH       = 6000    # device width along x
EXTENSION   = 340     # source and drain diffusion beyond the gate (PCell)
TRACK_0     = 200     # first Metal2 track centre
TRACK_PITCH = 420
LINE_PITCH  = 1400    # Metal3 collector lines
LINE_WIDTH  = 300
CUT         = 160     # contact
VIA         = 190
TRIM_GAP    = 600

# layer, datatype
ACTIV   = (1, 0)
POLY    = (5, 0)
CONT    = (6, 0)
PSD     = (14, 0)
METAL1  = (8, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
THICK   = (44, 0)
TEXT_M1 = (8, 25)
TEXT_M2 = (10, 25)
TEXT_M3 = (30, 25)


# ==============================================================================
# Placement
# ==============================================================================
def unit_nets():
    """Drain nets of the unit-sized devices, in port order, with their counts."""
    nets = {}
    for cell in range(1, UNARY + 1):
        nets[f"U{cell}S"] = 15
        nets[f"U{cell}T3"] = 1
    nets.update({"RS": 14, "RT4": 2, "RT3": 1})
    nets.update({"B3S": 8, "B2S": 4, "B1S": 2, "B0S": 1, "BXS": 1})
    return nets


def group_of(net):
    if net.startswith("U"):
        return net.split("T")[0].rstrip("S")
    return "REF" if net.startswith("R") else "BIN"


def mirror(place):
    return ROWS - 1 - place[0], COLUMNS - 1 - place[1]


def position(place):
    return place[1] * PITCH_X / 1000, place[0] * PITCH_Y / 1000


def distance(a, b):
    (xa, ya), (xb, yb) = position(a), position(b)
    return math.hypot(xa - xb, ya - yb)


def place_units():
    """{(row, column): net} for the 273 grid places."""
    centre = (ROWS // 2, COLUMNS // 2)
    upper = [(r, c) for r in range(ROWS) for c in range(COLUMNS) if (r, c) < mirror((r, c))]
    grid, columns = {centre: "RT3"}, {c: set() for c in range(COLUMNS)}
    columns[centre[1]].add("RT3")

    def put(place, net):
        grid[place] = net
        columns[place[1]].add(net)

    # odd units on the pairs nearest the centre, at most NEAR_PAIRS to a column pair
    near, taken = [], {}
    for place in sorted(upper, key=lambda p: (distance(p, centre), p)):
        pair = min(place[1], COLUMNS - 1 - place[1])
        if taken.get(pair, 0) < NEAR_PAIRS and len(near) <= UNARY:
            near.append(place)
            taken[pair] = taken.get(pair, 0) + 1
    put(near[0], "B0S")
    put(mirror(near[0]), "BXS")
    for cell, place in enumerate(near[1:], 1):
        put(place, f"U{cell}T3")
        put(mirror(place), f"U{cell}S")

    # remaining pairs, dealt in turn
    queues = {f"U{cell}": [f"U{cell}S"] * 7 for cell in range(1, UNARY + 1)}
    queues["REF"] = ["RS", "RS", "RS", "RT4", "RS", "RS", "RS", "RS"]
    queues["BIN"] = ["B3S", "B2S", "B3S", "B1S", "B3S", "B2S", "B3S"]
    free = [p for p in upper if p not in grid]
    for turn in range(max(len(queue) for queue in queues.values())):
        for group, queue in queues.items():
            if turn >= len(queue):
                continue
            net = queue[turn]
            own = [p for p, other in grid.items() if group_of(other) == group]

            def fits(place):
                return all(net in columns[c] or len(columns[c]) < TRACKS for c in (place[1], COLUMNS - 1 - place[1]))

            def spread(place):
                return min(min(distance(place, p), distance(mirror(place), p)) for p in own)

            def added(place):
                return sum(net not in columns[c] for c in {place[1], COLUMNS - 1 - place[1]})

            choices = [p for p in free if fits(p)]
            if not choices:
                sys.exit(f"no place for a pair of {net} within {TRACKS} tracks a column")
            best = max(choices, key=lambda p: (round(spread(p), 3), -added(p), p))
            free.remove(best)
            put(best, net)
            put(mirror(best), net)
    return grid


def report(grid):
    """Centroid offset of every net from the centre, and each group's mean squared radius."""
    centre = position((ROWS // 2, COLUMNS // 2))
    everyone = [position(p) for p in grid]
    mean_square = sum((x - centre[0]) ** 2 + (y - centre[1]) ** 2 for x, y in everyone) / len(everyone)
    lines = ["net     units  centroid offset (um)"]
    for net, count in unit_nets().items():
        places = [position(p) for p, other in grid.items() if other == net]
        assert len(places) == count, net
        x = sum(p[0] for p in places) / count - centre[0]
        y = sum(p[1] for p in places) / count - centre[1]
        lines.append(f"{net:<7} {count:>5}  {math.hypot(x, y):8.3f}")
    lines.append("group   mean squared radius over the array's")
    for group in [f"U{cell}" for cell in range(1, UNARY + 1)] + ["REF", "BIN"]:
        places = [position(p) for p, other in grid.items() if group_of(other) == group]
        square = sum((x - centre[0]) ** 2 + (y - centre[1]) ** 2 for x, y in places) / len(places)
        lines.append(f"{group:<7} {square / mean_square:8.3f}")
    return "\n".join(lines)


# ==============================================================================
# Kit devices
# ==============================================================================
def make_pcells(path):
    """Run under KLayout's Python: one sg13_hv_nmos PCell for each length, one at a time."""
    sys.path += [str(KLAYOUT_TECH / "python"), str(KLAYOUT_TECH / "python" / "pycell4klayout-api" / "source" / "python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    for name, length in [("unit", UNIT_L)] + [(f"trim_{key}", value) for key, value in TRIM_L.items()]:
        made = layout.create_cell("nmosHV", "SG13_dev", {"w": UNIT_W, "l": length, "ng": "1"})
        if made is None:
            sys.exit("the kit's nmosHV PCell was not found")
        copy = layout.create_cell(name)
        copy.copy_tree(made)
        copy.flatten(True)
    for cell in list(layout.each_cell()):
        if cell.name.startswith("nmosHV"):
            layout.delete_cell(cell.cell_index())
    layout.write(str(path))


def read_pcells(path):
    """The devices as gdstk cells, without their pin shapes and texts."""
    import gdstk

    cells = {}
    for cell in gdstk.read_gds(str(path)).cells:
        kept = gdstk.Cell(f"csarray_{cell.name}")
        for polygon in cell.polygons:
            if polygon.datatype != 2:
                kept.add(polygon)
        cells[cell.name] = kept
    return cells


# ==============================================================================
# Drawing
# ==============================================================================
class Drawing:
    def __init__(self, devices):
        import gdstk

        self.gdstk = gdstk
        self.top = gdstk.Cell("csarray")
        self.devices = devices

    def box(self, layer, x0, y0, x1, y1):
        self.top.add(self.gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                          layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        self.top.add(self.gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=layer[1]))

    def cuts(self, x0, x1, y0, y1):
        """Contacts in a column between y0 and y1, centred."""
        count = max(1, (y1 - y0 - CUT) // 500 + 1)
        start = (y0 + y1) // 2 - ((count - 1) * 500 + CUT) // 2
        for n in range(count):
            self.box(CONT, x0, start + n * 500, x1, start + n * 500 + CUT)

    def via_stack(self, layer, x, y):
        self.box(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def device(self, kind, x, y, height, dummy):
        """One device, gate along x, source strip below and drain strip above; x, y at its Activ corner."""
        self.top.add(self.gdstk.Reference(self.devices[kind], (x / 1000 + WIDTH / 1000, y / 1000), rotation=math.pi / 2))
        gate_bottom, gate_top = y + EXTENSION, y + height - EXTENSION
        if dummy:
            # gate, drain and source on the VSS rail, so LVS drops it
            self.box(POLY, x + WIDTH, gate_bottom, x + WIDTH + 370, gate_top)
            self.cuts(x + WIDTH + 140, x + WIDTH + 300, gate_bottom + 100, gate_top - 100)
            self.box(METAL1, x, y + height - 290, x + WIDTH, y + height - 10)
            self.box(METAL1, x + WIDTH - 200, y + 20, x + 7000, y + height - 10)
            return
        self.box(POLY, x - 620, gate_bottom, x, gate_top)
        self.cuts(x - 550, x - 390, gate_bottom + 100, gate_top - 100)
        self.box(METAL1, x + WIDTH - 200, y + 20, x + 7000, y + 280)
        self.box(METAL1, x, y + height - 290, x + 6700, y + height - 10)

    def drain_via(self, x, y, height, track):
        self.via_stack(VIA1, x + TRACK_0 + track * TRACK_PITCH, y + height - 160)

    def rails(self, x, y0, y1, vbn_y0, vbn_y1):
        """VSS rail over a substrate tie from y0 to y1; VBN rail where vbn_y0 < vbn_y1."""
        self.box(METAL1, x + 6950, y0, x + 7950, y1)
        self.box(ACTIV, x + 7200, y0 + 100, x + 7700, y1 - 100)
        self.box(PSD, x + 7100, y0, x + 7800, y1)
        self.cuts(x + 7370, x + 7530, y0 + 200, y1 - 200)
        if vbn_y0 < vbn_y1:
            self.box(METAL1, x - 650, vbn_y0, x - 290, vbn_y1)

    def vias_down(self, x, y):
        """Four Via1 from the end of a VSS rail to the Metal2 bus."""
        for dx in (7200, 7700):
            for dy in (0, 500):
                self.via_stack(VIA1, x + dx, y + dy)


def draw(grid, devices):
    art = Drawing(devices)
    nets = list(unit_nets())
    unit_height = int(round(float(UNIT_L[:-1]) * 1000)) + 2 * EXTENSION
    trim_height = {key: int(round(float(value[:-1]) * 1000)) + 2 * EXTENSION for key, value in TRIM_L.items()}

    # vertical plan
    trim_base = 0
    trim_top = trim_base + sum(trim_height.values()) + 2 * TRIM_GAP
    vbn_bus = (trim_top + 2200, trim_top + 3400)
    core_base = vbn_bus[1] + 2700
    core_rows = [core_base + r * PITCH_Y for r in range(ROWS + 2)]
    core_top = core_rows[-1] + unit_height
    vss_bus = (core_top + 600, core_top + 2600)
    vss_m2 = (trim_top + 400, core_base - 200)

    # horizontal plan: trims are wider, the core is centred on them
    trim_columns = UNARY + 1 + 2
    core_left = (trim_columns - (COLUMNS + 2)) * PITCH_X // 2
    right_edge = trim_columns * PITCH_X

    # ------------------------------------------------------------------
    # core
    # ------------------------------------------------------------------
    tracks = {}
    for column in range(COLUMNS):
        present = sorted({net for (r, c), net in grid.items() if c == column}, key=nets.index)
        tracks[column] = {net: k for k, net in enumerate(present)}

    for column in range(COLUMNS + 2):
        x = core_left + column * PITCH_X
        inner = 1 <= column <= COLUMNS
        art.rails(x, core_base - 1200, vss_bus[1], vbn_bus[0], core_rows[ROWS] + unit_height if inner else 0)
        art.vias_down(x, core_base - 1000)
        for row in range(ROWS + 2):
            y = core_rows[row]
            place = (row - 1, column - 1)
            dummy = place not in grid
            art.device("unit", x, y, unit_height, dummy)
            if not dummy:
                art.drain_via(x, y, unit_height, tracks[column - 1][grid[place]])

    # drain tracks and collector lines
    # A single unit's line takes the free slot nearest its row, and each track
    # spans only its vias, to keep the drain capacitance down.
    vias = {}
    for (row, column), net in grid.items():
        vias.setdefault((column, net), []).append(core_rows[row + 1] + unit_height - 160)
    slots = [core_rows[1] + 700 + n * LINE_PITCH for n in range(len(nets))]
    line_y = {}
    counts = unit_nets()
    for net in sorted(nets, key=lambda net: counts[net] > 1):
        if counts[net] == 1:
            target = next(y for (c, other), ys in vias.items() if other == net for y in ys)
            line_y[net] = min(slots, key=lambda y: (abs(y - target), y))
        else:
            line_y[net] = slots[0]
        slots.remove(line_y[net])
    first_x = {}
    for column, used in tracks.items():
        x = core_left + (column + 1) * PITCH_X
        for net, k in used.items():
            track_x = x + TRACK_0 + k * TRACK_PITCH
            ends = vias[column, net] + [line_y[net]]
            bottom, top = min(ends) - 250, max(ends) + 250
            art.box(METAL2, track_x - 100, bottom, track_x + 100, max(top, bottom + 1000))
            art.via_stack(VIA2, track_x, line_y[net])
            first_x.setdefault(net, track_x)
    for net, y in line_y.items():
        art.box(METAL3, first_x[net] - 200, y - LINE_WIDTH // 2, right_edge, y + LINE_WIDTH // 2)
        art.label(TEXT_M3, net, right_edge - 200, y)

    # ------------------------------------------------------------------
    # fractional trims
    # ------------------------------------------------------------------
    owners = [f"U{cell}" for cell in range(1, UNARY + 1)] + ["R"]
    for column in range(trim_columns):
        x = column * PITCH_X
        inner = 1 <= column <= len(owners)
        art.rails(x, trim_base, vss_m2[0] + 1100, trim_base if inner else 0, vbn_bus[0] + 100 if inner else 0)
        art.vias_down(x, vss_m2[0] + 300)
        y = trim_base
        for k, key in enumerate(("T0", "T1", "T2")):
            art.device(f"trim_{key}", x, y, trim_height[key], not inner)
            if inner:
                art.drain_via(x, y, trim_height[key], k)
                track_x = x + TRACK_0 + k * TRACK_PITCH
                art.box(METAL2, track_x - 100, trim_base - 1200, track_x + 100, y + trim_height[key])
                art.label(TEXT_M2, f"{owners[column - 1]}{key}", track_x, trim_base - 1000)
            y += trim_height[key] + TRIM_GAP

    # ------------------------------------------------------------------
    # buses, oxide and ports
    # ------------------------------------------------------------------
    art.box(METAL1, 0, vbn_bus[0], right_edge, vbn_bus[1])
    art.box(METAL2, 0, vss_m2[0], right_edge, vss_m2[1])
    art.box(METAL1, core_left, vss_bus[0], core_left + (COLUMNS + 2) * PITCH_X, vss_bus[1])
    art.box(THICK, -1000, trim_base - 800, right_edge + 1000, vss_bus[1] + 800)
    art.label(TEXT_M1, "VBN", 500, (vbn_bus[0] + vbn_bus[1]) // 2)
    art.label(TEXT_M1, "VSS", core_left + 500, (vss_bus[0] + vss_bus[1]) // 2)
    return art.top


# ==============================================================================
# Picture
# ==============================================================================
def make_png(gds, png):
    """Run under KLayout's Python: a picture of the layout with the kit's colours."""
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KLAYOUT_TECH / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(png), 900, 640, 0, 0, 0, db.DBox(), False)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", default="build/gds/csarray.gds")
    parser.add_argument("--pcells", help="write the kit devices to this file and stop (KLayout's Python)")
    parser.add_argument("--png", help="write a picture of --output to this file and stop (KLayout's Python)")
    args = parser.parse_args()
    if args.pcells:
        make_pcells(Path(args.pcells))
        return
    if args.png:
        make_png(ROOT / args.output, ROOT / args.png)
        return

    import gdstk

    output = ROOT / args.output
    output.parent.mkdir(parents=True, exist_ok=True)
    devices_path = output.with_name("csarray_devices.gds")
    python = os.environ.get("PYTHON_EXE", "python3")

    # The kit's PCell library writes and deletes its preprocessed modules by a
    # fixed name in the temporary folder, so two builds at once break each
    # other. Each build gets a folder of its own.
    with tempfile.TemporaryDirectory() as scratch:
        subprocess.run([python, __file__, "--pcells", str(devices_path)], check=True,
                       env=os.environ | {"TMPDIR": scratch})

    grid = place_units()
    top = draw(grid, read_pcells(devices_path))
    library = gdstk.Library("csarray", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(output))
    print(report(grid))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
