# Model bench operating points and fits

## 1. Operating point cost

Every analysis of the whole filter starts from an operating point. With the solver options of the sign-off (gear, reltol 1e-4, noopiter) the operating point at tt fails dynamic and true gmin stepping and converges by source stepping in about 2,600 iterations, 21 s to 26 s of a 5,594-equation circuit, while a 200-point AC takes about 5 s. The plain decks pay this once for every code they alter, so the first form of the model bench, which reused the trim search of the ac bench (32 AC runs), took about 10 minutes at one corner. Since the loop-free driver and the class-AB vcm_buffer the point takes 4 s to 8 s by dynamic gmin stepping (operating_point_cost.md), and the nodeset still saves that time on each of the bench's analyses.

Fix: the model bench solves the operating point once at code 7 in the 20 MHz range, prints every node, and gives the later decks these values as a nodeset. Newton then converges in 4 iterations (0.26 s). The search for the swept code starts at the logic's code and its two neighbours and widens by one code only while the evaluated codes do not bracket the target, which gives the code of the full sweep because the cutoff falls as the code rises.

## 2. Driver levels in the nodeset

A nodeset taken at code 7 made Newton fail at other codes, both with the driver's nodes in it and without them. range_trim_driver swings rail to rail with the code, and Newton does not carry its gate chains from the levels of another code to its own, because the kit's OSDI transistors give no step limiting. The first driver's cross-coupled NOR pairs made this worse, and the loop-free driver still needs its own levels.

Fix: the bench solves range_trim_driver alone (a small circuit) at each range and code, and each deck at one state takes the filter's nodes from the code-7 point and the driver's nodes from its own code. One deck is run for each state. No gmin stepping was needed at any corner after this change.

## 3. Clipping levels

The first clipping fit used operating points at differential inputs up to 2 V. At ss, -40 C the points beyond clipping failed gmin and source stepping and fell back to a transient operating point that stopped with 'timestep too small', and at ff, -40 C, 1.32 V an input of 1.6 V did not yet compress the output. A nested DC sweep of both sources was tried once at slow_cold and failed at its first point, a common-mode input of -1 V.

Fix: a 200 kHz sine of 0.8 vdd on each side, run as a transient from the idle point for 0.75 of a period, sweeps the transfer out to clipping on both sides in about 10 s. The fit requires the slope over the outer 30 % of each side to be under half the small-signal slope.

## 4. Noise densities

Densities taken from the spectra at 1 MHz alone gave a model noise 16 % below the .noise estimate at tt (165 uVrms against 197 uVrms), because the resistor noise of an MFB section rises near its pole more than a white density at its input does. The densities are now least-squares fits of the section 1 and output spectra (100 kHz to 400 MHz, relative error, with a flat floor above three times the cutoff), which gives 180 uVrms at tt. The remaining difference is 2 % to 14 % over the corners.

## 5. Source of figures

Every figure is from the transistors with both amplifiers extracted from their layout and the other cells as schematics. Sections 1 and 2: ngspice runs of the model bench decks at tt by hand and through `signoff sim signoff/addaf.toml model --corner CORNER` on the commit that adds the model bench. Section 3: the same bench at slow_cold and fast_cold, and one hand run of the nested sweep at slow_cold. Section 4: the fit of the tt records before and after the change, and the model bench at all four corners.
