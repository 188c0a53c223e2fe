#!/usr/bin/env bash
# =============================================================================
# block/testbench.sh    compile and run the bus block's testbench
# =============================================================================

# Usage, from the project's root: block/testbench.sh WORK_FOLDER

set -euo pipefail
work="${1:?usage: block/testbench.sh WORK_FOLDER}"
kit="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"

# one model for each nq cell that the netlist uses, and the kit's
cells=$(sed -n 's/^ *\(nq_[a-z0-9_]*\) .*/\1/p' block/bus4.v | sort -u)
models=()
for cell in $cells; do
    models+=("verilog/$cell.v")
done
models+=("$kit")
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
