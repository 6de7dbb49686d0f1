#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
stdcell=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
design=("$root/logic/pga_seq.sv" "$root/build/sim/sg13g2_lgcp_1.v" "$stdcell/sg13g2_udp.v")

cd "${SIGNOFF_DIR:?}"

# compile and run one testbench, its output kept in NAME.log
run() {
    local name=$1 top=$2
    iverilog -g2012 -gspecify -s "$top" -o "$name.vvp" "$root/logic/$top.sv" "${design[@]}"
    vvp -n "$name.vvp" > "$name.log"
    cat "$name.log"
}

# the one value printed under a name, or an error
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
        echo "error: $log holds no single $name" >&2
        exit 1
    fi
    echo "${lines##* = }"
}

run bench pga_seq_tb
run reset pga_seq_reset_tb

# every figure present, and neither testbench idle
failures=$(figure failures bench.log)
checks=$(figure checks bench.log)
unknowns=$(figure reset_unknowns reset.log)
reset_checks=$(figure reset_checks reset.log)
if [ "$checks" -eq 0 ] || [ "$reset_checks" -eq 0 ]; then
    echo "error: a testbench made no check" >&2
    exit 1
fi
