#!/usr/bin/env bash
# Sequencer bench and reset test in Icarus
# Usage: scripts/seq_bench.sh MODEL (from the project's root); works in $SIGNOFF_DIR or build/seq_bench
set -euo pipefail
model=${1:?usage: scripts/seq_bench.sh MODEL}
work=${SIGNOFF_DIR:-build/seq_bench}
mkdir -p "$work"

# fetch one "name = integer" line from a log, or stop
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -cE "^$name = [0-9]+$" "$log" || true)
    if [ "$lines" != 1 ]; then
        echo "seq_bench: $lines lines of $name in $log, expected one" >&2
        exit 1
    fi
}

# read tt's trim code, because the model's defaults are typical
trim=$(tclsh /dev/stdin <<'EOF'
source benches/model_vs_column.tcl
puts [trim_code trim/codes.sp 0]
EOF
)
echo "seq_bench: TRIM = $trim, the tt code of trim/codes.sp"

# bench around the model
echo "seq_bench: compiling benches/seq_bench.sv with $model"
iverilog -g2012 -Wall -o "$work/seq_bench.vvp" -s seq_bench -P seq_bench.TRIM="$trim" \
    benches/seq_bench.sv "$model" rtl/seq.sv
vvp -n "$work/seq_bench.vvp" | tee "$work/seq_bench.log"
figure failures "$work/seq_bench.log"

# reset test on the sequencer alone
echo "seq_bench: compiling benches/seq_reset.sv"
iverilog -g2012 -Wall -o "$work/seq_reset.vvp" -s seq_reset benches/seq_reset.sv rtl/seq.sv
vvp -n "$work/seq_reset.vvp" | tee "$work/seq_reset.log"
figure unknown_outputs "$work/seq_reset.log"
