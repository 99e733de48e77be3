#!/usr/bin/env python3
import argparse
import math
import pathlib

import gdstk

# DEVICE SIZES
# MOS cells: kit device, finger width, length, fingers. A cell is one schematic instance unless noted.
MOS = {
    "pair": ("nfet_01v8", 11.25, 2.0, 4),        # xm1_*, xm2_*, 45/2 each
    "mirror": ("pfet_01v8", 8.75, 2.7, 2),       # xm3_*, xm4_*, 17.5/2.7 each
    "load": ("nfet_01v8", 9.2, 4.0, 5),          # xm7, five cells for m=25
    "tail": ("nfet_01v8", 9.2, 4.0, 4),          # xmt, four cells for m=16
    "bias": ("nfet_01v8", 9.2, 4.0, 2),          # xmb, m=2
    "stage": ("pfet_01v8", 4.2, 0.75, 10),       # xm6, m=10
    "reset_n": ("nfet_01v8", 4.0, 0.15, 1),      # xnrst
    "reset_p": ("pfet_01v8", 8.0, 0.15, 1),      # xprst
    "phi1_n": ("nfet_01v8_lvt", 0.9, 0.15, 1),   # xna, xnb
    "phi1_p": ("pfet_01v8_lvt", 1.5, 0.35, 1),   # xpa, xpb
    "phi2_n": ("nfet_01v8_lvt", 2.0, 0.15, 1),   # xnac, xnar, xnbc, xnbr
    "phi2_p": ("pfet_01v8_lvt", 2.0, 0.35, 1),   # xpac, xpar, xpbc, xpbr
}
# res_high_po cells: width, length, resistors side by side
RES = {
    "rz": (0.35, 4.4, 1),          # xrz
    "rreset": (0.35, 29.18, 1),    # xrrst
    "rpair": (0.35, 2.0, 4),       # dummy, xrr, xrc, dummy
}
# cap_mim_m3_1 cells: side
MIM = {"unit": 5.44, "miller": 26.25}    # C_I, C_R and dummy units; xcc

# C_I AND C_R ARRAY
# I is C_I, A is xcr1 (top plate on plate A), B is xcr2 (drawn turned by 180 degrees), D a dummy.
ARRAY = [
    "DIIIIID",
    "IIIIIII",
    "IIIIIII",
    "IDADBDI",
    "IIIIIII",
    "IIIIIII",
    "DIIIIID",
]
PITCH_X = 8.5    # keeps capm 1.34 um from the next unit's plate (capm.11)
PITCH_Y = 8.0     # room for the plate routes and their shields between rows

# Metal1 on the left and right of each ring only: with all four sides the corners break the contact rules.
RING = "guard 1 viagl 100 viagr 100"
TRUNK_WIDTH = 0.5    # as wide as a via2 landing, so that vias leave no notches

NWELL, M1, M2, M3, M4, M5 = (64, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)
BOUNDARY = (235, 4)
CUT = {1: (68, 44), 2: (69, 44), 3: (70, 44), 4: (71, 44)}
METAL = {1: M1, 2: M2, 3: M3, 4: M4, 5: M5}
LABEL = {1: (68, 5), 2: (69, 5), 3: (70, 5), 4: (71, 5), 5: (72, 5)}


def snap(value):
    return round(value / 0.005) * 0.005


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = min(x0, x1), max(x0, x1)
        self.y0, self.y1 = min(y0, y1), max(y0, y1)

    cx = property(lambda self: (self.x0 + self.x1) / 2)
    cy = property(lambda self: (self.y0 + self.y1) / 2)
    w = property(lambda self: self.x1 - self.x0)
    h = property(lambda self: self.y1 - self.y0)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def turned(self, turn, width, height):
        # turn by quarter turns counter-clockwise inside a cell of width by height, kept at the origin
        points = [(self.x0, self.y0), (self.x1, self.y1)]
        for _ in range(turn % 4):
            points = [(height - y, x) for x, y in points]
            width, height = height, width
        (x0, y0), (x1, y1) = points
        return Box(x0, y0, x1, y1)


# DEVICE CELLS

def device_script():
    lines = [
        "proc device {name generator args} {",
        "    cellname create $name",
        "    load $name",
        "    edit",
        "    box 0um 0um 0um 0um",
        "    eval magic::gencell sky130::$generator ${name}_0 $args",
        "    gds write $name.gds",
        "}",
    ]
    for name, (kit, width, length, fingers) in MOS.items():
        lines.append(f"device {name} sky130_fd_pr__{kit} w {width} l {length} nf {fingers} {RING}")
    for name, (width, length, count) in RES.items():
        generator = "sky130_fd_pr__res_high_po_" + f"{width:.2f}".replace(".", "p")
        lines.append(f"device {name} {generator} w {width} l {length} nx {count} {RING}")
    for name, side in MIM.items():
        lines.append(f"device {name} sky130_fd_pr__cap_mim_m3_1 w {side} l {side}")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def boxes(cell, layer):
    return [Box(*p.bounding_box()[0], *p.bounding_box()[1]) for p in cell.polygons
            if (p.layer, p.datatype) == layer]


class Master:
    # a kit device cell moved to the origin, with its terminal shapes

    def __init__(self, folder, name):
        library = gdstk.read_gds(str(folder / f"{name}.gds"))
        top = next(cell for cell in library.top_level() if cell.name == name)
        flat = top.copy(f"core_{name}").flatten()
        mim = name in MIM
        frame = boxes(flat, M3)[0] if mim else boxes(flat, BOUNDARY)[0]
        flat.filter([BOUNDARY])
        flat.remove(*flat.labels)
        for polygon in flat.polygons:
            polygon.translate(-frame.x0, -frame.y0)
        self.cell, self.width, self.height = flat, frame.w, frame.h
        if mim:
            m4 = sorted(boxes(flat, M4), key=lambda box: box.w)
            self.strip, self.top = m4[0], m4[-1]
            return
        outer = Box(-0.115, -0.115, self.width + 0.115, self.height + 0.115)
        inner = [box for box in boxes(flat, M1)
                 if box.x0 > outer.x0 + 0.3 and box.x1 < outer.x1 - 0.3
                 and box.y0 > outer.y0 + 0.3 and box.y1 < outer.y1 - 0.3]
        self.stripes = sorted([box for box in inner if box.h > box.w], key=lambda box: (box.cx, box.cy))
        pads = [box for box in inner if box.h <= box.w]
        # The generator leaves each gate contact a metal1 island under the minimum area.
        for box in pads:
            flat.add(gdstk.rectangle((box.cx - 0.165, box.cy - 0.13), (box.cx + 0.165, box.cy + 0.13),
                                     layer=M1[0], datatype=M1[1]))
        self.top_pads = sorted([box for box in pads if box.cy > self.height / 2], key=lambda box: box.cx)
        self.bottom_pads = sorted([box for box in pads if box.cy <= self.height / 2], key=lambda box: box.cx)


class Device:
    # a placed master, with its terminal shapes in the coordinates of the cell that holds it

    def __init__(self, holder, master, x, y, turn=0):
        width, height = (master.width, master.height) if turn % 2 == 0 else (master.height, master.width)
        origin = {0: (0, 0), 1: (master.height, 0), 2: (master.width, master.height), 3: (0, master.width)}[turn % 4]
        holder.add(gdstk.Reference(master.cell, (x + origin[0], y + origin[1]), rotation=turn * math.pi / 2))
        self.frame = Box(x, y, x + width, y + height)

        def place(box):
            return box.turned(turn, master.width, master.height).moved(x, y)

        for key in ("stripes", "top_pads", "bottom_pads"):
            if hasattr(master, key):
                setattr(self, key, [place(box) for box in getattr(master, key)])
        if hasattr(master, "top"):
            self.top, self.strip = place(master.top), place(master.strip)


# DRAWING

class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        box = Box(snap(x0), snap(y0), snap(x1), snap(y1))
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=layer[0], datatype=layer[1]))

    def hline(self, level, y, x0, x1, width=0.3):
        y = snap(y)
        self.rect(METAL[level], x0, y - width / 2, x1, y + width / 2)

    def vline(self, level, x, y0, y1, width=0.3):
        x = snap(x)
        self.rect(METAL[level], x - width / 2, y0, x + width / 2, y1)

    def pad(self, level, x, y, width, height, layer=None):
        # centre on the grid first, so that the size is exact
        x, y = snap(x), snap(y)
        self.rect(layer or METAL[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, level, x, y, upright=True):
        # landings of level and level + 1, then the cut
        if level == 1:
            size, low, high = 0.15, (0.26, 0.33), (0.26, 0.33)
        elif level == 2:
            size, low, high = 0.2, (0.29, 0.38), (0.5, 0.5)
        elif level == 3:
            size, low, high = 0.2, (0.5, 0.5), (0.4, 0.4)
        else:
            size, low, high = 0.8, (1.2, 1.2), (2.0, 2.0)
        if not upright:
            low, high = low[::-1], high[::-1]
        self.pad(level, x, y, *low)
        self.pad(level + 1, x, y, *high)
        self.pad(level, x, y, size, size, layer=CUT[level])

    def stack(self, x, y, low, high, upright=True):
        for level in range(low, high):
            self.via(level, x, y, upright)

    def label(self, level, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[level][0], texttype=LABEL[level][1]))


def strap(draw, y, x0, x1, stripes=(), pads=(), width=0.3):
    # metal2 across a row, with a via on each listed stripe and gate contact
    draw.hline(2, y, x0, x1, width)
    for box in stripes:
        assert box.y0 + 0.1 < y < box.y1 - 0.1, (box.cx, y)
        draw.via(1, box.cx, y)
    for box in pads:
        assert abs(box.cy - y) < 0.01, (box.cx, y)
        draw.via(1, box.cx, y, upright=False)


def ring_sides(devices, y0, y1):
    sides = sorted({round(x, 3) for device in devices for x in (device.frame.x0, device.frame.x1)})
    return [Box(x - 0.115, y0, x + 0.115, y1) for x in sides]


# Rings are kept apart rather than abutted, because the generator's ring corners and contacts do not
# merge cleanly. The gap leaves the implants 0.43 um apart; PMOS groups get one well over them all.
GAP = 0.85
WELL = 0.265


def bank(cell, master, rows, x, y):
    # row 0 at the bottom
    return {(r, c): Device(cell, master, x + c * (master.width + GAP), y + r * (master.height + GAP))
            for r, row in enumerate(rows) for c, _ in enumerate(row)}


def well(draw, devices):
    draw.rect(NWELL, min(d.frame.x0 for d in devices) - WELL, min(d.frame.y0 for d in devices) - WELL,
              max(d.frame.x1 for d in devices) + WELL, max(d.frame.y1 for d in devices) + WELL)


def body(master, fraction):
    stripe = master.stripes[0]
    return stripe.y0 + fraction * stripe.h


# C_I AND C_R ARRAY

def draw_array(core, unit):
    units = {}
    for r, row in enumerate(ARRAY):
        for c, role in enumerate(row):
            x, y = (c - 3) * PITCH_X, (3 - r) * PITCH_Y
            units[r, c] = Device(core.cell, unit, x - unit.width / 2, y - unit.height / 2, 2 if role == "B" else 0)
    role = {key: ARRAY[key[0]][key[1]] for key in units}

    # bottom plates on V1
    for (r, c), device in units.items():
        if role[r, c] != "I":
            continue
        y, x = (3 - r) * PITCH_Y, (c - 3) * PITCH_X
        if role.get((r, c + 1)) == "I":
            core.rect(M3, device.frame.x1 - 0.1, y - 1.0, units[r, c + 1].frame.x0 + 0.1, y + 1.0)
        if role.get((r + 1, c)) == "I":
            core.rect(M3, x - 1.0, units[r + 1, c].frame.y1 - 0.1, x + 1.0, device.frame.y0 + 0.1)

    # top plates on IIN, a metal5 mesh
    for (r, c), device in units.items():
        if role[r, c] != "I":
            continue
        core.via(4, device.top.cx, device.top.cy)
        if role.get((r, c + 1)) == "I":
            core.hline(5, device.top.cy, device.top.cx, units[r, c + 1].top.cx, 2.0)
        if role.get((r + 1, c)) == "I":
            core.vline(5, device.top.cx, units[r + 1, c].top.cy, device.top.cy, 2.0)

    # dummies shorted and tied to VSS from below
    ends = []
    for (r, c), device in units.items():
        if role[r, c] != "D":
            continue
        core.rect(M4, device.top.x1 - 0.3, device.top.cy - 0.5, device.strip.x0 + 0.3, device.top.cy + 0.5)
        x = device.strip.x0 - 0.55
        core.via(2, x, device.top.cy)
        directions = {0: [1], 6: [-1]}.get(r, [-1] if c < 3 else [1] if c > 3 else [-1, 1])
        for direction in directions:
            ends.append((x, device.top.cy, direction))
    return units, ends


# SCR-DAC HALF
# The gates of plate A, drawn once and placed again turned by 180 degrees about the array centre for
# plate B, so that both plates see the same wiring.

GATE_ORDER = ["xnar", "xnac", "xna", "xpa", "xpac", "xpar"]
GATE_MASTER = {"xna": "phi1_n", "xpa": "phi1_p", "xnac": "phi2_n", "xpac": "phi2_p", "xnar": "phi2_n", "xpar": "phi2_p"}
# trunk index of the far terminal and of the gate
GATE_TRUNK = {"xna": (2, 5), "xpa": (2, 6), "xnac": (3, 7), "xpac": (3, 8), "xnar": (4, 9), "xpar": (4, 10)}
TRUNKS_A = ["VSS", "VDD", "VH", "nc", "nr", "P1", "P1B", "P2D", "P2DB", "P2XL", "P2XLB"]
TRUNKS_B = ["VSS", "VDD", "VL", "nc", "nr", "P1", "P1B", "P2X", "P2XB", "P2DL", "P2DLB"]
PLATE_TRUNK = -31.0
GATE_RIGHT = -32.2


def trunk_x(index):
    return -35.0 - 0.9 * index


def draw_dac_half(masters, unit_a, unit_b):
    half = gdstk.Cell("core_dac_half")
    draw = Drawing(half)
    route = PITCH_Y / 2

    # plate A route in the gap above the C_R row
    draw.hline(4, route, PLATE_TRUNK - 0.25, unit_b.strip.x1, 0.4)
    draw.vline(4, unit_a.top.cx, unit_a.top.y1 - 0.4, route + 0.2, 0.5)
    draw.vline(4, unit_b.strip.cx, unit_b.strip.y1 - 0.4, route + 0.2, unit_b.strip.w)
    draw.via(3, PLATE_TRUNK, route)

    # VSS shields keep the route off the C_I top plates, which are on the virtual ground
    left = PLATE_TRUNK - 1.0
    below, above = route - 0.65, route + 0.65
    draw.hline(4, above, left - 0.15, unit_b.strip.x1 + 0.6, 0.3)
    draw.hline(4, below, left - 0.15, unit_a.top.cx - 0.8, 0.3)
    draw.vline(4, left, below - 0.15, above + 0.15, 0.3)
    dummy = unit_a.top.moved(-PITCH_X, 0)
    draw.vline(4, dummy.cx, dummy.y1 - 0.4, below, 0.5)

    # gate column, NMOS below the route and PMOS above
    nmos = [name for name in GATE_ORDER if name.startswith("xn")]
    pmos = [name for name in GATE_ORDER if name.startswith("xp")]
    gap = 1.2
    y = route - gap / 2 - sum(masters[GATE_MASTER[name]].height + GAP for name in nmos) + GAP
    bottom, gates = y, {}
    for name in GATE_ORDER:
        if name == pmos[0]:
            y += gap - GAP
            pmos_bottom = y
        master = masters[GATE_MASTER[name]]
        gates[name] = Device(half, master, GATE_RIGHT - master.width, y)
        y += master.height + GAP
    top = y - GAP
    well(draw, [gates[name] for name in pmos])

    for name, device in gates.items():
        far, gate = GATE_TRUNK[name]
        near_stripe, far_stripe = device.stripes[-1], device.stripes[0]
        draw.via(1, near_stripe.cx, near_stripe.cy)
        draw.hline(2, near_stripe.cy, near_stripe.cx, PLATE_TRUNK)
        draw.via(2, PLATE_TRUNK, near_stripe.cy, upright=False)
        draw.via(1, far_stripe.cx, far_stripe.cy)
        draw.hline(2, far_stripe.cy, trunk_x(far), far_stripe.cx)
        draw.via(2, trunk_x(far), far_stripe.cy, upright=False)
        pad = device.top_pads[0]
        draw.via(1, pad.cx, pad.cy, upright=False)
        draw.hline(2, pad.cy, trunk_x(gate), pad.cx)
        draw.via(2, trunk_x(gate), pad.cy, upright=False)

    # rings to the supplies
    for trunk, name, y in ((0, nmos[0], bottom + 0.5), (1, pmos[0], pmos_bottom + 0.5)):
        side = gates[name].frame.x0
        draw.via(1, side, y)
        draw.hline(2, y, trunk_x(trunk), side)
        draw.via(2, trunk_x(trunk), y, upright=False)

    draw.vline(3, PLATE_TRUNK, bottom + 0.3, top - 0.3, TRUNK_WIDTH)
    for index in range(len(TRUNKS_A)):
        draw.vline(3, trunk_x(index), bottom - 0.5, top + 0.5, TRUNK_WIDTH)
    return half, bottom - 0.5, top + 0.5


# CORE

EDGE_LEFT = -45.0
BUSES = ["nr", "nc", "P1", "P1B"]


def draw_core(masters):
    library = gdstk.Library("zanscr_core", unit=1e-6, precision=1e-9)
    cell = gdstk.Cell("zanscr_core")
    core = Drawing(cell)
    ports = []

    def port(level, name, x, y):
        core.label(level, name, x, y)
        ports.append(name)

    # ARRAY
    units, dummy_ends = draw_array(core, masters["unit"])
    array_top = max(device.frame.y1 for device in units.values())
    array_bottom = min(device.frame.y0 for device in units.values())
    array_left = min(device.frame.x0 for device in units.values())
    array_right = max(device.frame.x1 for device in units.values())
    # the side trunks are placed for this array, at least 1.34 um from its capm (capm.11)
    assert array_left - PLATE_TRUNK > 1.6 and V1_TRUNK - array_right > 1.6
    vss_top, vss_bottom = array_top + 1.2, array_bottom - 1.2
    rpair = masters["rpair"]
    rpair_y = vss_bottom - 1.6 - rpair.height
    bus = {name: rpair_y - 1.2 - index for index, name in enumerate(BUSES)}
    edge_bottom = bus[BUSES[-1]] - 1.4
    for x, y, direction in dummy_ends:
        core.vline(2, x, y, vss_top if direction > 0 else vss_bottom, 0.4)
    core.hline(2, vss_top, trunk_x(0) - 0.2, array_right, 0.6)
    core.hline(2, vss_bottom, trunk_x(0) - 0.2, -trunk_x(0) + 0.2, 0.6)

    # DAC HALVES
    half, low, high = draw_dac_half(masters, units[3, 2], units[3, 4])
    cell.add(gdstk.Reference(half), gdstk.Reference(half, rotation=math.pi))
    for side, names in ((1, TRUNKS_A), (-1, TRUNKS_B)):
        for index, name in enumerate(names):
            x = side * trunk_x(index)
            start = low if side > 0 else -high
            if name == "VSS":
                core.vline(3, x, vss_bottom - 0.3, start, TRUNK_WIDTH)
                core.via(2, x, vss_bottom)
            elif name == "VDD":
                continue
            elif name in bus:
                core.vline(3, x, bus[name] - 0.3, start, TRUNK_WIDTH)
                core.via(2, x, bus[name])
                if side > 0 and name.startswith("P"):
                    core.vline(3, x, edge_bottom, bus[name], TRUNK_WIDTH)
                    port(3, name, x, edge_bottom + 0.3)
            else:
                core.vline(3, x, edge_bottom, start, TRUNK_WIDTH)
                port(3, name, x, edge_bottom + 0.3)
    for name, y in bus.items():
        index = TRUNKS_A.index(name)
        core.hline(2, y, trunk_x(index) - 0.2, -trunk_x(index) + 0.2, 0.4)

    # R_R AND R_C
    resistors = Device(cell, rpair, -rpair.width / 2, rpair_y)
    ends = [resistors.stripes[i:i + 2] for i in range(0, len(resistors.stripes), 2)]
    for (low_end, high_end), side in ((ends[0], resistors.frame.x0), (ends[-1], resistors.frame.x1)):
        for end in (low_end, high_end):
            core.rect(M1, min(side, end.cx), end.cy - 0.2, max(side, end.cx), end.cy + 0.2)
    core.via(1, resistors.frame.x0, resistors.frame.y1 - 0.6)
    core.vline(2, resistors.frame.x0, resistors.frame.y1 - 0.6, vss_bottom, 0.3)
    (nr_end, iin_end), (nc_end, vcmx_end) = ends[1], ends[2]
    core.via(1, nr_end.cx, nr_end.cy)
    core.vline(2, nr_end.cx, bus["nr"], nr_end.cy, 0.3)
    core.stack(nc_end.cx, nc_end.cy, 1, 3)
    core.vline(3, nc_end.cx, bus["nc"], nc_end.cy, 0.3)
    core.via(2, nc_end.cx, bus["nc"], upright=False)
    core.via(1, iin_end.cx, iin_end.cy)
    iin_stack = resistors.frame.y1 + 0.8
    core.vline(2, iin_end.cx, iin_end.cy, iin_stack, 0.3)
    core.stack(iin_end.cx, iin_stack, 2, 5)
    core.vline(5, iin_end.cx, iin_stack, units[6, 3].top.cy, 2.0)
    vcmx_x, vcmx_y = resistors.frame.x1 + 2.0, vcmx_end.cy - 0.4
    core.via(1, vcmx_end.cx, vcmx_y, upright=False)
    core.hline(2, vcmx_y, vcmx_end.cx, vcmx_x)
    core.via(2, vcmx_x, vcmx_y)
    core.vline(3, vcmx_x, edge_bottom, vcmx_y, TRUNK_WIDTH)
    port(3, "VCMX", vcmx_x, edge_bottom + 0.3)

    plan = ota_plan(masters, vss_top)
    plan.update(left_top=high, right_top=-low, vss_top=vss_top)
    draw_reset(core, masters, units, vss_top, plan, port)
    draw_ota(core, masters, units, plan, port)
    library.add(cell, *cell.dependencies(True))
    return library, ports


# C_I RESET

V1_TRUNK = 31.0
NRST_TRUNK = 34.15


def draw_reset(core, masters, units, vss_top, plan, port):
    length = masters["rreset"].height
    resistor = Device(core.cell, masters["rreset"], V1_TRUNK - 0.6 - length, plan["reset"], turn=1)
    iin_end, nrst_end = sorted(resistor.stripes, key=lambda box: box.cx)
    core.stack(iin_end.cx, iin_end.cy, 1, 5, upright=False)
    core.vline(5, iin_end.cx, units[0, 3].top.cy, iin_end.cy, 2.0)
    core.via(1, nrst_end.cx, nrst_end.cy, upright=False)
    core.hline(2, nrst_end.cy, nrst_end.cx, NRST_TRUNK)
    core.via(2, NRST_TRUNK, nrst_end.cy, upright=False)

    # V1 leaves the array on the right for the switches and OTA1
    plate = units[1, 6]
    core.rect(M3, plate.frame.x1 - 0.1, plate.frame.cy - 0.5, V1_TRUNK + 0.25, plate.frame.cy + 0.5)
    core.vline(3, V1_TRUNK, plate.frame.cy - 0.5, plan["v1_jog"] + 0.25, TRUNK_WIDTH)

    lowest, y = None, plate.frame.cy - 2.0
    for name, gate_net in (("reset_n", "RST"), ("reset_p", "RSTB")):
        device = Device(core.cell, masters[name], 32.5, y)
        y = device.frame.y1 + GAP
        v1_stripe, nrst_stripe = device.stripes
        core.via(1, v1_stripe.cx, v1_stripe.cy)
        core.hline(2, v1_stripe.cy, V1_TRUNK, v1_stripe.cx)
        core.via(2, V1_TRUNK, v1_stripe.cy, upright=False)
        core.via(1, nrst_stripe.cx, nrst_stripe.cy)
        core.hline(2, nrst_stripe.cy, nrst_stripe.cx, NRST_TRUNK)
        core.via(2, NRST_TRUNK, nrst_stripe.cy, upright=False)
        lowest = nrst_stripe.cy if lowest is None else min(lowest, nrst_stripe.cy)
        pad = device.top_pads[0]
        core.via(1, pad.cx, pad.cy, upright=False)
        core.hline(2, pad.cy, pad.cx, plan["edge"])
        port(2, gate_net, plan["edge"] - 0.3, pad.cy)
        side_y, ring_x = device.frame.y0 + 0.5, device.frame.x1
        trunk = -trunk_x(0) if name == "reset_n" else -trunk_x(1)
        core.via(1, ring_x, side_y)
        core.hline(2, side_y, ring_x, trunk)
        core.via(2, trunk, side_y, upright=False)
    core.vline(3, NRST_TRUNK, lowest - 0.3, nrst_end.cy + 0.3, TRUNK_WIDTH)
    ring_x = resistor.frame.x0 + 6.0
    core.via(1, ring_x, resistor.frame.y0, upright=False)
    core.vline(2, ring_x, vss_top, resistor.frame.y0, 0.3)


# OTA1

PAIR_X = -33.0
PATTERN = ["ABBA", "BAAB"]
SINK_ROWS = [["load", "load", "tail"], ["load", "load", "tail"], ["load", "tail", "tail", "bias"]]


def ota_plan(masters, vss_top):
    # trunk and block positions, from the cell sizes
    reset = vss_top + 1.4
    vdd_line = reset + masters["rreset"].width + 1.8
    ota_y = vdd_line + 2.0
    pair_right = PAIR_X + 4 * masters["pair"].width + 3 * GAP
    mirror_x = pair_right + 3.4
    mirror_right = mirror_x + 4 * masters["mirror"].width + 3 * GAP
    plan = {"VSS": trunk_x(0), "VDD": trunk_x(1), "tail": -36.0, "IIN": -37.0, "VCMA": -38.0, "IB1": -39.0,
            "d1": pair_right + 1.0, "x": pair_right + 2.2, "mirror": mirror_x, "VDD_R": mirror_right + 1.0}
    plan["V1"] = plan["VDD_R"] + 1.2
    plan["x_R"] = plan["V1"] + 1.5
    plan["stage"] = plan["x_R"] + 1.2
    plan["cc"] = plan["x_R"] + 1.6
    plan["edge"] = plan["cc"] + masters["miller"].width + 1.5
    plan["sink"] = ota_y + 2 * max(masters["pair"].height, masters["mirror"].height) + GAP + 2.5
    plan.update(reset=reset, vdd_line=vdd_line, v1_jog=vdd_line + 1.2, ota_y=ota_y,
                stage_y=ota_y - 0.2, rz_y=ota_y + 12.5, cc_y=ota_y + 18.0)
    return plan


def via2_on(core, x, y):
    core.via(2, x, y, upright=False)


def draw_ota(core, masters, units, plan, port):
    top = 0.0

    # INPUT PAIR, common centroid
    pair = masters["pair"]
    devices = bank(core.cell, pair, PATTERN, PAIR_X, plan["ota_y"])
    right = max(d.frame.x1 for d in devices.values())
    for r, row in enumerate(PATTERN):
        y0 = devices[r, 0].frame.y0
        row_devices = [devices[r, c] for c in range(4)]
        a = [devices[r, c] for c, kind in enumerate(row) if kind == "A"]
        b = [devices[r, c] for c, kind in enumerate(row) if kind == "B"]
        sources = [s for d in row_devices for s in d.stripes[0::2]]
        for fraction in (0.1, 0.9):
            y = y0 + body(pair, fraction)
            strap(core, y, plan["tail"], right, sources)
            via2_on(core, plan["tail"], y)
        y = y0 + body(pair, 0.5)
        strap(core, y, plan["VSS"], right, ring_sides(row_devices, y0, y0 + pair.height))
        via2_on(core, plan["VSS"], y)
        for net, group, fraction in (("d1", a, 0.3), ("x", b, 0.7)):
            y = y0 + body(pair, fraction)
            strap(core, y, PAIR_X, plan[net], [s for d in group for s in d.stripes[1::2]])
            via2_on(core, plan[net], y)
        y = a[0].top_pads[0].cy
        strap(core, y, plan["IIN"], max(p.cx for d in a for p in d.top_pads), pads=[p for d in a for p in d.top_pads])
        via2_on(core, plan["IIN"], y)
        y = b[0].bottom_pads[0].cy
        strap(core, y, plan["VCMA"], max(p.cx for d in b for p in d.bottom_pads),
              pads=[p for d in b for p in d.bottom_pads])
        via2_on(core, plan["VCMA"], y)
        if r == 0:
            port(2, "VCMA", EDGE_LEFT + 0.3, y)
            core.hline(2, y, EDGE_LEFT, plan["VCMA"])
    pair_top = max(d.frame.y1 for d in devices.values())

    # MIRROR, common centroid
    mirror = masters["mirror"]
    devices = bank(core.cell, mirror, PATTERN, plan["mirror"], plan["ota_y"])
    well(core, devices.values())
    right = max(d.frame.x1 for d in devices.values())
    x_line = None
    for r, row in enumerate(PATTERN):
        y0 = devices[r, 0].frame.y0
        row_devices = [devices[r, c] for c in range(4)]
        a = [devices[r, c] for c, kind in enumerate(row) if kind == "A"]
        b = [devices[r, c] for c, kind in enumerate(row) if kind == "B"]
        sources = [s for d in row_devices for s in d.stripes[0::2]]
        for fraction in (0.15, 0.85):
            y = y0 + body(mirror, fraction)
            strap(core, y, plan["mirror"], plan["VDD_R"], sources + ring_sides(row_devices, y0, y0 + mirror.height))
            via2_on(core, plan["VDD_R"], y)
        for net, group, fraction in (("d1", a, 0.5), ("x", b, 0.65)):
            y = y0 + body(mirror, fraction)
            end = plan["x_R"] if (net == "x" and r == 0) else right
            strap(core, y, plan[net], end, [s for d in group for s in d.stripes[1::2]])
            via2_on(core, plan[net], y)
            if end == plan["x_R"]:
                via2_on(core, end, y)
                x_line = y
        pads = [p for d in row_devices for p in d.top_pads]
        y = pads[0].cy
        strap(core, y, plan["d1"], max(p.cx for p in pads), pads=pads)
        via2_on(core, plan["d1"], y)
    mirror_top = max(d.frame.y1 for d in devices.values())
    for net in ("d1", "x"):
        core.vline(3, plan[net], plan["ota_y"], max(pair_top, mirror_top), TRUNK_WIDTH)
    core.vline(3, plan["VDD_R"], plan["vdd_line"], mirror_top, TRUNK_WIDTH)

    # SECOND STAGE, NULLING RESISTOR AND MILLER CAPACITOR
    stage = Device(core.cell, masters["stage"], plan["stage"], plan["stage_y"])
    y = stage.frame.y0 + body(masters["stage"], 0.2)
    strap(core, y, plan["VDD_R"], stage.frame.x1,
          stage.stripes[0::2] + ring_sides([stage], stage.frame.y0, stage.frame.y1))
    via2_on(core, plan["VDD_R"], y)
    y = stage.frame.y0 + body(masters["stage"], 0.7)
    strap(core, y, plan["V1"], stage.frame.x1, stage.stripes[1::2])
    via2_on(core, plan["V1"], y)
    y = stage.top_pads[0].cy
    strap(core, y, plan["x_R"], stage.top_pads[-1].cx, pads=stage.top_pads)
    via2_on(core, plan["x_R"], y)

    rz = Device(core.cell, masters["rz"], plan["stage"] + 0.5, plan["rz_y"], turn=1)
    x_end, z_end = sorted(rz.stripes, key=lambda box: box.cx)
    core.via(1, x_end.cx, x_end.cy, upright=False)
    core.hline(2, x_end.cy, plan["x_R"], x_end.cx)
    via2_on(core, plan["x_R"], x_end.cy)
    core.vline(3, plan["x_R"], min(x_line, stage.top_pads[0].cy) - 0.3, x_end.cy + 0.3, TRUNK_WIDTH)
    # the ring reaches VSS on metal4 over the mirror
    core.stack(rz.frame.x0 + 1.0, rz.frame.y0, 1, 4, upright=False)
    core.hline(4, rz.frame.y0, -trunk_x(0) - 0.25, rz.frame.x0 + 1.0, 0.5)
    core.via(3, -trunk_x(0), rz.frame.y0)

    cc = Device(core.cell, masters["miller"], plan["cc"], plan["cc_y"])
    core.stack(z_end.cx, z_end.cy, 1, 4, upright=False)
    core.vline(4, z_end.cx, z_end.cy, cc.top.y0 + 1.0, 0.6)
    core.rect(M3, plan["V1"] - 0.25, cc.frame.y0 + 2.0, cc.frame.x0 + 0.1, cc.frame.y0 + 4.0)

    # CURRENT SINKS
    for r, names in enumerate(SINK_ROWS):
        y0 = plan["sink"] + r * (masters["load"].height + GAP)
        x, row_devices = PAIR_X, []
        for name in names:
            row_devices.append((name, Device(core.cell, masters[name], x, y0)))
            x += masters[name].width + GAP
        all_devices = [d for _, d in row_devices]
        right = x - GAP
        master = masters["load"]
        y = y0 + body(master, 0.15)
        strap(core, y, plan["VSS"], right, [s for d in all_devices for s in d.stripes[0::2]]
              + ring_sides(all_devices, y0, y0 + master.height))
        via2_on(core, plan["VSS"], y)
        for net, kind, fraction, start, end in (("V1", "load", 0.4, PAIR_X, plan["V1"]),
                                                ("tail", "tail", 0.6, plan["tail"], right),
                                                ("IB1", "bias", 0.8, plan["IB1"], right)):
            drains = [s for name, d in row_devices if name == kind for s in d.stripes[1::2]]
            if not drains:
                continue
            y = y0 + body(master, fraction)
            strap(core, y, start, end, drains)
            via2_on(core, plan[net], y)
        pads = [p for d in all_devices for p in d.top_pads]
        y = pads[0].cy
        strap(core, y, plan["IB1"], max(p.cx for p in pads), pads=pads)
        via2_on(core, plan["IB1"], y)
        if r == 0:
            core.hline(2, y, EDGE_LEFT, plan["IB1"])
            port(2, "IB1", EDGE_LEFT + 0.3, y)
        top = y0 + master.height

    # TRUNKS
    core.vline(3, plan["VSS"], plan["left_top"] - 1.0, top, TRUNK_WIDTH)
    core.via(2, plan["VSS"], plan["vss_top"])
    core.vline(3, plan["tail"], plan["ota_y"], top, TRUNK_WIDTH)
    core.vline(3, plan["VCMA"], plan["ota_y"], pair_top, TRUNK_WIDTH)
    core.vline(3, plan["IB1"], plan["sink"], top, TRUNK_WIDTH)
    iin_y = units[0, 3].top.cy
    core.hline(5, iin_y, EDGE_LEFT, units[0, 1].top.cx, 2.0)
    port(5, "IIN", EDGE_LEFT + 1.0, iin_y)
    core.stack(plan["IIN"], iin_y, 3, 5)
    core.vline(3, plan["IIN"], iin_y, pair_top, TRUNK_WIDTH)
    for x, start in ((plan["VDD"], plan["left_top"]), (-plan["VDD"], plan["right_top"])):
        core.vline(3, x, start - 1.0, plan["vdd_line"] + 0.3, TRUNK_WIDTH)
    for x in (plan["VDD"], -plan["VDD"], plan["VDD_R"]):
        core.via(3, x, plan["vdd_line"])
    core.hline(4, plan["vdd_line"], plan["VDD"] - 0.3, plan["VDD_R"] + 0.3, 0.8)
    core.vline(3, -trunk_x(0), plan["right_top"] - 1.0, plan["rz_y"] + 0.3, TRUNK_WIDTH)
    core.hline(4, plan["v1_jog"], V1_TRUNK - 0.25, plan["V1"] + 0.25, 0.5)
    core.via(3, V1_TRUNK, plan["v1_jog"])
    core.via(3, plan["V1"], plan["v1_jog"])
    core.vline(3, plan["V1"], plan["v1_jog"] - 0.25, top, TRUNK_WIDTH)
    port(3, "V1", plan["V1"], top - 0.3)
    port(3, "VSS", plan["VSS"], top - 0.3)
    port(3, "VDD", plan["VDD_R"], mirror_top - 0.3)


# BUILD

def main():
    parser = argparse.ArgumentParser(description="Draw zanscr_core from the kit's device generators")
    parser.add_argument("--devices", type=pathlib.Path, required=True, help="folder of the generated device cells")
    parser.add_argument("--script", action="store_true", help="write the Magic script of the device cells and stop")
    parser.add_argument("--out", type=pathlib.Path, help="GDS to write")
    arguments = parser.parse_args()
    if arguments.script:
        arguments.devices.mkdir(parents=True, exist_ok=True)
        (arguments.devices / "devices.tcl").write_text(device_script())
        return
    masters = {name: Master(arguments.devices, name) for name in [*MOS, *RES, *MIM]}
    library, ports = draw_core(masters)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(arguments.out))
    print(f"{arguments.out}: {len(ports)} ports")


if __name__ == "__main__":
    main()
