# vcm offset from the replica body effect

## 1 Failure

The first vcm_buffer used matched lower and replica diodes (M2 and M1, both 10/1 um) and a follower sink at the same density. vcm came out 27 mV to 32 mV below vdd/2 at the four corners and the crossing, outside the 20 mV limit.

## 2 Cause

M1 and the follower M3 have their source at about vdd/2 and their body at vss, while M2 sits with its source on vss. With the SG13G2 models the body effect at a source-body voltage of 0.6 V raises VGS by 58 mV to 66 mV (diode test at 20 uA, W/L 10/0.5 to 10/4). The tap sits half of that difference below vdd/2, and the follower copies the tap. The expected 15 mV shift is about half of what the models give.

## 3 Fix

M2 is drawn at 5.2/1 um, so it runs at about twice the current density of M1 and its VGS rises by a similar amount. The sink M4 is scaled with it (15.6/1 um, three times M2) to keep the follower current at three times the string current. The lower string resistor and the replica are unchanged, so the cell still has the topology of a symmetric string.

The compensation is not exact over temperature. The VGS step from a density ratio grows with absolute temperature, whereas the body effect changes by about 8 mV from -40 C to 125 C. The remaining error is listed below for the width of M2 that was kept and for two neighbours.

| M2 width (um) | slow_cold (mV) | tt (mV) | slow_hot (mV) | fast_cold (mV) | crossing (mV) |
|--------------:|---------------:|--------:|--------------:|---------------:|--------------:|
| 10 (matched)  | -26.6          | -30.4   | -29.6         | -31.6          | -29.3         |
| 5.4           | -10.0          | -4.1    | +0.6          | -6.6           | +6.0          |
| 5.2           | -8.4           | -2.0    | +3.0          | -4.5           | +8.6          |
| 5.0           | -6.8           | +0.2    | +5.5          | -2.4           | +11.4         |

The 5.2 um width centres the spread between slow_cold and the crossing.

## Source of figures

Every figure in this note comes from the schematic netlists, with no layout. They were made by benches/blocks/bias_vcm.sp at the four corners and at ff, 1.08 V, 125 C. The filter-level figures in the README were made later, on the committed design, and supersede any that differ.
