#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/sequencer}
mkdir -p "$work"

fail() {
    echo "sequencer: $1" >&2
    exit 1
}

# the clock gate is the kit's own cell, simulated with the kit's functional model
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
[ -f "$cells/sky130_fd_sc_hd.v" ] || fail "no cell models in $cells"
models=(-DFUNCTIONAL -DUNIT_DELAY= "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v")

# the C++ flags are pinned so that no -march option reaches gcc, which miscompiles under
# -march=native on some hosts. The ports short and compl are C++ keywords, which Verilator
# renames to __SYM__short and __SYM__compl with a warning
verilator --cc --exe --build -j 1 -Wall -Wno-SYMRSVDWORD --top-module prastim_sequencer \
    -Mdir "$work/verilator" -o sequencer_bench \
    -CFLAGS "-O1 -I$root/verification" -MAKEFLAGS "OPT_FAST=-O1 OPT_SLOW=-O1 OPT_GLOBAL=-O1" \
    "$root/verification/kit_cells.vlt" "$root/rtl/prastim_sequencer.sv" "${models[@]}" \
    "$root/verification/sequencer_bench.cpp" \
    >"$work/verilator.log" 2>&1 || { tail -20 "$work/verilator.log"; fail "verilator build failed"; }
"$work/verilator/sequencer_bench" | tee "$work/bench.log" || fail "testbench run failed"

iverilog -g2012 -Wall -s sequencer_reset -o "$work/sequencer_reset.vvp" \
    "$root/rtl/prastim_sequencer.sv" "$root/verification/sequencer_reset.sv" "${models[@]}" ||
    fail "icarus build failed"
vvp -n "$work/sequencer_reset.vvp" | tee "$work/reset.log" || fail "reset test run failed"

grep -q '^failures = [0-9][0-9]*$' "$work/bench.log" || fail "no failures figure"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$work/reset.log" || fail "no unknown_outputs figure"
grep -q '^high_in_reset = 0$' "$work/reset.log" || fail "an output was high while rst_n was low"
grep -q '^unknown_gated_clock = 0$' "$work/reset.log" || fail "the gated clock was unknown out of reset"
