#!/usr/bin/env bash
# Phase generator logic bench

set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1
out=${SIGNOFF_DIR:-build/logic}
sources=(rtl/phase_gen.sv model/frontend_model.sv rtl/tb/phase_gen_tb.sv)

fail() {
    echo "logic_bench: $*" >&2
    exit 1
}

# Check tools and sources
command -v verilator > /dev/null || fail "verilator not found"
for source in "${sources[@]}"; do
    [[ -f $source ]] || fail "missing $source"
done
mkdir -p "$out" || fail "cannot make $out"

# Build with Verilator
echo "logic_bench: building in $out" >&2
rm -rf "$out/obj_dir"
if ! verilator --binary --timing --timescale 1ns/1ps -Wno-fatal --top-module phase_gen_tb \
        --build-jobs 2 -Mdir "$out/obj_dir" -o phase_gen_tb "${sources[@]}" > "$out/build.log" 2>&1; then
    tail -n 20 "$out/build.log" >&2
    fail "build failed, see $out/build.log"
fi
[[ -x $out/obj_dir/phase_gen_tb ]] || fail "no executable after the build"

# Run, passing plusargs such as +model_params=PATH through
# The count goes to stdout once, after it has been checked, so the copy in
# the progress stream is dropped.
echo "logic_bench: running" >&2
"$out/obj_dir/phase_gen_tb" +verilator+seed+1 "$@" 2>&1 | tee "$out/run.log" | sed '/^failures = /d' >&2
status=${PIPESTATUS[0]}
((status == 0)) || fail "simulation exited with status $status, see $out/run.log"

# Check the failures line
count=$(grep -c '^failures = ' "$out/run.log")
((count == 1)) || fail "expected one failures line in $out/run.log, found $count"
line=$(grep '^failures = ' "$out/run.log")
[[ $line =~ ^failures\ =\ ([0-9]+)$ ]] || fail "garbled line: $line"
echo "failures = ${BASH_REMATCH[1]}"
