# ============================================================================
# mnmc_amp.py  Layout of the MNMC amplifier with its CMFB
# ============================================================================
# klayout -zz -r layout/mnmc_amp.py, with KLAYOUT_PATH at the kit's klayout
# folder, writes build/gds/mnmc_amp.gds.
import os

import pya

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN   = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}
VIA   = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# Current density. The process specification (section 2.15, Maximum Current
# Densities) allows 1 mA/um on Metal1 and 2 mA/um on Metal2 to Metal5 for
# 11 years at 105 C. The values are halved here for 125 C.
# The output trunks (3 x 2.4 um of Metal3) carry 2.5 mA, the column supply
# trunks (5.2 um) up to 5 mA and the rails (8 um of Metal4) about 7 mA.
J_METAL1 = 0.5                  # mA/um at 125 C
J_METAL  = 1.0                  # mA/um at 125 C, Metal2 to Metal5
W_OUT    = 3 * 2.4              # outp, outn: 2.5 mA needs 2.5 um
W_RAIL   = 7.0 / J_METAL + 1.0  # vdd, vss: about 7 mA

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mnmc_amp")
wires = {}                      # (net, metal) -> [DBox], for the via drops


def grid(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2, cell=None):
    box = pya.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    (cell or top).shapes(layout.layer(*layer)).insert(box)
    return box


def wire(net, metal, x1, y1, x2, y2):
    box = rect(METAL[metal], x1, y1, x2, y2)
    wires.setdefault((net, metal), []).append(box)
    return box


def array(layer, box, size, pitch, inset, cell=None):
    """Squares of one size filling a box, with an inset from its edges."""
    nx = max(1, int((box.width() - 2 * inset - size) / pitch + 1e-6) + 1)
    ny = max(1, int((box.height() - 2 * inset - size) / pitch + 1e-6) + 1)
    x0 = box.center().x - ((nx - 1) * pitch + size) / 2
    y0 = box.center().y - ((ny - 1) * pitch + size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = grid(x0 + i * pitch), grid(y0 + j * pitch)
            rect(layer, x, y, x + size, y + size, cell)


def vias(low, high, box, cell=None):
    """Via stack from Metal(low) to Metal(high) over a box that both metals cover."""
    for metal in range(low, high):
        if metal == 5:
            array(VIA[5], box, 0.42, 0.84, 0.42, cell)
        else:
            array(VIA[metal], box, 0.19, 0.48, 0.06, cell)
    for metal in range(low, high + 1):
        rect(METAL[metal], box.left, box.bottom, box.right, box.top, cell)


def drop(net, metal, box):
    """Vias from a box on Metal(metal) down to every wire of the net one metal lower."""
    for under in wires.get((net, metal - 1), []):
        common = box & under
        if not common.empty() and common.width() >= 0.29 and common.height() >= 0.29:
            vias(metal - 1, metal, common)


def run(net, metal, x1, y1, x2, y2):
    """A wire with vias onto the same net's wires just below it."""
    box = wire(net, metal, x1, y1, x2, y2)
    drop(net, metal, box)
    return box


def label(net, metal, x, y):
    layer = layout.layer(*PIN[metal])
    top.shapes(layer).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))
    rect(PIN[metal], x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def pcell(name, x, y, rotation=0, mirror=False, cell=None, **parameters):
    device = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    (cell or top).insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(rotation, mirror, pya.DVector(x, y))))
    return device


# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------
# A row is a line of PCell units of one finger width on one tap strip. Gates
# are joined by a poly bar above each unit, sources and drains by Metal2
# buses inside the active height. Strips on the row's rail (sources on the
# rail, dummies) reach the Metal1 tap strip below the row.
UNIT_SPACE = 0.40
TAP_LOW, TAP_HIGH = -1.20, -0.40
rows = []


class Row:
    def __init__(self, kind, x, y, finger, length, units, buses, gates, flip=False):
        self.kind, self.finger, self.length = kind, finger, length
        self.rail = "vss" if kind == "nmos" else "vdd"
        self.x, self.y, self.flip = x, y, flip
        self.pitch = length + 0.38
        self.cell = layout.create_cell(f"row{len(rows)}")
        self.strips, self.gate_bars = [], []
        left = 0.0
        for ng, gate, even, odd in units:
            pcell(kind, left, 0, cell=self.cell, w=f"{grid(finger * ng):.3f}u", l=f"{length}u", ng=ng)
            for k in range(ng + 1):
                self.strips.append((left + 0.07 + k * self.pitch, even if k % 2 == 0 else odd))
            self.gate_bars.append((left + 0.34, left + 0.34 + (ng - 1) * self.pitch + length, gate, ng))
            left += ng * self.pitch + 0.30 + UNIT_SPACE
        self.width = left - UNIT_SPACE
        self.draw_gates(gates)
        self.draw_buses(buses)
        self.draw_tap()
        top.insert(pya.DCellInstArray(self.cell.cell_index(), self.trans()))
        self.export(buses, gates)
        rows.append(self)

    def trans(self):
        return pya.DTrans(0, self.flip, self.x, self.y)

    def local(self, layer, x1, y1, x2, y2):
        return rect(layer, x1, y1, x2, y2, self.cell)

    def draw_gates(self, gates):
        top_y = self.finger
        for x1, x2, gate, ng in self.gate_bars:
            middle = (x1 + x2) / 2
            x1, x2 = min(x1, middle - 0.18), max(x2, middle + 0.18)
            bar = self.local(POLY, x1, top_y + 0.10, x2, top_y + 0.54)
            self.local(METAL[1], x1, top_y + 0.23, x2, top_y + 0.49)
            array(CONT, pya.DBox(x1, top_y + 0.28, x2, top_y + 0.44), 0.16, 0.36, 0.08, self.cell)
            if gate == self.rail:
                # dummy: the first strip rises to the gate bar
                strip = min((x for x, _ in self.strips if x1 - 0.8 < x < x1), key=lambda x: x1 - x)
                self.local(METAL[1], strip, top_y - 0.1, strip + 0.16, top_y + 0.49)
                self.local(METAL[1], strip, top_y + 0.23, x1, top_y + 0.49)
                continue
            level = gates[gate]
            bus_y = top_y + 0.9 + level * 1.0
            self.local(METAL[1], middle - 0.105, top_y + 0.23, middle + 0.105, bus_y + 0.6)
            self.local(VIA[1], middle - 0.095, bus_y + 0.205, middle + 0.095, bus_y + 0.395)

    def draw_buses(self, buses):
        for x, net in self.strips:
            if net == self.rail:
                self.local(METAL[1], x, TAP_HIGH - 0.05, x + 0.16, 0.1)
            if net in buses:
                low, high = buses[net]
                box = self.local(METAL[1], x - 0.025, low, x + 0.185, high)
                array(VIA[1], box, 0.19, 0.48, 0.06, self.cell)
        for net, (low, high) in buses.items():
            self.local(METAL[2], -0.2, low, self.width + 0.2, high)

    def draw_tap(self):
        x1, x2 = -0.6, self.width + 0.6
        tap = self.local(ACTIV, x1, TAP_LOW, x2, TAP_HIGH)
        array(CONT, tap, 0.16, 0.36, 0.12, self.cell)
        self.local(METAL[1], x1, TAP_LOW, x2, TAP_HIGH)
        metal2 = self.local(METAL[2], x1, TAP_LOW, x2, TAP_HIGH)
        array(VIA[1], metal2, 0.19, 0.48, 0.1, self.cell)
        if self.kind == "nmos":
            self.local(PSD, x1 - 0.03, TAP_LOW - 0.03, x2 + 0.03, TAP_HIGH + 0.03)
        else:
            self.local(NWELL, x1 - 0.31, TAP_LOW - 0.31, x2 + 0.31, self.finger + 0.31)
            self.local(PSD, -0.18, -0.30, self.width + 0.18, self.finger + 0.30)

    def box(self, x1, y1, x2, y2):
        return self.trans() * pya.DBox(x1, y1, x2, y2)

    def export(self, buses, gates):
        """Records the row's Metal2 in top coordinates for the via drops."""
        for net, (low, high) in buses.items():
            wires.setdefault((net, 2), []).append(self.box(-0.2, low, self.width + 0.2, high))
        for net, level in gates.items():
            bus_y = self.finger + 0.9 + level * 1.0
            box = self.box(self.gate_span(net)[0] - 0.3, bus_y, self.gate_span(net)[1] + 0.3, bus_y + 0.6)
            rect(METAL[2], box.left, box.bottom, box.right, box.top)
            wires.setdefault((net, 2), []).append(box)
        wires.setdefault((self.rail, 2), []).append(self.box(-0.6, TAP_LOW, self.width + 0.6, TAP_HIGH))

    def gate_span(self, net):
        spans = [(x1, x2) for x1, x2, gate, _ in self.gate_bars if gate == net]
        return min(one[0] for one in spans), max(one[1] for one in spans)


def trunk(net, x, y1, y2, width=0.8):
    """Vertical Metal3 centred on x."""
    return run(net, 3, x - width / 2, y1, x + width / 2, y2)


def track(net, y, x1, x2, width=0.8):
    """Horizontal Metal4 centred on y."""
    return run(net, 4, x1, y - width / 2, x2, y + width / 2)


def nmos_row(x, y, finger, length, units, buses, gates, flip=False):
    units = [tuple("vss" if net == "rail" else net for net in unit) for unit in units]
    return Row("nmos", x, y, finger, length, units, buses, gates, flip)


def pmos_row(x, y, finger, length, units, buses, gates, flip=False):
    units = [tuple("vdd" if net == "rail" else net for net in unit) for unit in units]
    return Row("pmos", x, y, finger, length, units, buses, gates, flip)


D = (1, "rail", "rail", "rail")  # shorted dummy on the row's rail
TWO   = {"a": (0.5, 4.5), "b": (5.5, 9.5)}
THREE = [(0.5, 3.1), (3.7, 6.3), (6.9, 9.5)]
FOUR  = [(0.3, 2.3), (2.7, 4.7), (5.1, 7.1), (7.5, 9.5)]
FIVE_TWO   = [(0.3, 2.2), (2.8, 4.7)]
FIVE_THREE = [(0.3, 1.5), (1.9, 3.1), (3.5, 4.7)]
AXIS = 45.0

# ----------------------------------------------------------------------------
# Column 0, bias diodes (x = 0)
# ----------------------------------------------------------------------------
nmos_row(0, 0, 2, 0.5, [D, (1, "ibo", "vss", "ibo"), D], {"ibo": (0.8, 1.8)}, {"ibo": 0})
pmos_row(0, 58, 5, 0.5, [D, (1, "pb", "vdd", "ibo"), (1, "ibn", "vdd", "ibn"), D],
         {"ibo": FIVE_TWO[0], "ibn": FIVE_TWO[1]}, {"pb": 0, "ibn": 1})

# ----------------------------------------------------------------------------
# Column 1, stage 1 (x = 10)
# ----------------------------------------------------------------------------
# M1A and M1B in ABBA order over two rows, crossed between the rows
A1 = (1, "inp", "t1", "s1a")
B1 = (1, "inn", "t1", "s1b")
M1_BUSES = {"s1a": THREE[0], "s1b": THREE[1], "t1": THREE[2]}
nmos_row(10, 0, 10, 0.5, [D, (1, "ibp", "vss", "ibp"), (33, "nb", "vss", "t1"), D],
         {"ibp": TWO["a"], "t1": TWO["b"]}, {"ibp": 0, "nb": 1})
nmos_row(10, 15, 10, 0.5, [D, A1, B1, B1, A1, A1, B1, B1, A1, A1, B1, D], M1_BUSES, {"inp": 0, "inn": 1})
nmos_row(10, 30, 10, 0.5, [D, B1, A1, A1, B1, B1, A1, A1, B1, B1, A1, D], M1_BUSES, {"inp": 0, "inn": 1})

# MP1A and MP1B interdigitated, the same order crossed in the second row
PA = (8, "cm1", "vdd", "s1a")
PB = (8, "cm1", "vdd", "s1b")
P1_BUSES = {"s1a": TWO["a"], "s1b": TWO["b"]}
pmos_row(10, 58, 10, 0.3, [D, PA, PB, PB, PA, D], P1_BUSES, {"cm1": 0})
pmos_row(10, 73, 10, 0.3, [D, PB, PA, PA, PB, D], P1_BUSES, {"cm1": 0})

# RAVA and RAVB side by side
for x in (47.5, 49.5):
    pcell("rppd", x, 2, w="0.5u", l="77.57u", b=0)

# ----------------------------------------------------------------------------
# Column 2, feedforward (x = 52)
# ----------------------------------------------------------------------------
FA  = (2, "inp", "tf", "s2a")
FB  = (2, "inn", "tf", "s2b")
FRA = (2, "inp", "tf", "rep")
FRB = (2, "inn", "tf", "rep")
nmos_row(52, 0, 10, 0.5, [D, (32, "nb", "vss", "tf"), D], {"tf": (0.5, 9.5)}, {"nb": 0})
nmos_row(52, 15, 10, 0.5, [D, FRA, FA, FB, FA, FB, FB, FA, FB, FA, FRB, D],
         {"s2a": FOUR[0], "s2b": FOUR[1], "rep": FOUR[2], "tf": FOUR[3]}, {"inp": 0, "inn": 1})
pmos_row(52, 58, 5, 0.5, [D, (13, "rep", "vdd", "s2a"), (6, "rep", "vdd", "rep"), (13, "rep", "vdd", "s2b"), D],
         {"s2a": FIVE_THREE[0], "rep": FIVE_THREE[1], "s2b": FIVE_THREE[2]}, {"rep": 0})

# ----------------------------------------------------------------------------
# Column 3, stage 2 (x = 90)
# ----------------------------------------------------------------------------
# M2A takes s1b and M2B takes s1a, so that stage 2 does not invert
A2 = (3, "s1b", "t2", "s2a")
B2 = (3, "s1a", "t2", "s2b")
nmos_row(90, 0, 10, 0.5, [D, (19, "nb", "vss", "t2"), D], {"t2": (0.5, 9.5)}, {"nb": 0})
nmos_row(90, 15, 10, 0.3, [D, A2, B2, A2, B2, B2, A2, B2, A2, D],
         {"s2a": THREE[0], "s2b": THREE[1], "t2": THREE[2]}, {"s1b": 0, "s1a": 1})
pmos_row(90, 58, 5, 0.5, [D, (1, "pb", "vdd", "s2a"), (8, "cmfb_in", "vdd", "s2a"),
                          (8, "cmfb_in", "vdd", "s2b"), (1, "pb", "vdd", "s2b"), D],
         {"s2a": FIVE_TWO[0], "s2b": FIVE_TWO[1]}, {"pb": 0, "cmfb_in": 1})

# ----------------------------------------------------------------------------
# Column 4, output stage mirrored about the axis (x = 118)
# ----------------------------------------------------------------------------
# MN3A and MN3B as three rows of 39 fingers each
for half, out, sign in (("a", "outp", 1), ("b", "outn", -1)):
    flip = sign < 0
    for offset in (3.0, 8.5, 14.0):
        nmos_row(118, AXIS + sign * offset, 2, 0.5, [D, (39, "no", "vss", out), D],
                 {"vss": (0.05, 0.75), out: (1.05, 1.95)}, {"no": 0}, flip)
    pmos_row(127, AXIS + sign * 22.0, 10, 0.15, [(1, "vdd", "vdd", "vdd"), (30, "s2" + half, "vdd", out),
                                                 (1, "vdd", "vdd", "vdd")],
             {out: TWO["a"], "vdd": TWO["b"]}, {"s2" + half: 0}, flip)

# Cm2 and Cm1 of each half on one bottom plate (za, zb), top plates on s2 and s1
for half, sign in (("a", 1), ("b", -1)):
    low = AXIS + 2.0 if sign > 0 else AXIS - 2.0 - 33.62
    rect(METAL[5], 160, low, 218.62, low + 33.62)
    cm2_y = low + 1.4 if sign > 0 else low + 0.6
    cm1_y = cm2_y if sign > 0 else low + 33.62 - 1.4 - 23.8
    pcell("cmim", 160.6, cm2_y, w="31.62u", l="31.62u")
    pcell("cmim", 194.22, cm1_y, w="23.8u", l="23.8u")

# ----------------------------------------------------------------------------
# Column 5, CMFB (x = 228)
# ----------------------------------------------------------------------------
CA = (2, "ocm", "tc", "cmfb_out")
CB = (2, "vcm", "tc", "cmref")
nmos_row(228, 0, 10, 0.5, [D, (10, "nb", "vss", "tc"), D], {"tc": (0.5, 9.5)}, {"nb": 0})
nmos_row(228, 15, 10, 0.5, [D, CA, CB, CA, CB, CA, CB, D],
         {"cmfb_out": THREE[0], "cmref": THREE[1], "tc": THREE[2]}, {"ocm": 0, "vcm": 1})
pmos_row(228, 58, 5, 0.5, [D, (5, "cmfb_out", "vdd", "cmfb_out"), (5, "cmref", "vdd", "cmref"), D],
         {"cmfb_out": FIVE_TWO[0], "cmref": FIVE_TWO[1]}, {"cmfb_out": 0, "cmref": 1})

# RCMA and RCMB side by side, CCMA and CCMB on one bottom plate (ocm)
for x in (252.0, 254.0):
    pcell("rppd", x, 17, w="0.5u", l="38.65u", b=0)
rect(METAL[5], 258, 14.0, 284.3, 28.15)
pcell("cmim", 258.6, 16.0, w="11.55u", l="11.55u")
pcell("cmim", 272.15, 16.0, w="11.55u", l="11.55u")

# ----------------------------------------------------------------------------
# Nulling resistors RZA, RZB under the bottom plates
# ----------------------------------------------------------------------------
pcell("rppd", 162, AXIS + 14.0, w="2u", l="0.62u", b=0)
pcell("rppd", 162, AXIS - 14.62, w="2u", l="0.62u", b=0)

# ----------------------------------------------------------------------------
# Metal3 trunks, column by column
# ----------------------------------------------------------------------------
# supplies at the left end of every column
for x, low, high in ((0.6, -10, 3.5), (10.6, -10, 42.5), (52.6, -10, 27.5), (90.6, -10, 27.5), (228.6, -10, 27.5)):
    trunk("vss", x, low, high)
for x in (0.6, 10.6, 52.6, 90.6, 228.6):
    trunk("vdd", x, 56, 96)
trunk("vss", 120.8, -10, AXIS + 17.5, 5.2)
trunk("vdd", 129.8, AXIS - 33.5, 96, 5.2)

# column 0
trunk("ibo", 2.2, 0.8, 60.2)
trunk("pb", 2.2, 63.7, 64.7)
trunk("ibn", 3.75, 61.0, 65.5)

# column 1
trunk("ibp", 12.2, 0.5, 11.5)
trunk("inp", 15.0, 25.9, 49.9)
trunk("inn", 17.0, 26.9, 51.2)
trunk("t1", 20.0, 5.5, 39.5)
trunk("s1a", 22.0, 1.3, 78.0)
trunk("s1b", 24.0, 2.9, 83.0)
trunk("cm1", 30.0, 68.9, 86.9)
trunk("nb", 40.0, 11.9, 48.6)

# column 2
trunk("tf", 55.0, 0.5, 24.5)
trunk("s2a", 57.0, 15.3, 59.5)
trunk("s2b", 59.0, 17.7, 62.7)
trunk("inp", 62.0, 25.9, 49.9)
trunk("inn", 64.0, 26.9, 51.2)
trunk("rep", 68.0, 20.1, 64.5)
trunk("nb", 77.0, 10.9, 48.6)

# column 3
trunk("pb", 92.6, 63.7, 64.7)
trunk("t2", 93.0, 0.5, 24.5)
trunk("s1b", 98.0, 25.9, 47.3)
trunk("s1a", 100.0, 26.9, 52.5)
trunk("s2a", 103.0, 15.5, 60.2)
trunk("s2b", 105.0, 18.7, 62.7)
trunk("nb", 107.0, 10.9, 48.6)

# column 4
for x in (134.4, 137.6, 140.8):
    trunk("outp", x, AXIS + 3.5, AXIS + 27.0, W_OUT / 3)
    trunk("outn", x, AXIS - 27.0, AXIS - 0.3, W_OUT / 3)
trunk("no", 150.0, AXIS - 17.5, AXIS + 17.5)
trunk("s2a", 143.2, AXIS + 8.0, AXIS + 39.5)
trunk("s2b", 143.2, AXIS - 39.5, AXIS + 1.0)
trunk("s1a", 145.0, AXIS + 6.7, AXIS + 41.2)
trunk("s1b", 145.0, AXIS - 41.3, AXIS + 2.3)

# column 5
trunk("tc", 231.0, 0.5, 24.5)
trunk("cmfb_out", 233.0, 15.5, 64.5)
trunk("nb", 236.0, 10.9, 48.6)
trunk("cmref", 238.0, 18.7, 65.5)
trunk("ocm", 240.0, 14.4, 41.5)

# ----------------------------------------------------------------------------
# Resistor ends
# ----------------------------------------------------------------------------
# RAVA, RAVB: s1a and s1b below, cm1 joined above
rect(METAL[1], 47.52, 79.7, 49.98, 80.3)
vias(1, 4, pya.DBox(47.52, 79.7, 49.98, 80.3))
wire("cm1", 4, 47.52, 79.7, 48.5, 86.9)
for x, net, y in ((47.5, "s1a", 1.7), (49.5, "s1b", 3.3)):
    rect(METAL[1], x + 0.02, 0.9, x + 0.48, 1.87)
    vias(1, 4, pya.DBox(x + 0.02, 0.9, x + 0.48, 1.87))
    wire(net, 4, x + 0.02, 0.9, x + 0.48, y + 0.4)

# RZA, RZB: output below, bottom plate above (mirrored for B)
for out, plate, head, body in (("outp", "za", (AXIS + 13.2, AXIS + 13.87), (AXIS + 14.75, AXIS + 15.7)),
                               ("outn", "zb", (AXIS - 13.87, AXIS - 13.2), (AXIS - 15.7, AXIS - 14.75))):
    rect(METAL[1], 162.02, head[0], 163.98, head[1])
    vias(1, 4, pya.DBox(162.02, head[0], 163.98, head[1]))
    rect(METAL[1], 162.02, body[0], 163.98, body[1])
    vias(1, 5, pya.DBox(162.02, body[0], 163.98, body[1]))

# RCMA, RCMB: outputs above, ocm joined below
for x, net, low in ((252.0, "outp", 54.3), (254.0, "outn", 43.9)):
    rect(METAL[1], x + 0.02, 55.78, x + 0.48, 56.6)
    vias(1, 3, pya.DBox(x + 0.02, 55.78, x + 0.48, 56.6))
    wire(net, 3, x - 0.15, low, x + 0.65, 56.6)
rect(METAL[1], 252.02, 14.4, 254.48, 16.87)
vias(1, 4, pya.DBox(252.02, 14.4, 254.48, 15.2))

# ----------------------------------------------------------------------------
# Capacitor top plates
# ----------------------------------------------------------------------------
def top_plate(net, x1, x2, y_plate, y_pad1, y_pad2, low=4):
    rect(METAL[6], x1, min(y_plate, y_pad1), x2, max(y_plate, y_pad2))
    rect(METAL[5], x1, y_pad1, x2, y_pad2)
    vias(low, 6, pya.DBox(x1, y_pad1, x2, y_pad2))


top_plate("s2a", 170.5, 173.5, AXIS + 34.0, AXIS + 37.8, AXIS + 40.0)
top_plate("s1a", 205.0, 208.0, AXIS + 26.0, AXIS + 38.5, AXIS + 41.2)
top_plate("s2b", 170.5, 173.5, AXIS - 34.0, AXIS - 40.0, AXIS - 37.8)
top_plate("s1b", 205.0, 208.0, AXIS - 26.0, AXIS - 41.3, AXIS - 38.5)
top_plate("outp", 262.0, 265.0, 26.5, 30.3, 32.5, 3)
top_plate("outn", 276.0, 279.0, 26.5, 30.3, 32.5, 3)
wire("outp", 3, 262.6, 30.3, 263.4, 55.1)
wire("outn", 3, 276.6, 30.3, 277.4, 44.7)

# ----------------------------------------------------------------------------
# Metal4 tracks
# ----------------------------------------------------------------------------
track("outn", 44.3, 133.2, 277.4)
track("s2b",  45.6, 56.6, 143.6)
track("s1b",  46.9, 23.6, 145.4)
track("nb",   48.2, 39.6, 236.4)
track("inp",  49.5, 14.6, 62.4)
track("inn",  50.8, 16.6, 64.4)
track("s1a",  52.1, 21.6, 145.4)
track("s2a",  53.4, 56.6, 143.6)
track("outp", 54.7, 133.2, 263.4)

track("pb", 64.2, 1.8, 93.0)
track("cm1", 86.5, 29.6, 48.5)
track("s1a", 1.7, 21.6, 48.0)
track("s1b", 3.3, 23.6, 50.0)
track("outp", AXIS + 13.6, 133.2, 163.98)
track("outn", AXIS - 13.6, 133.2, 163.98)
track("s2a", AXIS + 38.9, 142.8, 173.5, 1.0)
track("s1a", AXIS + 40.8, 144.6, 208.0, 0.8)
track("s2b", AXIS - 38.9, 142.8, 173.5, 1.0)
track("s1b", AXIS - 40.9, 144.6, 208.0, 0.8)
track("ocm", 14.8, 239.6, 262.0)
vias(4, 5, pya.DBox(258.2, 14.4, 262.0, 15.2))

# supply rails
track("vss", -6.0, -1.0, 286.0, W_RAIL)
track("vdd", 92.0, -1.0, 286.0, W_RAIL)

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------
for net, metal, x, y in (("vdd", 4, 5.0, 92.0), ("vss", 4, 5.0, -6.0), ("inp", 3, 15.0, 45.0), ("inn", 3, 17.0, 45.0),
                         ("outp", 3, 137.6, AXIS + 24.0), ("outn", 3, 137.6, AXIS - 24.0), ("vcm", 2, 238.0, 27.2),
                         ("ibn", 3, 3.75, 65.0), ("ibp", 3, 12.2, 8.0), ("cmfb_out", 3, 233.0, 50.0),
                         ("cmfb_in", 2, 100.0, 65.2), ("ibo", 3, 2.2, 30.0), ("nb", 4, 100.0, 48.2),
                         ("no", 3, 150.0, AXIS), ("pb", 4, 50.0, 64.2)):
    label(net, metal, x, y)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/mnmc_amp.gds")
