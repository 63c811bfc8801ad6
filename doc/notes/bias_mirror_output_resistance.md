# Bias copies high with simple long-channel mirrors

## 1 Failure

The first bias_mirror used simple mirrors (NMOS 10/4 um, PMOS 20/4 um, no cascodes). The `ibn` copies came out 5 % high at tt and 10 % high at fast_cold.

## 2 Cause

The reference diode sits at one VGS (0.37 V to 0.46 V), while the sink outputs see vdd minus the load VSG (0.5 V to 0.84 V). Near threshold the sg13_lv models give a low output resistance even at L = 4 um. A 10/4 um NMOS at 20 uA moves by about 5 % for a 0.3 V change of VDS, and at 10/8 um it still moves by 3 %.

## 3 Fix

Every branch was made a low-voltage cascode with a self-biased cascode gate. The reference current flows through an rppd resistor between the cascode gate (the `ibias` pin) and the mirror gate, which places the drains of all mirror transistors at the same voltage. The copies are now within 1.1 % at every corner.

The first cascoded version left the turnaround cascode 77 mV below VDSAT at slow_hot, because the PMOS input branch (mirror VSG plus the R2 drop) took too much of the 1.08 V supply. The PMOS devices were widened from 20 um to 40 um and R2 was shortened from 28 um to 18 um, which reduced the shortfall to 13 mV. The NMOS mirror length was raised from 2 um to 4 um, which raises the mirror VGS and widens the range of R1 drop over which both devices of the reference branch stay near saturation. At the crossing this brought the copies from 3 % high to under 1 %.

Those sizes still left the turnaround and reference cascodes below VDSAT at slow_hot. The cell was re-biased later with a separate PMOS cascode bias branch and shorter mirrors, described in bias_mirror_headroom.md, and bias_and_vcm.md gives the present sizes.

## Source of figures

Every figure in this note comes from the schematic netlists, with no layout. They were made by design-time decks of the mirror alone, not kept in the repository, and benches/blocks/bias_vcm.sp for the copies of that version. The filter-level figures in the README were made later, on the committed design, and supersede any that differ.
