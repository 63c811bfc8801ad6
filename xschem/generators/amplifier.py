#!/usr/bin/env python3
# ============================================================================
# amplifier.py  Generator of the mnmc_amp schematic and symbol
# ============================================================================
# Usage: python3 xschem/generators/amplifier.py
import math

from sheet import Sheet, number


def mos(kind, name, pins, size, note):
    width, length, fingers = size
    return (kind, name, pins.split(), (round(width, 2), length, fingers), note)


def nmos(name, pins, size, note):
    return mos("nmos", name, pins, size, note)


def pmos(name, pins, size, note):
    return mos("pmos", name, pins, size, note)


def n_units(count):
    return 2.0 * count, 0.5, count


def p_units(count):
    return 5.0 * count, 0.5, count


def rppd(name, pins, ohms, note, width=0.5):
    # Typical rppd: R = 260 * l / (w + 6 nm) + 70 ohm um / w
    length = round((ohms - 70 / width) * (width + 0.006) / 260, 2)
    return ("rppd", name, pins.split(), (width, length), note)


def cmim(name, pins, picofarads, note):
    # 1.5 fF/um2
    side = round(math.sqrt(picofarads * 1e-12 / 1.5e-15), 2)
    return ("cmim", name, pins.split(), (side, side), note)


# ----------------------------------------------------------------------------
# Devices by row
# ----------------------------------------------------------------------------
PORTS = [("vdd", "inout"), ("vss", "inout"), ("inp", "in"), ("inn", "in"),
         ("outp", "out"), ("outn", "out"), ("vcm", "in"), ("ibn", "inout"),
         ("ibp", "inout"), ("cmfb_out", "out"), ("cmfb_in", "in")]

ROWS = [
    ("Bias", [
        nmos("MNB", "ibp ibp vss vss", n_units(1),
             "NMOS bias diode, 20 uA at 10 uA/um,\nunit finger of every NMOS mirror"),
        rppd("RBN", "ibp nb", 100e3, "tail bias filter with CBN,\n0.4 us, isolates the tail gates"),
        cmim("CBN", "nb vss", 4.0, "4 pF, holds the tail gates\nagainst drain coupling"),
        rppd("RBO", "ibp no", 200e3, "output load bias filter with CBO,\n0.6 us, slower than the tails"),
        cmim("CBO", "no vss", 3.0, "3 pF, slower output load bias\nkeeps the outputs up at power-up"),
        pmos("MPB", "ibn ibn vdd vdd", p_units(1),
             "PMOS bias diode, 20 uA at 4 uA/um,\nunit finger of the fixed loads"),
        rppd("RBP", "ibn pb", 100e3, "fixed load bias filter with CBP"),
        cmim("CBP", "pb vdd", 2.0, "2 pF to vdd"),
    ]),
    ("Stage 1", [
        nmos("M1A", "s1a inp t1 vss", (100, 0.5, 10),
             "50 um2 for 0.7 mV offset sigma,\nwide for tail headroom, Cin 0.6 pF"),
        nmos("M1B", "s1b inn t1 vss", (100, 0.5, 10), "matched to M1A"),
        nmos("M1T", "t1 nb vss vss", n_units(36), "36 units, 0.66 mA"),
        pmos("MP1A", "s1a cm1 vdd vdd", (320, 0.3, 32),
             "0.06 V overdrive keeps stage 1 output\nhigh for the gm2 tail, 96 um2"),
        pmos("MP1B", "s1b cm1 vdd vdd", (320, 0.3, 32), "matched to MP1A"),
        rppd("RAVA", "s1a cm1", 40e3, "40 kohm, well above the stage 1\noutput resistance"),
        rppd("RAVB", "s1b cm1", 40e3, "matched to RAVA"),
    ]),
    ("Feedforward and replica", [
        nmos("MFA", "s2a inp tf vss", (80, 0.3, 8), "gmf near gm1, short L for\ninput capacitance"),
        nmos("MFB", "s2b inn tf vss", (80, 0.3, 8), "matched to MFA"),
        nmos("MFT", "tf nb vss vss", n_units(35), "35 units, 0.5 mA pair plus\n0.125 mA replica"),
        nmos("MFRA", "rep inp tf vss", (20, 0.3, 2),
             "quarter replica of MFA, cancels\nthe gmf tail common-mode current"),
        nmos("MFRB", "rep inn tf vss", (20, 0.3, 2), "matched to MFRA"),
        pmos("MPR", "rep rep vdd vdd", p_units(6), "replica diode, 6 units"),
        pmos("MP2RA", "s2a rep vdd vdd", p_units(13),
             "13 units against the 6-unit replica\ndiode, a little above one MFA drain\n"
             "to cancel the gmf tail CM current"),
        pmos("MP2RB", "s2b rep vdd vdd", p_units(13), "matched to MP2RA"),
    ]),
    ("Stage 2", [
        nmos("M2A", "s2a s1b t2 vss", (120, 0.3, 12), "0.2 mA at low VGS for the\ngm2 tail headroom"),
        nmos("M2B", "s2b s1a t2 vss", (120, 0.3, 12), "matched to M2A"),
        nmos("M2T", "t2 nb vss vss", n_units(20), "20 units, 0.4 mA"),
        pmos("MP2FA", "s2a pb vdd vdd", p_units(1), "fixed load 20 uA, 10 % of the\ngm2 tail for start-up"),
        pmos("MP2FB", "s2b pb vdd vdd", p_units(1), "matched to MP2FA"),
        pmos("MP2CA", "s2a cmfb_in vdd vdd", p_units(8),
             "CMFB-controlled load, 8 units\nagainst the 5-unit CMFB diode"),
        pmos("MP2CB", "s2b cmfb_in vdd vdd", p_units(8), "matched to MP2CA"),
    ]),
    ("Output stage and compensation", [
        pmos("M3A", "outp s2a vdd vdd", (300, 0.15, 30), "25 mS at 2.5 mA, L 0.15 um\nfor output resistance"),
        pmos("M3B", "outn s2b vdd vdd", (300, 0.15, 30), "matched to M3A"),
        nmos("MN3A", "outp no vss vss", n_units(117), "117 units, 2.5 mA"),
        nmos("MN3B", "outn no vss vss", n_units(117), "matched to MN3A"),
        rppd("RZA", "outp za", 115, "115 ohm nulling resistor\nshared by Cm1 and Cm2", width=2.0),
        rppd("RZB", "outn zb", 115, "matched to RZA", width=2.0),
        cmim("CM1A", "s1a za", 0.85, "Cm1 0.85 pF sets the\n0.8 GHz gain-bandwidth"),
        cmim("CM1B", "s1b zb", 0.85, "matched to CM1A"),
        cmim("CM2A", "s2a za", 1.5, "Cm2 1.5 pF keeps the feedforward\npath below the main path"),
        cmim("CM2B", "s2b zb", 1.5, "matched to CM2A"),
    ]),
    ("Common-mode feedback", [
        nmos("MCA", "cmfb_out ocm tc vss", (60, 0.5, 6), "CMFB pair, 0.1 mA each,\nwide for tail headroom"),
        nmos("MCB", "cmref vcm tc vss", (60, 0.5, 6), "matched to MCA"),
        nmos("MCT", "tc nb vss vss", n_units(11), "11 units, 0.2 mA"),
        pmos("MPCA", "cmfb_out cmfb_out vdd vdd", p_units(5), "CMFB diode, 5 units"),
        pmos("MPCB", "cmref cmref vdd vdd", p_units(5), "dummy diode for equal\ndrain voltages"),
        rppd("RCMA", "outp ocm", 20e3, "20 kohm output CM sense"),
        rppd("RCMB", "outn ocm", 20e3, "matched to RCMA"),
        cmim("CCMA", "outp ocm", 0.2, "0.2 pF lead across the sense\nresistor for CM phase margin"),
        cmim("CCMB", "outn ocm", 0.2, "matched to CCMA"),
    ]),
]


# ----------------------------------------------------------------------------
# Sheet
# ----------------------------------------------------------------------------
def main():
    # Junctions are printed to four decimals here, not four significant digits as in
    # the other cells. Both styles are kept so that no netlist line changes.
    sheet = Sheet("mnmc_amp", "Fully differential three-stage MNMC amplifier", __file__,
                  banner_at=(-400, -1500), note_at=(-60, 60), style=number)
    sheet.text("Ports", -400, -1250, 0.4)
    sheet.port_column(PORTS, -300, -1150)

    for row, (title, devices) in enumerate(ROWS):
        y = -1200 + 420 * row
        sheet.text(title, 60, y - 150, 0.4)
        for column, (kind, name, pins, size, note) in enumerate(devices):
            x = 100 + 440 * column
            if kind == "rppd":
                sheet.rppd(name, x, y, pins, *size, note)
            elif kind == "cmim":
                sheet.cmim(name, x, y, pins, *size, note)
            else:
                sheet.mos(kind, name, x, y, pins, *size, note)

    sheet.write()


if __name__ == "__main__":
    main()
