# Whole-filter operating point

## 1. Failure

Every analysis of the whole filter starts from an operating point of about 5,600 equations with the extracted amplifiers. On the first cut it failed the first Newton pass, failed dynamic and true gmin stepping, and converged by source stepping in 21 s to 45 s. The plain decks paid this for every code of a trim search and every loop-probe setting, so CI in a fresh clone took 63 minutes on 8 cores and `make sim` 25 minutes. The sign-off also needed the solver option noopiter (gmin stepping before the first Newton pass), and two offset mismatch samples fell back to a transient operating point.

## 2. Cause

The operating point of the ac bench's circuit at tt was solved with parts swapped one at a time. Each run is that bench's deck with its .control part replaced by a single op, on the sign-off's start-up file and options (gear, reltol 1e-4).

| Circuit | Options | Route to convergence | Time |
|---|---|---|---|
| first cut | noopiter | both gmin steppings fail, source stepping | 20 s to 25 s |
| vcm_buffer as an ideal vdd/2 source | noopiter | dynamic gmin stepping | 5.2 s |
| input source returned to an ideal vdd/2, amplifiers on vcm_buffer | noopiter | dynamic gmin stepping | 6.3 s |
| amplifiers' CMFB on an ideal vdd/2, input source on vcm_buffer | noopiter | source stepping | 28 s |
| first cut with 300 ohm from vcm to an ideal vdd/2 | noopiter | dynamic gmin stepping | 3.1 s |
| first-cut driver, ideal vcm | without noopiter | Newton fails, source stepping | 13 s to 15 s |
| ideal driver, ideal vcm | without noopiter | Newton fails, dynamic gmin stepping | 2 s to 4 s |
| stored solution as nodeset, driver at the levels of its code | without noopiter | Newton | 0.3 s to 0.4 s |
| this design | without noopiter | Newton fails, dynamic gmin stepping | 5.8 s |

The first cause is the return path of the input common mode. The bench's source (and the ADC driver in the product) returns its common-mode current into vcm. The first vcm_buffer was an NMOS source follower with a 94 uA sink, so it could source but hardly sink, and while the solver iterates the two CMFB loops and the reference share a node whose impedance changes by orders of magnitude with the sign of that current. The swaps show this: with the source alone returned to an ideal vdd/2 the point converges as fast as with an ideal reference, while the amplifiers' own CMFB on an ideal reference does not help. Nodesets on the buffer's four nodes did not help either, because its state was not the problem.

The second cause is range_trim_driver. Its cross-coupled NOR pairs are latches, and the kit's OSDI transistors give Newton no step limiting, so a chain of gates started from another code's levels oscillates between the two states. Without noopiter the first-cut driver sent the point back to source stepping even with an ideal reference. A loop-free driver started from its own levels converges by Newton.

## 3. Fix

vcm_buffer is now a complementary (class-AB) follower from one string. An NMOS follower M3 sources and a PMOS follower M4 sinks, with their gates biased from diode replicas in the string, so vcm sits at the tap and holds within a few millivolts whether the load sources or sinks (bias_and_vcm.md, section 1.2). The driver is nine instances of one loop-free cell, driver_group, whose break-before-make comes from the input and a delayed copy of it gating the outputs (cap_bank_switches.md, section 1). noopiter left the sign-off options.

Every operating point of the design now converges by dynamic gmin stepping, in 683 iterations (5.8 s) at tt, 7.5 s at slow_cold, 4.1 s at slow_hot and 6.6 s at fast_cold. An AC analysis of 400 points costs 0.5 s to 0.7 s after it. Stored operating points were considered for the plain decks. A deck that starts from a stored nodeset converges in 0.3 s, but the sign-off starts every deck in a new ngspice process, whose model loading alone costs about 4 s, so a separate deck for each code would not be faster than one deck that steps its own points. Only the model bench, which runs about forty analyses at one corner, keeps its stored nodeset.

The trim searches now start at code 7 and step toward the target, stopping as soon as two neighbouring codes bracket it, because the cutoff falls monotonically with the code. A step in the wrong direction (the cutoff moved away from the target) prints a note and restarts the search as a full sweep of the 16 codes, so a fault that breaks the monotonic response still gives the code of the full sweep. The ac bench runs 6 operating points at tt instead of 32.

## 4. Result

Every operating point of every bench converged with no transient fallback at tt and at the three other corners. The offset bench's 30 mismatch samples at slow_cold all converge by dynamic gmin stepping, including samples 11 and 12 that fell back before. The bench times of CI are listed in the README, section 6.

## Source of figures

The swap table comes from operating-point decks cut from the ac bench's run folder at tt (`signoff sim signoff/addaf.toml ac --corner tt`), with the named parts replaced by ideal sources in copies, on the schematic netlists with the extracted amplifier. These decks are not kept in the repository. The convergence routes and times of this design come from the same decks on this commit at each corner, and the offset samples from `signoff sim signoff/addaf.toml offset --corner slow_cold`, read in each sample's run.log.
