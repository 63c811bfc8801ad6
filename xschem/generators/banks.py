#!/usr/bin/env python3
# ============================================================================
# banks.py  Generator of the capacitor banks and their driver
# ============================================================================
# Usage: python3 xschem/generators/banks.py
import math

from sheet import Sheet, junction_expr

# Group name and unit count
GROUPS = [("a0", 1), ("a1", 2), ("a2", 4), ("a3", 8), ("bb", 17),
          ("b0", 1), ("b1", 2), ("b2", 4), ("b3", 8)]


def plural(count):
    return "s" if count > 1 else ""


def unit(group):
    """Unit size parameters, bank A (cw, cl) or bank B (cwb, clb)."""
    return ("'cwb'", "'clb'") if group.startswith("b") else ("'cw'", "'cl'")


def rhigh(sheet, name, x, y, pins, w, l, note, body="vss"):
    sheet.lines.append(
        f"C {{sg13g2_pr/rhigh.sym}} {x} {y} 0 0 "
        f"{{name={name} w={w} l={l} model=rhigh body={body} spiceprefix=X b=0 m=1}}")
    sheet.two_pin(x, y, pins, note)


# ----------------------------------------------------------------------------
# cap_bank_shunt
# ----------------------------------------------------------------------------
def cap_bank_shunt():
    sheet = Sheet("cap_bank_shunt", "Switched MIM bank from node X to vss", __file__,
                  banner_at=(-100, -420), note_at=(70, -20))
    ports = [("top", "inout"), ("vss", "inout"), ("vdd", "inout")]
    sheet.port_column(ports + [(f"on_{group}", "in") for group, _ in GROUPS], -300, -300)

    sheet.text("Bank A fixed units", 0, -330)
    sheet.cmim("CF", 40, -250, ("top", "vss"), "'cw'", "'cl'", "17 units, bank A base", m=17)

    for index, (group, units) in enumerate(GROUPS):
        x = 500 * (index % 5)
        y = 100 + 400 * (index // 5)
        plate = f"plate_{group}"
        sheet.text(f"Group {group}, {units} unit{plural(units)}", x - 60, y - 60)
        sheet.cmim(f"C{group.upper()}", x + 40, y, ("top", plate), *unit(group),
                   f"{units} x Cu" + (", bank B base" if group == "bb" else ""), m=units)
        sheet.mos("nmos", f"MS{group.upper()}", x + 20, y + 120, (plate, f"on_{group}", "vss", "vss"),
                  f"'{units}*sw'", 0.13, 2 * units,
                  "sw per unit keeps Ron*Cu under 0.05 ns at slow_cold",
                  junction_expr("sw", units, split=2))
        rhigh(sheet, f"RP{group.upper()}", x + 40, y + 250, (plate, "vss"), "0.5u", "338.1u",
              "1.1 Mohm typ, 0.96 to 1.59 Mohm at the corners.\n"
              "Open beside Cu at the cutoff, settles a plate\n"
              "in tens of us. Minimum width for the least\n"
              "plate capacitance (16 fF, a sixth of rppd)")

    sheet.write({"cw": "20.76u", "cl": "20.76u", "cwb": "20.76u", "clb": "20.76u", "sw": "12u"})


# ----------------------------------------------------------------------------
# cap_bank_feedback
# ----------------------------------------------------------------------------
def cap_bank_feedback():
    sheet = Sheet("cap_bank_feedback", "Switched MIM bank from virtual ground to output", __file__,
                  banner_at=(-100, -420), note_at=(70, -20))
    ports = [("vg", "inout"), ("out", "inout"), ("vdd", "inout"), ("vss", "inout")]
    ports += [(f"on_{group}", "in") for group, _ in GROUPS]
    ports += [(f"off_{group}", "in") for group, _ in GROUPS]
    sheet.port_column(ports, -300, -300)

    sheet.text("Bank A fixed units", 0, -330)
    sheet.cmim("CF", 40, -250, ("vg", "out"), "'cw'", "'cl'", "17 units, bottom plate c1 on out", m=17)

    for index, (group, units) in enumerate(GROUPS):
        x = 600 * (index % 5)
        y = 100 + 520 * (index // 5)
        plate = f"plate_{group}"
        sheet.text(f"Group {group}, {units} unit{plural(units)}", x - 60, y - 60)
        sheet.cmim(f"C{group.upper()}", x + 40, y, (plate, "out"), *unit(group),
                   f"{units} x Cu, bottom plate c1 on out", m=units)
        sheet.mos("nmos", f"MN{group.upper()}", x + 20, y + 120, ("vg", f"on_{group}", plate, "vss"),
                  f"'{units}*sw'", 0.4, units,
                  "L 0.4u has the lowest Ron*Cgate at 0.54 V drive\n"
                  "one finger per unit, narrow fingers lose Vth",
                  junction_expr("sw", units))
        width = 0.5 * units
        sheet.mos("pmos", f"MP{group.upper()}", x + 20, y + 250, (plate, f"off_{group}", "vg", "vdd"),
                  width, 0.13, units, "small, carries overload only")
        sheet.mos("nmos", f"MK{group.upper()}", x + 20, y + 380, (plate, f"off_{group}", "out", "vss"),
                  width, 0.4, units, "shorts the off unit, tens of kohm is enough")

    sheet.write({"cw": "5.27u", "cl": "5.27u", "cwb": "5.27u", "clb": "5.27u", "sw": "6u"})


# ----------------------------------------------------------------------------
# range_trim_driver
# ----------------------------------------------------------------------------
def fingers(width, widest=4.0):
    """Fingers of at most widest um, finger width rounded up to 10 nm."""
    count = max(1, math.ceil(width / widest - 1e-9))
    finger = math.ceil(width / count * 100 - 1e-9) / 100
    return round(finger * count, 2), count


class Logic:
    """Static CMOS gates in minimum length, numbered MN1, MP2, ..."""

    def __init__(self, sheet):
        self.sheet = sheet
        self.count = 0

    def device(self, kind, x, y, pins, width, note):
        self.count += 1
        width, count = fingers(width)
        prefix = "MN" if kind == "nmos" else "MP"
        self.sheet.mos(kind, f"{prefix}{self.count}", x, y, pins, width, 0.13, count, note)

    def inv(self, x, y, a, z, wn, note):
        self.device("pmos", x, y, (z, a, "vdd", "vdd"), 2 * wn, note)
        self.device("nmos", x, y + 110, (z, a, "vss", "vss"), wn, note)

    def nor2(self, x, y, a, b, z, mid, wn, note):
        self.device("pmos", x, y, (mid, a, "vdd", "vdd"), 4 * wn, note)
        self.device("pmos", x, y + 110, (z, b, mid, "vdd"), 4 * wn, "series pair, 4x for the stack")
        self.device("nmos", x, y + 220, (z, a, "vss", "vss"), wn, note)
        self.device("nmos", x + 200, y + 220, (z, b, "vss", "vss"), wn, note)

    def nand2(self, x, y, a, b, z, mid, wn, note):
        self.device("pmos", x, y, (z, a, "vdd", "vdd"), 2 * wn, note)
        self.device("pmos", x + 200, y, (z, b, "vdd", "vdd"), 2 * wn, note)
        self.device("nmos", x, y + 110, (z, a, mid, "vss"), 2 * wn, "series pair, 2x for the stack")
        self.device("nmos", x, y + 220, (mid, b, "vss", "vss"), 2 * wn, "series pair, 2x for the stack")


def range_trim_driver():
    sheet = Sheet("range_trim_driver", "Bank enables with break before make", __file__,
                  banner_at=(-100, -420), note_at=(70, -20))
    ports = [("vdd", "inout"), ("vss", "inout"), ("range_sel", "in")]
    ports += [(f"trim{bit}", "in") for bit in range(4)]
    ports += [(f"on_{group}", "out") for group, _ in GROUPS]
    ports += [(f"off_{group}", "out") for group, _ in GROUPS]
    sheet.port_column(ports, -400, -300)
    logic = Logic(sheet)

    sheet.text("Input decode", 0, -340)
    logic.inv(0, -250, "range_sel", "range_b", 0.5, "minimum, one gate load")
    for bit in range(4):
        x = 400 + 900 * bit
        logic.inv(x, -250, f"trim{bit}", f"trim_b{bit}", 0.5, "minimum, one gate load")
        logic.nand2(x + 300, -250, "range_sel", f"trim{bit}", f"en_b_b{bit}", f"nand_mid{bit}", 0.5,
                    "minimum decode")
        logic.inv(x + 300, 100, f"en_b_b{bit}", f"en_b{bit}", 0.5, "minimum, one gate load")

    # Enable and its complement for each group
    enables = {"a0": ("trim0", "trim_b0"), "a1": ("trim1", "trim_b1"), "a2": ("trim2", "trim_b2"),
               "a3": ("trim3", "trim_b3"), "bb": ("range_sel", "range_b")}
    for bit in range(4):
        enables[f"b{bit}"] = (f"en_b{bit}", f"en_b_b{bit}")

    for index, (group, units) in enumerate(GROUPS):
        enable, enable_b = enables[group]
        x = 1600 * index

        y = 500
        sheet.text(f"Group {group}, on path", x - 50, y - 80)
        width_on = 2.5 * units
        width_mid = max(0.5, width_on / 5)
        width_nor = max(0.4, width_mid / 4)
        logic.nor2(x, y, enable_b, f"off_{group}", f"on_pre_{group}", f"on_stack_{group}", width_nor,
                   "NOR of the crossed pair, low\nthreshold on the off_ input")
        logic.inv(x + 500, y, f"on_pre_{group}", f"on_mid_{group}", width_mid, "fanout about 5")
        logic.inv(x + 500, y + 250, f"on_mid_{group}", f"on_{group}", width_on,
                  f"{units} unit{plural(units)} of switch gates in 4 banks\n"
                  "x 2 sides, about 0.22 pF per unit")

        y = 1200
        sheet.text(f"Group {group}, off path", x - 50, y - 80)
        width_off = max(0.6, 0.3 * units)
        logic.nor2(x, y, enable, f"on_{group}", f"off_pre_{group}", f"off_stack_{group}", 0.4,
                   "NOR of the crossed pair, low\nthreshold on the on_ input")
        logic.inv(x + 500, y, f"off_pre_{group}", f"off_mid_{group}", 0.4, "minimum")
        logic.inv(x + 500, y + 250, f"off_mid_{group}", f"off_{group}", width_off,
                  "light load, PMOS and short\nswitch of the feedback banks")

    sheet.write()


if __name__ == "__main__":
    cap_bank_shunt()
    cap_bank_feedback()
    range_trim_driver()
