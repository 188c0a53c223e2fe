#!/usr/bin/env bash
# =============================================================================
# block/testbench.sh    compile and run the bus block's testbench
# =============================================================================

# Usage, from the project's root: block/testbench.sh WORK_FOLDER

set -euo pipefail
work="${1:?usage: block/testbench.sh WORK_FOLDER}"
kit="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"

models=(verilog/nq_tbufq_2.v verilog/nq_tinv_1.v verilog/nq_mux2i_1.v "$kit")
for model in "${models[@]}"; do
    [ -f "$model" ] || { echo "bus4_tb: no model $model" >&2; exit 1; }
done

# The kit's models draw one Icarus note for each ifnone path; they go to a
# log, which is printed only when the compile fails.
mkdir -p "$work"
if ! iverilog -g2012 -DDISPLAY_HOLD -s bus4_tb -o "$work/bus4_tb.vvp" \
        block/bus4_tb.v block/bus4.v "${models[@]}" 2> "$work/iverilog.log"; then
    grep -v "sorry: ifnone" "$work/iverilog.log" >&2
    echo "bus4_tb: compile failed" >&2
    exit 1
fi

vvp -n "$work/bus4_tb.vvp"
