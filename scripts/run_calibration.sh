#!/usr/bin/env bash
# ============================================================================
# run_calibration.sh  Compile and run one calibration logic bench
# ============================================================================
# Usage: run_calibration.sh bench | reset | pick RATIO
#
# Builds in $SIGNOFF_DIR when it is set, else in a temporary folder that is
# removed on exit.
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
benches=$root/benches/calibration

usage() {
  echo "usage: run_calibration.sh bench | reset | pick RATIO" >&2
  exit 2
}

[ $# -ge 1 ] || usage
mode=$1
plusargs=()
case $mode in
  bench)
    [ $# -eq 1 ] || usage
    top=rc_calibration_tb
    expect="failures = "
    ;;
  reset)
    [ $# -eq 1 ] || usage
    top=rc_calibration_reset_tb
    expect="unknown_outputs = "
    ;;
  pick)
    [ $# -eq 2 ] || usage
    [[ $2 =~ ^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || { echo "run_calibration: ratio '$2' is not a number" >&2; exit 2; }
    top=pick_code_tb
    expect="code = "
    plusargs=("+rc_ratio=$2")
    ;;
  *)
    usage
    ;;
esac

sources=("$root/rtl/rc_calibration.sv" "$benches/rc_replica.sv" "$benches/$top.sv")
for source in "${sources[@]}"; do
  [ -f "$source" ] || { echo "run_calibration: missing ${source#$root/}" >&2; exit 1; }
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR
  mkdir -p "$work" || exit 1
else
  work=$(mktemp -d) || exit 1
  trap 'rm -rf "$work"' EXIT
fi

# Compile
# The RTL holds no delay, so its missing timescale is not reported.
if ! iverilog -g2012 -I "$benches" -Wall -Wno-timescale -s "$top" -o "$work/$top.vvp" "${sources[@]}" >"$work/$top.compile.log" 2>&1; then
  cat "$work/$top.compile.log" >&2
  echo "run_calibration: iverilog failed on $top" >&2
  exit 1
fi

# Run
vvp -n "$work/$top.vvp" "${plusargs[@]}" >"$work/$top.log" 2>&1
status=$?
cat "$work/$top.log"
if [ $status -ne 0 ]; then
  echo "run_calibration: vvp exited with status $status on $top" >&2
  exit 1
fi
if ! grep -Eq "^${expect}[0-9]+$" "$work/$top.log"; then
  echo "run_calibration: $top printed no '${expect}N' line" >&2
  exit 1
fi
