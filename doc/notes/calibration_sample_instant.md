# Calibration sample instant

## 1. Design

rc_calibration decides each trial bit on rc_fast after two synchronizer stages. The release of the replica must therefore last CHARGE_CYCLES plus the two stages, with the DECIDE cycle included, so that the synchronized value seen in DECIDE is the comparator as it stood exactly CHARGE_CYCLES (100 clocks, 2 us) after rc_reset fell. A bit is then kept when rho (16.5 + trial) < 24, and the search returns the nearest code to 24/rho - 17.

Each bit takes 25 discharge clocks and 102 release clocks, so a search takes 508 clocks from its start edge. After reset the start edge is the first clock out of reset, and cal_done rises on the 509th rising edge after rst_n rises (10.2 us at 50 MHz).

## 2. Failure and fix

The first version of the CHARGE state ended at a count of CHARGE_CYCLES + SYNC_STAGES - 1. The release then lasted 103 clocks and the bit was decided on the comparator 101 clocks after release, 1 % late. The search kept a bit for rho (16.5 + trial) < 24.24, which moves every threshold about 0.24 code down, so any ratio whose ideal code lies up to 0.24 below a half-way point was given the code above. The search also took 512 clocks in place of 508.

The self-checking bench found it at the 16 sweep points that lie 0.04 code below a half-way point (for example rho 0.98119, ideal 7.46, code 8), and in the search length of every search. The end of CHARGE was moved to a count of CHARGE_CYCLES + SYNC_STAGES - 2. Nothing else in the sequence changed.

## Source of figures

Every figure comes from Icarus Verilog 13 (iverilog -g2012) with the behavioural replica in benches/calibration/rc_replica.sv. The failing figures come from scripts/run_calibration.sh bench and pick on a copy of the first RTL, with its 146 failures made up of the 16 sweep codes and two length checks for each of the 65 searches. The figures of section 1 come from scripts/run_calibration.sh bench (failures = 0) and pick at ratios 0.75, 1.0, 1.196 and 1.41 (search_clocks = 509) on the fixed RTL.
