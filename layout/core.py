#!/usr/bin/env python3
"""Ancad core layout: klayout -zz -r layout/core.py (writes build/layout/ancad_core.gds)."""

import pathlib

import pya

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "ancad_core.gds"

# Device sizes
UNIT = 10.0                 # C0, cap_cmim w = l
TRIM = 2.25                 # Cfix trim
BALLAST = 16.2              # P and N ballast
SEL_N = {"w": "1.2u", "l": "0.13u", "ng": "1"}
SEL_P = {"w": "2.4u", "l": "0.13u", "ng": "2"}
TOP_SWITCH = {"w": "2u", "l": "0.3u", "ng": "1"}
TOP_SWITCH_4 = {"w": "8u", "l": "0.3u", "ng": "4"}    # TP0, TPN and PREX
FIX_SCALE = 15
FIX_UP = {"w": f"{0.6 * FIX_SCALE:g}u", "l": "0.13u", "ng": str(FIX_SCALE)}
FIX_DN = {"w": f"{0.3 * FIX_SCALE:g}u", "l": "0.13u", "ng": str(FIX_SCALE)}
FIX_SN = {"w": f"{0.48 * FIX_SCALE:g}u", "l": "0.13u", "ng": str(FIX_SCALE)}
FIX_SP = {"w": f"{1.2 * FIX_SCALE:g}u", "l": "0.13u", "ng": str(FIX_SCALE)}

# Comparator, as in cells/comparator.spice. Devices marked as halves are drawn as two parallel
# halves placed mirror-symmetrically.
PRE_INPUT = {"w": "5u", "l": "0.5u", "ng": "1"}          # xpa1, xpa2, xpb1, xpb2
PRE_TAIL = {"w": "0.3u", "l": "1u", "ng": "1"}           # xtail
PRE_TAIL_CAP = 6.5                                       # xct1, xct2, cap_cmim w = l
PRE_RESET = {"w": "0.5u", "l": "0.13u", "ng": "1"}       # xreset, halves
PRE_PRECHARGE = {"w": "1u", "l": "0.13u", "ng": "1"}     # xprea, xpreb
PRE_OUTPUT_CAP = 8.0                                     # xcoa, xcob
CLOCK_INV_P = {"w": "0.5u", "l": "0.13u", "ng": "1"}     # xclkn_p
CLOCK_INV_N = {"w": "0.5u", "l": "0.13u", "ng": "1"}     # xclkn_n
DELAY_P = {"w": "0.5u", "l": "0.13u", "ng": "1"}         # xdelay_p
DELAY_N = {"w": "0.15u", "l": "4u", "ng": "1"}           # xdelay_n
DELAY_CAP = 3.0                                          # xcdelay
DRIVE_P = {"w": "2u", "l": "0.13u", "ng": "1"}           # xdrive_p
DRIVE_N = {"w": "0.15u", "l": "1u", "ng": "1"}           # xdrive_n
CMP_TAIL = {"w": "1u", "l": "1u", "ng": "1"}             # xm0, halves
CMP_INPUT = {"w": "10u", "l": "0.52u", "ng": "1"}        # xm1, xm2, halves
CMP_CROSS_N = {"w": "4u", "l": "0.4u", "ng": "2"}        # xm3, xm4
CMP_CROSS_P = {"w": "4u", "l": "0.4u", "ng": "2"}        # xm5, xm6
CMP_RESET = {"w": "1u", "l": "0.13u", "ng": "1"}         # xm7 to xm10

# Grid of the capacitor arrays and routing pitches
PITCH = 14.0
TRACK = 0.62
WIRE = 0.29
PAD = 0.38
VIA = 0.19
STRAP = 2.0                 # channel array top straps

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}
PORTS = ("B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 T1 T2 T3 XB0 XB1 XB2 XB3 XB4 XB5 XB6 XB7 XB8 XB9 CLKC DP DN "
         "TP0_N PRE_N SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N VREF VGB VDD VSS").split()
PROBES = ["p", "n", "t0", "np", "x"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ancad_core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, params, x, y, mirror=False):
    """Places one kit PCell, mirrored left to right in its own box if asked, and returns its cell."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if mirror:
        extent = cell.dbbox()
        trans = pya.DTrans(pya.DTrans.M90, pya.DVector(x + extent.left + extent.right, y))
    else:
        trans = pya.DTrans(x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell


def shapes_of(cell, name):
    found = {}
    for shape in cell.shapes(layer[name]).each():
        found[str(shape.dbox)] = shape.dbox
    return sorted(found.values(), key=lambda b: (b.left, b.bottom))


# Vias between adjacent metals, with pads on both sides
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def via_stack(x, y, low, high):
    for lower in range(STACK.index(low), STACK.index(high)):
        square(f"Via{lower + 1}", x, y, VIA)
        square(STACK[lower], x, y, PAD)
        square(STACK[lower + 1], x, y, PAD)


# Channel routing: every terminal drops a Metal2 line to its net's Metal3 track in the channel
# above the device row (sources, drains, taps, capacitor plates) or below it (gates).
class Channel:
    def __init__(self, base, step):
        self.base, self.step = base, step
        self.fixed = []
        self.local = set()
        self.partner = {}
        self.points = {}
        self.slot = {}

    def attach(self, net, x, y):
        self.points.setdefault(net, []).append((x, y))

    def extend(self, net, x):
        self.points.setdefault(net, []).append((x, None))

    def span(self, net):
        xs = [x for x, _ in self.points[net]]
        # a net of one terminal still needs the Metal3 minimum area
        return min(xs), max(max(xs), min(xs) + 0.6)

    def assign(self):
        """Fixed nets take the first tracks; the others share tracks where their spans allow.
        Local nets then take the nearest track that is free over their span, fixed ones too,
        with a free track between them and any other net."""
        self.slot = {net: k for k, net in enumerate(self.fixed)}
        ends = {}
        for net in sorted((n for n in self.points if n not in self.slot and n not in self.local),
                          key=lambda n: self.span(n)):
            left, right = self.span(net)
            k = len(self.fixed)
            while ends.get(k, -1e9) > left - 1.0:
                k += 1
            self.slot[net], ends[k] = k, right
        for net in sorted(n for n in self.local if n in self.points):
            left, right = self.span(net)
            k = 0
            while any(abs(self.slot[other] - k) < 3 and self.span(other)[0] - 1.0 < right
                      and left < self.span(other)[1] + 1.0 for other in self.slot):
                k += 1
            self.slot[net] = k

    def track(self, net):
        return self.base + self.step * self.slot[net]

    def count(self):
        return max(self.slot.values()) + 1

    def draw(self):
        for net in self.points:
            y = self.track(net)
            left, right = self.span(net)
            box("Metal3", left - WIRE / 2, y - WIRE / 2, right + WIRE / 2, y + WIRE / 2)
            for x, start in self.points[net]:
                if start is None:
                    continue
                square("Via2", x, y, VIA)
                # a pair's lines all run to the farther of its two tracks, so both see the same
                # length of Metal2
                end = y
                if net in self.partner:
                    other = self.track(self.partner[net])
                    end = max(y, other) if y > start else min(y, other)
                reach = WIRE / 2 if y > start else -WIRE / 2
                box("Metal2", x - WIRE / 2, start - reach, x + WIRE / 2, end + reach)


# Metal4 columns: collectors, jumpers and shield spines, each clear of the others
columns = []


def column(x, low, high):
    while any(abs(x - other) < 0.55 and low < top and bottom < high for other, bottom, top in columns):
        x -= 0.55
    columns.append((x, low, high))
    return x


# Device row
row = []          # (kind, name, params or size, nets)
GAP = 0.9
GROUP_GAP = 3.0


def mos(kind, params, drain, gate, source, mirror=False, name=None):
    row.append(("mos", kind, params, (drain, gate, source, mirror, name)))


def tap(kind, net):
    row.append(("tap", kind, None, (net,)))


def gap(width=GROUP_GAP):
    row.append(("gap", None, width, ()))


def well(net):
    row.append(("well", None, None, (net,)))


def half(params):
    ng = int(params["ng"])
    return {"w": f"{float(params['w'].rstrip('u')) / 2:g}u", "l": params["l"],
            "ng": str(ng // 2 if ng % 2 == 0 else ng)}


def cap(size, net, mirror=False):
    row.append(("cap", mirror, size, (net, "VSS")))


SELECTS = [("xdummy0_1", "t0", "VREF", "VSS", "VGB"), ("xdummy0_2", "t0", "VREF", "VSS", "VGB"),
           ("xdummy0_3", "t0", "VREF", "VSS", "VGB")]
for k in range(4):
    SELECTS.append((f"xsel{k}", ["t0", "T1", "T2", "T3"][k], "p", f"SEL{k}", f"SEL{k}_N"))
    SELECTS.append((f"xtwin{k}", "np", "n", f"SEL{k}", f"SEL{k}_N"))

# select switch NMOS, each beside its twin
tap("ptap1", "VSS")
for index, (_, a, b, on, on_n) in enumerate(SELECTS):
    mos("nmos", SEL_N, a, on, b)
    if index % 4 == 3:
        tap("ptap1", "VSS")
tap("ptap1", "VSS")
gap()

# boosted PMOS in one VGB well: select switches, then TP0 beside TPN and PREP beside PREN
well("VGB")
tap("ntap1", "VGB")
for index, (_, a, b, on, on_n) in enumerate(SELECTS):
    mos("pmos", SEL_P, a, on_n, b)
    if index % 4 == 3:
        tap("ntap1", "VGB")
for node, on_n, size in (("t0", "TP0_N", TOP_SWITCH_4), ("np", "PRE_N", TOP_SWITCH_4),
                          ("p", "PRE_N", TOP_SWITCH), ("n", "PRE_N", TOP_SWITCH),
                          ("x", "PRE_N", TOP_SWITCH_4)):
    mos("pmos", size, node, on_n, "VREF")
tap("ntap1", "VGB")
well(None)
gap()

# Cfix driver twins: PMOS in a VREF well, then NMOS
well("VREF")
tap("ntap1", "VREF")
for bottom, up_n in (("cfix_up", "VSS"), ("cfix_down", "VDD")):
    mos("pmos", FIX_UP, bottom, up_n, "VREF")
    tap("ntap1", "VREF")
    mos("pmos", FIX_SP, bottom, "VGB", bottom)
    tap("ntap1", "VREF")
well(None)
gap()
tap("ptap1", "VSS")
for bottom, dn in (("cfix_up", "VSS"), ("cfix_down", "VDD")):
    mos("nmos", FIX_DN, bottom, dn, "VSS")
    tap("ptap1", "VSS")
    mos("nmos", FIX_SN, bottom, "VSS", bottom)
    tap("ptap1", "VSS")
gap()

# Comparator preamplifier NMOS, the right half mirrored: the input quad A B B A around the tail
# switch, between taps, the CT reset halves outside them, then the output and tail caps. The
# output pair sees the same neighbours on either side. The tail switch is narrow, so it is drawn
# whole at the centre.
cap(PRE_TAIL_CAP, "cmp_ct")
cap(PRE_OUTPUT_CAP, "cmp_op")
mos("nmos", half(PRE_RESET), "VSS", "cmp_clk_n", "cmp_ct")
tap("ptap1", "VSS")
mos("nmos", PRE_INPUT, "cmp_s", "p", "cmp_op")
mos("nmos", PRE_INPUT, "cmp_on", "n", "cmp_s")
mos("nmos", PRE_TAIL, "cmp_s", "CLKC", "cmp_ct", name="tail switch")
mos("nmos", PRE_INPUT, "cmp_on", "n", "cmp_s", mirror=True)
mos("nmos", PRE_INPUT, "cmp_s", "p", "cmp_op", mirror=True)
tap("ptap1", "VSS")
mos("nmos", half(PRE_RESET), "VSS", "cmp_clk_n", "cmp_ct", mirror=True)
cap(PRE_OUTPUT_CAP, "cmp_on", mirror=True)
cap(PRE_TAIL_CAP, "cmp_ct", mirror=True)
gap()

# Latch NMOS likewise: the input pair as A B B A, then the cross pair and the tail halves, with
# taps between. ON drives the X side. Beside the cross pair's gates, ON carried 0.3 fF more than
# OP, so the pair's gates now face only taps and each other.
mos("nmos", half(CMP_TAIL), "VSS", "cmp_clk_latch", "cmp_tail")
tap("ptap1", "VSS")
mos("nmos", CMP_CROSS_N, "DP", "DN", "cmp_x")
tap("ptap1", "VSS")
mos("nmos", half(CMP_INPUT), "cmp_tail", "cmp_on", "cmp_x", name="on left")
mos("nmos", half(CMP_INPUT), "cmp_y", "cmp_op", "cmp_tail", name="op left")
tap("ptap1", "VSS")
mos("nmos", half(CMP_INPUT), "cmp_y", "cmp_op", "cmp_tail", mirror=True, name="op right")
mos("nmos", half(CMP_INPUT), "cmp_tail", "cmp_on", "cmp_x", mirror=True, name="on right")
tap("ptap1", "VSS")
mos("nmos", CMP_CROSS_N, "DN", "DP", "cmp_y", mirror=True)
tap("ptap1", "VSS")
mos("nmos", half(CMP_TAIL), "VSS", "cmp_clk_latch", "cmp_tail", mirror=True)
gap()

# comparator PMOS in a VDD well, mirrored: output precharge, latch resets and cross pair
well("VDD")
tap("ntap1", "VDD")
mos("pmos", PRE_PRECHARGE, "VDD", "CLKC", "cmp_op")
mos("pmos", CMP_RESET, "cmp_x", "cmp_clk_latch", "VDD")
mos("pmos", CMP_RESET, "DP", "cmp_clk_latch", "VDD")
mos("pmos", CMP_CROSS_P, "DP", "DN", "VDD")
mos("pmos", CMP_CROSS_P, "DN", "DP", "VDD", mirror=True)
mos("pmos", CMP_RESET, "DN", "cmp_clk_latch", "VDD", mirror=True)
mos("pmos", CMP_RESET, "cmp_y", "cmp_clk_latch", "VDD", mirror=True)
mos("pmos", PRE_PRECHARGE, "VDD", "CLKC", "cmp_on", mirror=True)
tap("ntap1", "VDD")

# CT reset's clock inverter and the latch clock's delay at the end of the row, PMOS in the same
# well and NMOS in the mirror order, so that the clocks stay off the comparator's pairs and the
# delay's slow node is short. That node takes the nearest free tracks: on tracks beyond the
# pairs', an earlier delay's slow nodes carried 30 fF of wiring against their 6 fF caps, and the
# latch clock came 9 ns late at ss_cold.
CLOCK_INVERTERS = [("cmp_clk_n", "CLKC", CLOCK_INV_P, CLOCK_INV_N, None),
                   ("cmp_late", "CLKC", DELAY_P, DELAY_N, DELAY_CAP),
                   ("cmp_clk_latch", "cmp_late", DRIVE_P, DRIVE_N, None)]
LOCAL_NETS = {"cmp_late"}
for output, clock, size, _, _ in CLOCK_INVERTERS:
    mos("pmos", size, "VDD", clock, output)
tap("ntap1", "VDD")
well(None)
gap()
tap("ptap1", "VSS")
for output, clock, _, size, load in reversed(CLOCK_INVERTERS):
    if load:
        cap(load, output)
    mos("nmos", size, output, clock, "VSS")
tap("ptap1", "VSS")


def mos_height(params):
    return float(params["w"].rstrip("u")) / int(params["ng"])


ROW_TOP = max(mos_height(p) for k, _, p, _ in row if k == "mos")
above = Channel(ROW_TOP + 1.5, TRACK)
below = Channel(-1.6, -TRACK)
above.local = below.local = LOCAL_NETS

# P and N side by side in both channels, then the preamplifier's outputs and the latch's
# integration nodes and outputs, every one between VSS shields so that each of a pair sees the
# same neighbours and not the other
PAIRS = [("p", "n"), ("cmp_op", "cmp_on"), ("cmp_x", "cmp_y"), ("DP", "DN")]
SHIELDS = [f"VSS~{k}" for k in range(12)]


def cap_terminals(channel, x, y, size, top_net, bottom_net, mirror=False):
    """Top plate out through TopVia1 on the right, bottom plate through a tab on the left, or
    the other way round when mirrored."""
    centre = y + size / 2
    cell = pcell("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x, y)
    plate = shapes_of(cell, "TopMetal1")[0]
    # a small cap's own plate is under TopMetal1's minimum width, so the exit covers it whole
    inner = (plate.right if mirror else plate.left) if plate.height() < 1.64 else None
    if mirror:
        exit_x, tab_x = x - 1.15, x + size + 0.9
        box("TopMetal1", exit_x - 0.63, centre - 0.82,
            x + (plate.left + 0.1 if inner is None else inner), centre + 0.82)
    else:
        exit_x, tab_x = x + size + 1.15, x - 0.9
        box("TopMetal1", x + (plate.right - 0.1 if inner is None else inner), centre - 0.82,
            exit_x + 0.63, centre + 0.82)
    square("TopVia1", exit_x, centre, 0.42)
    square("Metal5", exit_x, centre, 0.62)
    via_stack(exit_x, centre, "Metal2", "Metal5")
    channel.attach(top_net, exit_x, centre)
    box("Metal5", tab_x - 0.3, centre - 0.25, tab_x + 0.3, centre + 0.25)
    via_stack(tab_x, centre, "Metal2", "Metal5")
    channel.attach(bottom_net, tab_x, centre)
    return cell


x = 0.0
device_span, row_cap_terminals = {}, []
well_start, well_bottom, wells = None, 0.0, []
for kind, name, params, nets in row:
    if kind == "gap":
        x += params
    elif kind == "well":
        if nets[0] is None:
            wells.append((well_start, x - GAP + 0.6, well_bottom - 0.31))
        else:
            well_start, well_bottom = x - 0.6, ROW_TOP - 1.0
    elif kind == "cap":
        # a mirrored cap takes the same margins as its image, exit side 1.78 um, tab side 1.2 um
        mirror = name
        x += 1.78 if mirror else 1.2
        cap_terminals(above, x, ROW_TOP - params - 0.6, params, *nets, mirror=mirror)
        row_cap_terminals.extend([x - 1.15, x + params + 0.9] if mirror else [x - 0.9, x + params + 1.15])
        x += params + (1.2 if mirror else 1.78) + GAP
    elif kind == "tap":
        size = 1.0 if name == "ntap1" else 0.78
        cell = pcell(name, {"w": f"{size:g}u", "l": f"{size:g}u"}, x, ROW_TOP - size)
        metal = shapes_of(cell, "Metal1")[0]
        cx, cy = x + metal.center().x, ROW_TOP - size + metal.center().y
        square("Via1", cx, cy, VIA)
        above.attach(nets[0], cx, cy)
        x += cell.dbbox().width() + GAP
    else:
        drain, gate, source, mirror, device = nets
        # tops in line under the channel, so that sources and drains reach it on short lines
        height = mos_height(params)
        bottom = ROW_TOP - height
        well_bottom = min(well_bottom, bottom)
        cell = pcell(name, params, x, bottom, mirror)
        extent = cell.dbbox()

        def placed(local):
            return x + (extent.left + extent.right - local if mirror else local)

        strips = [b for b in shapes_of(cell, "Metal1") if b.height() > 0.2]
        for index, strip in enumerate(strips):
            sx = placed(strip.center().x)
            box("Metal1", sx - WIRE / 2, ROW_TOP - 0.1, sx + WIRE / 2, ROW_TOP + 0.28)
            square("Via1", sx, ROW_TOP + 0.09, VIA)
            above.attach(drain if index % 2 == 0 else source, sx, ROW_TOP + 0.09)
        for poly in shapes_of(cell, "GatPoly"):
            gx = placed(poly.center().x)
            half = max(0.15, poly.width() / 2)
            # under 0.3 um of width the PCell's poly ends nearer the channel (0.105 um below it at
            # 0.15 um), short of the pad
            reach = max(-0.17, poly.bottom + 0.01)
            box("GatPoly", gx - half, bottom - 0.56, gx + half, bottom + reach)
            square("Cont", gx, bottom - 0.41, 0.16)
            box("Metal1", gx - WIRE / 2, bottom - 0.575, gx + WIRE / 2, bottom - 0.245)
            square("Via1", gx, bottom - 0.41, VIA)
            below.attach(gate, gx, bottom - 0.41)
        if device:
            device_span[device] = (x, x + cell.dbbox().right)
        x += cell.dbbox().right + GAP
row_end = x
# each pair goes in one order above the row and the other below, so what the second track of a
# pair gains in one channel its partner gains in the other
for channel in (above, below):
    shields = iter(SHIELDS)
    channel.fixed = [next(shields)]
    for a, b in PAIRS:
        if a in channel.points:
            first, second = (a, b) if channel is above else (b, a)
            channel.fixed += [first, next(shields), second, next(shields)]
            channel.partner.update({a: b, b: a})
    # X between shields too: its coupling to N' would add to Catt
    if "x" in channel.points:
        channel.fixed += ["x", next(shields)]

# The ballast hangs under the gate channel on either side of the preamplifier, P's and N's
# mirror images, where no gate's Metal2 comes down and no row cap has its vias. Their lines then
# cross the same tracks, and the core stays within the arrays' width. Their top plates' exits
# face each other, at least TopMetal1's spacing apart.
cap_top = below.base - TRACK * (len(below.fixed) + len(set(below.points)) + 2) - 2.0
centre = sum(device_span["tail switch"]) / 2
keep_out = [x for points in below.points.values() for x, _ in points] + row_cap_terminals
offset = 3.0
while True:
    left, right = centre - offset - BALLAST, centre + offset
    terminals = [left - 0.9, left + BALLAST + 1.15, right - 1.15, right + BALLAST + 0.9]
    if all(abs(a - b) > 0.8 for a in terminals for b in keep_out):
        break
    offset += 0.1
cap_terminals(below, left, cap_top - BALLAST, BALLAST, "p", "VSS")
cap_terminals(below, right, cap_top - BALLAST, BALLAST, "n", "VSS", mirror=True)

for x1, x2, bottom in wells:
    box("NWell", x1, bottom, x2, ROW_TOP + 0.31)


# Capacitor arrays. Every slot holds a unit on the grid; its top plate (TopMetal1) joins its
# neighbours of the same top net by straps, its bottom plate (Metal5) reaches its net's Metal3
# track under the row through a tab on the left. Dummies are shorted and tied to VSS.
def draw_array(origin_x, origin_y, grid, top_exits, side="right", stubs=False):
    rows, cols = len(grid), len(grid[0])
    tracks = []
    for r in range(rows):
        nets = []
        for slot in grid[r]:
            if slot and slot[1] not in nets:
                nets.append(slot[1])
        slots = [round(-0.35 + TRACK * k, 3) for k in range(18)]
        slots = [s for s in slots if abs(s - UNIT / 2) > 0.5]
        assert len(nets) <= len(slots), f"row {r} needs {len(nets)} tracks"
        tracks.append({net: slots[k] for k, net in enumerate(nets)})

    vias = {}
    for r in range(rows):
        for c in range(cols):
            slot = grid[r][c]
            if not slot:
                continue
            top_net, bottom_net, size = slot
            x, y = origin_x + c * PITCH, origin_y + r * PITCH
            offset = (UNIT - size) / 2
            pcell("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x + offset, y + offset)
            xc, yc = x + UNIT / 2, y + UNIT / 2

            ty = y + tracks[r][bottom_net]
            plate_left, plate_bottom = x + offset - 0.6, y + offset - 0.6
            box("Metal5", plate_left - 0.6, min(ty - 0.25, plate_bottom), plate_left,
                max(ty + 0.25, plate_bottom + 0.5))
            via_stack(plate_left - 0.3, ty, "Metal3", "Metal5")
            vias.setdefault(bottom_net, []).append((plate_left - 0.3, ty))

            if top_net == "short":
                # the left column shorts on its outer side, clear of the stubs of column 1
                if stubs and c == 0:
                    box("TopMetal1", x - 1.43, yc - 0.82, x, yc + 0.82)
                    box("Metal5", x - 1.11, yc - 0.31, x - 0.6, yc + 0.31)
                    square("TopVia1", x - 0.8, yc, 0.42)
                    continue
                box("TopMetal1", x + UNIT, yc - 0.82, x + UNIT + 1.43, yc + 0.82)
                box("Metal5", x + UNIT + 0.6, yc - 0.31, x + UNIT + 1.11, yc + 0.31)
                square("TopVia1", x + UNIT + 0.8, yc, 0.42)
                continue
            half = STRAP / 2 if stubs else min(size, UNIT) / 2 + 0.04
            for dr, dc in ((0, 1), (1, 0)):
                if r + dr < rows and c + dc < cols:
                    other = grid[r + dr][c + dc]
                    if other and other[0] == top_net:
                        if dc:
                            box("TopMetal1", xc, yc - half, xc + PITCH, yc + half)
                        else:
                            box("TopMetal1", xc - half, yc, xc + half, yc + PITCH)
            # Every strap adds its top to the bottoms under it: the unit's own plate margin and the
            # row's tracks in the gap, about 0.1 fF at 2 um wide and 0.3 fF at the full width.
            # Sides with no neighbour get a stub halfway into the gap, so every unit has four
            # and its weight does not depend on where it sits.
            if stubs:
                reach = size / 2 + (PITCH - UNIT) / 2
                for dr, dc in ((0, 1), (0, -1), (1, 0), (-1, 0)):
                    inside = 0 <= r + dr < rows and 0 <= c + dc < cols
                    other = grid[r + dr][c + dc] if inside else None
                    if other and other[0] == top_net:
                        continue
                    if dc:
                        box("TopMetal1", xc, yc - half, xc + dc * reach, yc + half)
                    else:
                        box("TopMetal1", xc - half, yc, xc + half, yc + dr * reach)
            if (r, c) in top_exits:
                ex = x + UNIT + (PITCH - UNIT) / 2
                right = grid[r][c + 1] if c + 1 < cols else None
                if not (right and right[0] == top_net):
                    # no strap on the right to land on: a stub of the top plate, as at the ballast
                    ex = x + offset + size + 1.15
                    box("TopMetal1", xc, yc - 0.82, ex + 0.63, yc + 0.82)
                square("TopVia1", ex, yc, 0.42)
                square("Metal5", ex, yc, 0.62)
                via_stack(ex, yc, "Metal3", "Metal5")
                vias.setdefault(top_net, []).append((ex, yc))

    # Metal3 tracks, one a net under each row, running out to the collectors
    if side == "right":
        start, step = origin_x + (cols - 1) * PITCH + UNIT + 3.0, 0.8
    else:
        start, step = origin_x - 3.0, -0.8
    collectors = {}
    # The top net innermost with VSS beside it, so that no bottom's collector runs along it. With
    # T0 outermost, D1S's collector ran beside it and took 10 fF of T0, a unit 7 % too heavy.
    nets = sorted(vias, key=lambda n: (n not in ("x", "t0"), n != "VSS", n))
    for k, net in enumerate(nets):
        collectors[net] = start + k * step
    for r in range(rows):
        ys = {}
        for net, points in vias.items():
            for vx, vy in points:
                if origin_y + r * PITCH - 1 < vy < origin_y + (r + 1) * PITCH - 1:
                    ys.setdefault((net, vy), []).append(vx)
        for (net, vy), xs in ys.items():
            cx = collectors[net]
            box("Metal3", min(xs + [cx]) - WIRE / 2, vy - WIRE / 2, max(xs + [cx]) + WIRE / 2,
                vy + WIRE / 2)
            square("Via3", cx, vy, VIA)
    return collectors


def common_centroid(rows, cols, groups, reserved=()):
    """Fills a rows x cols grid with groups (name, count) in point-symmetric pairs, the
    smallest groups nearest the centre. A group of one takes one slot of a central pair."""
    slots = [(r, c) for r in range(rows) for c in range(cols) if (r, c) not in reserved]
    centre_r, centre_c = (rows - 1) / 2, (cols - 1) / 2
    pairs, seen = [], set()
    for r, c in sorted(slots, key=lambda s: ((s[0] - centre_r) ** 2 + (s[1] - centre_c) ** 2, s)):
        if (r, c) in seen:
            continue
        mate = (rows - 1 - r, cols - 1 - c)
        seen.update({(r, c), mate})
        pairs.append(((r, c), mate))
    fill = {}
    singles = [name for name, count in groups if count % 2]
    for k in range(0, len(singles), 2):
        a, b = pairs.pop(0)
        fill[a] = singles[k]
        if k + 1 < len(singles):
            fill[b] = singles[k + 1]
    # interleave the paired groups from the smallest outwards
    queue = []
    remaining = {name: count // 2 for name, count in groups}
    while any(remaining.values()):
        for name, _ in sorted(groups, key=lambda g: g[1]):
            if remaining[name]:
                queue.append(name)
                remaining[name] -= 1
    for name, (a, b) in zip(queue, pairs):
        fill[a] = fill[b] = name
    return fill


def with_ring(inner):
    rows, cols = len(inner) + 2, len(inner[0]) + 2
    grid = [[("short", "VSS", UNIT) for _ in range(cols)] for _ in range(rows)]
    for r, line in enumerate(inner):
        for c, slot in enumerate(line):
            grid[r + 1][c + 1] = slot
    return grid


# channel 0 array, 4 x 8 units
CHANNEL_GROUPS = [("B0", 8), ("B1", 4), ("B2", 2), ("B3", 1), ("B4", 1),
                  ("B5", 8), ("B6", 4), ("B7", 2), ("B8", 1), ("B9", 1)]
fill = common_centroid(4, 8, CHANNEL_GROUPS)
channel_inner = [[("t0", fill[(r, c)], UNIT) for c in range(8)] for r in range(4)]

# LSB array, 8 x 12: U' and D' halves on X in columns 0 to 7 with Catt at their edge, Cfix on N'
# in columns 8 to 11
catt = {(3, 7), (4, 7)}
LSB_GROUPS = [("XB0", 16), ("XB1", 8), ("XB2", 4), ("XB3", 2), ("XB4", 1),
              ("XB5", 16), ("XB6", 8), ("XB7", 4), ("XB8", 2), ("XB9", 1)]
lsb_fill = common_centroid(8, 8, [g for g in LSB_GROUPS if g[1] > 1], reserved=catt | {(3, 0), (4, 0)})
lsb_fill[(3, 0)], lsb_fill[(4, 0)] = "XB4", "XB9"
fix_fill = common_centroid(8, 4, [("cfix_up", 15), ("cfix_down", 15)], reserved={(7, 0), (0, 3)})
fix_fill[(0, 3)] = "trim"
lsb_inner = []
for r in range(8):
    line = []
    for c in range(8):
        line.append(("np", "x", UNIT) if (r, c) in catt else ("x", lsb_fill[(r, c)], UNIT))
    for c in range(4):
        name = fix_fill.get((r, c))
        if name is None:
            line.append(None)
        elif name == "trim":
            line.append(("np", "cfix_down", TRIM))
        else:
            line.append(("np", name, UNIT))
    lsb_inner.append(line)

array_y = above.base + 40 * TRACK
# T0 leaves from the last units of the two middle rows, so that its Metal3 line to the collector
# passes only the ring. Each unit's bottom tab that the line ran past took about 1 fF of T0: from
# a unit in the middle the line passed D units alone, which made code 511 1.1 LSB narrow.
channel_collectors = draw_array(0.0, array_y, with_ring(channel_inner), {(2, 8), (3, 8)}, stubs=True)
# the LSB array's collectors on its left, so that N', X and the Cfix bottoms reach the
# transistors on tracks about as long as T0's
lsb_x = max(channel_collectors.values()) + 8.0 + 16 * 0.8
lsb_collectors = draw_array(lsb_x, array_y, with_ring(lsb_inner), {(4, 4), (2, 10)}, side="left")

# array nets down to the transistor channel, or labelled where they end
CHANNEL_BAND = (below.base - 60 * TRACK, above.base + 60 * TRACK)
labels, collectors = {}, []
for found, rows in ((channel_collectors, 6), (lsb_collectors, 10)):
    for net, cx in found.items():
        top_y = array_y + (rows - 1) * PITCH + UNIT
        joined = net in above.points
        if joined:
            above.extend(net, cx)
        columns.append((cx, CHANNEL_BAND[0] if joined else array_y - 1.5, top_y))
        collectors.append((net, cx, joined, top_y))

# nets in both channels meet through a Metal4 jumper at their last gate (DP and DN at the
# comparator's PMOS pair), P and N at their ballast caps. OP and ON meet in the gaps of the latch's
# input quad, at mirror positions, so that each jumper passes an A and a B half. The latch clock
# meets at its driver, because at its last gate, among the resets, the jumper gave DP 0.24 fF
# more of it than DN.
JUMPER_AT = {"cmp_op": (device_span["on left"][1] + device_span["op left"][0]) / 2,
             "cmp_on": (device_span["op right"][1] + device_span["on right"][0]) / 2,
             "cmp_clk_latch": max(x for x, _ in above.points["cmp_clk_latch"])}
jumpers = []
for net in below.points:
    if net in above.points:
        jx = column(JUMPER_AT.get(net, below.points[net][-1][0]), *CHANNEL_BAND)
        above.extend(net, jx)
        below.extend(net, jx)
        jumpers.append((net, jx))

# P and N, and the comparator's pairs, drawn as twins over the same span
for channel in (above, below):
    for pair in PAIRS:
        if all(net in channel.points for net in pair):
            left = min(channel.span(net)[0] for net in pair)
            right = max(channel.span(net)[1] for net in pair)
            for net in pair:
                channel.extend(net, left)
                channel.extend(net, right)

# shields span every pair and meet the channel's VSS track on a spine at their left
spines = []
for channel in (above, below):
    members = [n for n in channel.fixed if n not in SHIELDS and n in channel.points]
    left = min(channel.span(n)[0] for n in members)
    right = max(channel.span(n)[1] for n in members)
    sx = column(left - 0.8, *CHANNEL_BAND)
    shields = [n for n in channel.fixed if n in SHIELDS]
    for net in shields + ["VSS"]:
        channel.extend(net, sx)
    for net in shields:
        channel.extend(net, right)
    spines.append((channel, shields, sx))

above.assign()
below.assign()
assert above.count() < 38, "the transistor channel reaches the arrays"

for net, cx, joined, top_y in collectors:
    bottom_y = above.track(net) if joined else array_y - 1.0
    if joined:
        square("Via3", cx, bottom_y, VIA)
    box("Metal4", cx - WIRE / 2, bottom_y - WIRE / 2, cx + WIRE / 2, top_y)
    labels.setdefault(net, ("Metal4", cx, bottom_y + 0.5))
for net, jx in jumpers:
    low, high = below.track(net), above.track(net)
    square("Via3", jx, low, VIA)
    square("Via3", jx, high, VIA)
    # a pair's jumpers both span the pair's outer tracks
    if net in below.partner and net in above.partner:
        low = min(low, below.track(below.partner[net]))
        high = max(high, above.track(above.partner[net]))
    box("Metal4", jx - WIRE / 2, low - WIRE / 2, jx + WIRE / 2, high + WIRE / 2)
for channel, group, sx in spines:
    ys = [channel.track(net) for net in group + ["VSS"]]
    for y in ys:
        square("Via3", sx, y, VIA)
    box("Metal4", sx - WIRE / 2, min(ys) - WIRE / 2, sx + WIRE / 2, max(ys) + WIRE / 2)
above.draw()
below.draw()

# labels on the tracks, or on the collectors
for net in PORTS + PROBES:
    for channel in (above, below):
        if net in channel.points:
            labels[net] = ("Metal3", channel.span(net)[0], channel.track(net))
            break
for net in PORTS + PROBES:
    metal, lx, ly = labels[net]
    if net in PORTS:
        square(f"{metal}.pin", lx, ly, WIRE)
    top.shapes(layer[f"{metal}.text"]).insert(pya.DText(net, pya.DTrans(lx, ly)))

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"wrote {OUTPUT.relative_to(ROOT)}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
