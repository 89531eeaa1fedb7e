#!/usr/bin/env bash
# ============================================================================
# run_gen.sh  Build and run the pulse generator benches
# ============================================================================

set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/gen}
mkdir -p "$out" && out=$(cd "$out" && pwd) || exit 1
cd "$root" || exit 1

table=rtl/pulsegen_table.sv
rtl=rtl/pulsegen.sv
reference=tb/pulsegen_reference.sv
shown='^(case|checked|mismatch|lane|bad|failures|x_after_reset) '

fail() {
  echo "run_gen: $*" >&2
  exit 1
}

for tool in verilator iverilog vvp; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done

# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------

# The bench simulates for about two seconds, so its C++ is compiled without
# optimization, which takes a quarter of the CPU time of the default build.
rm -rf "$out/bench" "$out/reset.vvp"
verilator --binary --timing --timescale 1ps/1fs --top-module pulsegen_tb \
  --Mdir "$out/bench" -o pulsegen_tb --build-jobs 2 -Wno-fatal \
  -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
  -y model +libext+.sv "$table" "$rtl" "$reference" tb/pulsegen_tb.sv \
  > "$out/bench_build.log" 2>&1 \
  || { tail -n 20 "$out/bench_build.log" >&2; fail "the logic bench did not build"; }

iverilog -g2012 -s pulsegen_reset_tb -o "$out/reset.vvp" \
  "$table" "$rtl" "$reference" tb/pulsegen_reset_tb.sv \
  > "$out/reset_build.log" 2>&1 \
  || { tail -n 20 "$out/reset_build.log" >&2; fail "the reset test did not build"; }

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# A bench that finishes with mismatches exits non-zero and still prints its
# figure. That is a result, so the script exits 0 and leaves the verdict to
# the figure. A crash, a missing figure or a figure that disagrees with the
# exit code is not.
judge() {
  local name=$1 figure=$2 log=$3 status=$4 lines value
  grep -E "$shown" "$log"
  lines=$(grep -cE "^$figure = [0-9]+$" "$log")
  [ "$lines" -eq 1 ] || fail "$name printed $lines lines '$figure = N', see $log"
  value=$(sed -nE "s/^$figure = ([0-9]+)$/\1/p" "$log")
  if [ "$status" -ne 0 ] && [ "$value" -eq 0 ]; then
    fail "$name exited with $status, see $log"
  fi
  if [ "$status" -eq 0 ] && [ "$value" -ne 0 ]; then
    fail "$name exited with 0 after $figure = $value"
  fi
}

"$out/bench/pulsegen_tb" > "$out/bench.log" 2>&1
bench_status=$?
vvp -n "$out/reset.vvp" > "$out/reset.log" 2>&1
reset_status=$?

judge "the logic bench" failures "$out/bench.log" "$bench_status"
judge "the reset test" x_after_reset "$out/reset.log" "$reset_status"
exit 0
