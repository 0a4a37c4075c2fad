#!/bin/bash
# Phase generator reset test in Icarus

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/reset}")
image=$work/phase_gen_reset_tb.vvp
log=$work/reset.log

say() { echo "reset_bench: $*" >&2; }
fail() { say "$*"; exit 1; }

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
mkdir -p "$work"
rm -f "$image" "$log"

# Compile the bench ahead of the design, so that its timescale covers both
say "compiling in $work"
iverilog -g2012 -Wall -Wno-timescale -o "$image" -s phase_gen_reset_tb \
    "$root/rtl/tb/phase_gen_reset_tb.sv" "$root/rtl/phase_gen.sv" 2> "$work/compile.log" \
    || { cat "$work/compile.log" >&2; fail "compilation failed"; }
[ -s "$work/compile.log" ] && cat "$work/compile.log" >&2

# Simulate, keeping the bench's progress off standard output
say "simulating"
status=0
vvp -n "$image" > "$log" 2>&1 || status=$?
grep -v '^unknowns = ' "$log" >&2 || true
[ "$status" -eq 0 ] || fail "vvp stopped with status $status"

# Pass on exactly one figure
figures=$(grep -c '^unknowns = [0-9][0-9]*$' "$log" || true)
[ "$figures" -eq 1 ] || fail "expected one 'unknowns = N' line in $log, found $figures"
grep '^unknowns = ' "$log"
