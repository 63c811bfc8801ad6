#!/usr/bin/env python3
# ============================================================================
# banks.py  Generator of the capacitor banks
# ============================================================================
# Usage: python3 xschem/generators/banks.py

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


if __name__ == "__main__":
    cap_bank_shunt()
    cap_bank_feedback()
