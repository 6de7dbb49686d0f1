#!/usr/bin/env bash
set -euo pipefail

if [ "$#" -ne 1 ]; then
  echo "usage: flow/run.sh OUTPUT_FOLDER" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# output stays out of the flow's install and out of the sources
case "$out/" in
  "$flow_home"/*) echo "flow: $out is inside $flow_home" >&2; exit 2 ;;
  "$root/build/"*) ;;
  "$root"/*) echo "flow: $out is in the repository outside build/" >&2; exit 2 ;;
esac

for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
test -f "$flow_home/Makefile" || { echo "flow: no OpenROAD-flow-scripts in $flow_home" >&2; exit 1; }

start=$(date +%s)

# stock flow
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects"
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
     FLOW_HOME="$flow_home" NUM_CORES=1 > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $out/flow.log" >&2
  exit 1
fi

results=$out/results/ihp-sg13g2/pga_seq/base
reports=$out/reports/ihp-sg13g2/pga_seq/base
logs=$out/logs/ihp-sg13g2/pga_seq/base

# sign-off timing, one library at a time
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  if ! FLOW_LIBERTY="$liberty/sg13g2_stdcell_$corner.lib" FLOW_RESULTS="$results" \
       FLOW_SDC="$root/flow/constraint.sdc" \
       openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
       > "$out/timing_$corner.log" 2>&1; then
    tail -n 20 "$out/timing_$corner.log" >&2
    echo "flow: timing at $corner failed" >&2
    exit 1
  fi
done

cd "$root"
python3 -m flow.netlist check "$results/6_final.v" --clock clk --gate sg13g2_lgcp_1 --pin CLK
python3 -m flow.figures \
  --timing "slow=$out/timing_slow_1p08V_125C.log" "fast=$out/timing_fast_1p32V_m40C.log" \
  --drc "$reports/5_route_drc.rpt" --route-metrics "$logs/5_2_route.json"

cells=$(python3 -m flow.netlist count "$results/6_final.v")
echo "flow: $cells cells, run time $(( $(date +%s) - start )) s"
