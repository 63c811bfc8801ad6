#!/usr/bin/env bash
# ============================================================================
# run_block_bench.sh  Run one block testbench at one corner
# ============================================================================
# Usage: run_block_bench.sh DECK CORNER
# CORNER is one of tt slow_cold slow_hot fast_cold, or a crossing:
#   fast_hot_low             ff, 1.08 V, 125 C, passives bcs
#   slow_hot_fast_passives   ss, 1.08 V, 125 C, passives bcs
#   fast_cold_slow_passives  ff, 1.32 V, -40 C, passives wcs
#   slow_cold_high           ss, 1.32 V, -40 C, passives wcs
#   slow_cold_fast_passives  ss, 1.08 V, -40 C, passives bcs
set -euo pipefail

deck=$1
corner=$2
root=$(cd "$(dirname "$0")/.." && pwd)
case $corner in
  tt)                      mos=mos_tt; res=res_typ; cap=cap_typ; supply=1.2;  temp=27  ;;
  slow_cold)               mos=mos_ss; res=res_wcs; cap=cap_wcs; supply=1.08; temp=-40 ;;
  slow_hot)                mos=mos_ss; res=res_wcs; cap=cap_wcs; supply=1.08; temp=125 ;;
  fast_cold)               mos=mos_ff; res=res_bcs; cap=cap_bcs; supply=1.32; temp=-40 ;;
  fast_hot_low)            mos=mos_ff; res=res_bcs; cap=cap_bcs; supply=1.08; temp=125 ;;
  slow_hot_fast_passives)  mos=mos_ss; res=res_bcs; cap=cap_bcs; supply=1.08; temp=125 ;;
  fast_cold_slow_passives) mos=mos_ff; res=res_wcs; cap=cap_wcs; supply=1.32; temp=-40 ;;
  slow_cold_high)          mos=mos_ss; res=res_wcs; cap=cap_wcs; supply=1.32; temp=-40 ;;
  slow_cold_fast_passives) mos=mos_ss; res=res_bcs; cap=cap_bcs; supply=1.08; temp=-40 ;;
  *) echo "run_block_bench: unknown corner $corner" >&2; exit 2 ;;
esac
[ -f "$root/$deck" ] || { echo "run_block_bench: no deck $deck" >&2; exit 2; }

name=$(basename "$deck" .sp)
folder=$root/build/blocks/$name/$corner
mkdir -p "$folder"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"
echo "set num_threads=1" >> "$folder/.spiceinit"
sed -e "1a .lib cornerMOSlv.lib $mos\n.lib cornerRES.lib $res\n.lib cornerCAP.lib $cap\n.temp $temp" \
    -e "s/^\.param vdd=1\.2$/.param vdd=$supply/" "$root/$deck" > "$folder/run.sp"

# Decks include build/netlist by a path from the project root
(cd "$root" && PDK=ihp-sg13g2 ngspice -b "$folder/run.sp" > "$folder/run.log" 2>&1) \
  || { tail -20 "$folder/run.log" >&2; echo "run_block_bench: ngspice failed, see $folder/run.log" >&2; exit 1; }
grep -E '^[a-z0-9_]+ *= ' "$folder/run.log" | sed "s/^/$name $corner: /"
