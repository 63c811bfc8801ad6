#!/usr/bin/env bash
# ============================================================================
# run_crossing_command.sh  Run one command bench at a crossing
# ============================================================================
# Usage: run_crossing_command.sh CROSSING CELLS COMMAND...
# CROSSING is one of the crossings of scripts/run_block_bench.sh. CELLS is
# the cell netlist of a sign-off run of the same bench (its cells.spice), so
# the cells are those that the sign-off simulates. The header gives the
# crossing's model sections, temperature and supply in the sign-off's form.
set -euo pipefail

crossing=$1
cells=$(realpath "$2")
shift 2
root=$(cd "$(dirname "$0")/.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
case $crossing in
  fast_hot_low)            mos=ff; passives=bcs; supply=1.08; temp=125 ;;
  slow_hot_fast_passives)  mos=ss; passives=bcs; supply=1.08; temp=125 ;;
  fast_cold_slow_passives) mos=ff; passives=wcs; supply=1.32; temp=-40 ;;
  slow_cold_high)          mos=ss; passives=wcs; supply=1.32; temp=-40 ;;
  slow_cold_fast_passives) mos=ss; passives=bcs; supply=1.08; temp=-40 ;;
  *) echo "run_crossing_command: unknown crossing $crossing" >&2; exit 2 ;;
esac
[ -s "$cells" ] || { echo "run_crossing_command: no cell netlist $cells" >&2; exit 2; }

script=$(printf '%s\n' "$@" | grep -m1 -E '\.(py|sh)$' || true)
[ -n "$script" ] || { echo "run_crossing_command: no script in the command" >&2; exit 2; }
folder=$root/build/crossings/$crossing/$(basename "${script%.*}")
rm -rf "$folder"
mkdir -p "$folder"
cat > "$folder/header.spice" <<HEADER
* $crossing
.lib $models/cornerMOSlv.lib mos_$mos
.lib $models/cornerMOShv.lib mos_$mos
.lib $models/cornerRES.lib res_$passives
.lib $models/cornerCAP.lib cap_$passives
.lib $models/cornerHBT.lib hbt_$passives
.lib $models/cornerDIO.lib dio_$mos
.include $models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp $temp
.param vdd=$supply
HEADER
cp "$cells" "$folder/cells.spice"

cd "$root"
SIGNOFF_DIR=$folder SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$folder/cells.spice \
  SIGNOFF_CORNER=$crossing SIGNOFF_PROCESS=$mos SIGNOFF_VDD=$supply SIGNOFF_TEMP=$temp SIGNOFF_SEED=1 \
  PDK=ihp-sg13g2 "$@" | tee "$folder/command.log" | sed "s/^/$crossing: /"
