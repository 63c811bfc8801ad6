#!/usr/bin/env python3
# ============================================================================
# bias.py  Generator of the bias_mirror cell
# ============================================================================
# Usage: python3 xschem/generators/bias.py
from sheet import Sheet

MIRROR_NOTE = "10/2 um, VDSAT low enough for\nthe sink stack at 125 C"
CASCODE_NOTE = "60/1 um, wide for low VDSAT"
PMOS_MIRROR_NOTE = "20/2 um, VSG large enough to\nkeep M10 saturated at ff 125 C"
PMOS_CASCODE_NOTE = "80/1 um, wide for low VDSAT"


# ----------------------------------------------------------------------------
# bias_mirror
# ----------------------------------------------------------------------------
def bias_mirror():
    sheet = Sheet("bias_mirror", "Cascoded 20 uA bias distribution", __file__,
                  banner_at=(-40, -780), note_at=(-20, 50))
    sheet.port_column([("vdd", "inout"), ("vss", "inout"), ("ibias", "in"), ("ibn1", "inout"),
                       ("ibp1", "inout"), ("ibn2", "inout"), ("ibp2", "inout")], -40, -560)

    sheet.text("NMOS input and sinks", 100, -620)
    sheet.rppd("R1", 140, -460, ("ibias", "nmos_gate"), "1e-6", "28e-6",
               "7.26 kohm, its drop sets the\nmirror VDS of every copy")
    for index, drain in enumerate(["nmos_gate", "ibn1", "ibn2", "pmos_gate"]):
        x = 120 + 300 * index
        node = f"nmos_drain{index}"
        if index == 0:
            sheet.mos("nmos", "M2", x, -320, (drain, "ibias", node, "vss"), 120, 1, 12,
                      "120/1 um, twice the copy cascode.\nIt runs linear at hot corners and\n"
                      "the width keeps its VGS near M4")
        else:
            sheet.mos("nmos", f"M{2 * index + 2}", x, -320, (drain, "ibias", node, "vss"),
                      60, 1, 6, CASCODE_NOTE)
        sheet.mos("nmos", f"M{2 * index + 1}", x, -180, (node, "nmos_gate", "vss", "vss"),
                  10, 2, 1, MIRROR_NOTE)
    sheet.mos("nmos", "M15", 1320, -180, ("pmos_cascode", "nmos_gate", "vss", "vss"), 10, 2, 1,
              "Sink of the PMOS cascode bias,\nuncascoded because its error\nbarely moves that bias")

    sheet.text("PMOS turnaround and sources", 100, 20)
    for index, drain in enumerate(["pmos_gate", "ibp1", "ibp2"]):
        x = 420 + 300 * index
        node = f"pmos_drain{index}"
        sheet.mos("pmos", f"M{2 * index + 9}", x, 140, (node, "pmos_gate", "vdd", "vdd"),
                  20, 2, 2, PMOS_MIRROR_NOTE)
        sheet.mos("pmos", f"M{2 * index + 10}", x, 280, (drain, "pmos_cascode", node, "vdd"),
                  80, 1, 8, PMOS_CASCODE_NOTE)

    sheet.text("PMOS cascode bias", 1300, 20)
    sheet.rppd("R2", 1340, 140, ("vdd", "pmos_bias"), "1e-6", "60e-6",
               "15.5 kohm, its drop sets the\nmirror VSD, kept out of the\nturnaround stack")
    sheet.mos("pmos", "M16", 1320, 280, ("pmos_cascode", "pmos_cascode", "pmos_bias", "vdd"),
              80, 1, 8, "Replica of M12, source near\nthe M12 source for the same\nbody effect")

    sheet.write()


if __name__ == "__main__":
    bias_mirror()
