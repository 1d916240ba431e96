#!/usr/bin/env bash
# Encoder through the stock OpenROAD flow, then its timing and supply current
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
cores=${NUM_CORES:-2}
derate_pct=5

# capture and t change once per measurement: one toggle in 10,000 clock cycles is ample
input_activity=1e-4

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
for tool in make yosys openroad sta klayout python3; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done

parent=${work%/}
case "$root/" in
  "$parent"/*) fail "$work holds the project and is not a work folder" ;;
esac
rm -rf "$work"
mkdir -p "$work"
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")

# Yosys's abc can hang on a long TMPDIR
export TMPDIR=/tmp

# The flow's make must not take variables from a make that calls this script
unset MAKEFLAGS MFLAGS MAKELEVEL

# Liberty as the flow reads it
liberty() {
  local files
  files=$("${orfs[@]}" "print-$1" | sed -n "s/^$1: *//p")
  [ "$(wc -w <<< "$files")" -eq 1 ] && [ -f "$files" ] || fail "$1 is not one Liberty file: '$files'"
  echo "$files"
}
slow_lib=$(liberty SLOW_LIB_FILES)
fast_lib=$(liberty FAST_LIB_FILES)
typical_lib=$(liberty TYP_LIB_FILES)

# Flow
start=$SECONDS
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi
flow_seconds=$((SECONDS - start))

results=$work/results/ihp-sg13g2/clare_encoder/base
for file in 6_final.odb 6_final.gds 6_final.v 6_final.spef; do
  [ -s "$results/$file" ] || fail "the flow left no $file"
done

# Timing at the slow and fast corners
export NETLIST=$results/6_final.v SPEF=$results/6_final.spef SDC=$root/flow/clare_encoder.sdc
for corner in slow fast; do
  lib_variable=${corner}_lib
  LIBERTY=${!lib_variable} DERATE_PCT=$derate_pct DERATED_SDC=$work/timing_$corner.sdc \
    sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed, see $work/timing_$corner.log"
done

# Supply current
# This is an estimate from the typical Liberty's power tables on the routed netlist, not a
# simulation. ngspice's d_cosim draws no supply current, so the supply bench cannot see it.
LIBERTY=$typical_lib INPUT_ACTIVITY=$input_activity POWER_JSON=$work/power.json \
  sta -no_init -no_splash -exit "$root/flow/power.tcl" > "$work/power.log" 2>&1 \
  || fail "report_power failed, see $work/power.log"

python3 "$root/flow/figures.py" \
  --drc-report "$work/reports/ihp-sg13g2/clare_encoder/base/5_route_drc.rpt" \
  --route-log "$work/logs/ihp-sg13g2/clare_encoder/base/5_2_route.log" \
  --timing "slow=$work/timing_slow.log" --timing "fast=$work/timing_fast.log" \
  --sdc "slow=$work/timing_slow.sdc" --sdc "fast=$work/timing_fast.sdc" \
  --power "$work/power.json" --power-liberty "$typical_lib"
echo "flow_seconds = $flow_seconds"
