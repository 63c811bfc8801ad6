#!/usr/bin/env python3
# ============================================================================
# bias.py  Generator of the bias_mirror and vcm_buffer cells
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


# ----------------------------------------------------------------------------
# vcm_buffer
# ----------------------------------------------------------------------------
def vcm_buffer():
    sheet = Sheet("vcm_buffer", "Mid-supply common-mode reference", __file__,
                  banner_at=(-40, -780), note_at=(-20, 50))
    sheet.port_column([("vdd", "inout"), ("vss", "inout"), ("vcm", "out")], -40, -500)

    sheet.text("Reference string", 100, -520)
    sheet.rppd("R1", 140, -420, ("vdd", "replica_gate"), "1e-6", "23e-6", "6 kohm, string 31 uA at tt")
    sheet.mos("nmos", "M1", 120, -300, ("replica_gate", "replica_gate", "tap", "vss"), 10, 1, 2,
              "Replica of M3, source at tap\n10/1 um, VGS below vdd/2 at slow_cold")
    sheet.rppd("R2", 140, -160, ("tap", "sink_gate"), "1e-6", "23e-6", "Matched to R1")
    sheet.mos("nmos", "M2", 120, -40, ("sink_gate", "sink_gate", "vss", "vss"), 5.2, 1, 1,
              "5.2/1 um, twice the density of M1\nso its VGS rises by about the\n"
              "60 mV body effect of M1")

    sheet.text("Follower and sink", 600, -520)
    sheet.mos("nmos", "M3", 620, -400, ("vdd", "replica_gate", "vcm", "vss"), 30, 1, 6,
              "3x M1, same current density")
    sheet.mos("nmos", "M4", 620, -220, ("vcm", "sink_gate", "vss", "vss"), 15.6, 1, 3,
              "3x M2, 94 uA at tt")
    sheet.cmim("C1", 900, -300, ("vcm", "vss"), "36.5e-6", "36.5e-6", "36.5x36.5 um, 2.0 pF at typ")

    sheet.write()


if __name__ == "__main__":
    bias_mirror()
    vcm_buffer()
