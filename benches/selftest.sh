#!/usr/bin/env bash
# Self-test bench: the self-checking testbench around the model, in Icarus and in Verilator,
# and the screen that the test's wait makes
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/selftest}
sources=(rtl/picxo_selftest.sv model/picxo_model.sv tests/selftest/picxo_selftest_tb.sv)
top=picxo_selftest_tb
cases=12
screen_sources=(rtl/picxo_selftest.sv model/picxo_model.sv tests/selftest/picxo_screen_tb.sv)
screen_top=picxo_screen_tb

fail() {
  echo "selftest: $*" >&2
  exit 1
}

for tool in iverilog vvp verilator; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
for file in "${sources[@]}" "${screen_sources[@]}"; do
  [ -f "$file" ] || fail "$file is missing"
done
mkdir -p "$work/icarus" "$work/verilator" "$work/screen"

elapsed() {
  awk -v begin="$1" -v end="$EPOCHREALTIME" 'BEGIN { printf "%.1f", end - begin }'
}

# The run must end in its summary line, with one line for every case.
failed_checks() {
  local log=$1 summary found
  summary=$(sed -n 's/^summary: \([0-9][0-9]*\) failed checks in \([0-9][0-9]*\) cases$/\1 \2/p' "$log")
  [ -n "$summary" ] || fail "no summary line in $log"
  found=$(grep -c '^case ' "$log" || true)
  [ "${summary#* }" -eq "$cases" ] && [ "$found" -eq "$cases" ] || fail "$log reports $found of $cases cases"
  echo "${summary% *}"
}

# Icarus
begin=$EPOCHREALTIME
iverilog -g2012 -s "$top" -o "$work/icarus/$top.vvp" "${sources[@]}" >"$work/icarus/build.log" 2>&1 \
  || fail "Icarus build failed, see $work/icarus/build.log"
vvp -n "$work/icarus/$top.vvp" >"$work/icarus/run.log" 2>&1 \
  || fail "Icarus run failed, see $work/icarus/run.log"
icarus_seconds=$(elapsed "$begin")
icarus_failures=$(failed_checks "$work/icarus/run.log")

# Verilator
begin=$EPOCHREALTIME
verilator --binary --timing -j 2 --top-module "$top" -Mdir "$work/verilator" "${sources[@]}" \
  >"$work/verilator/build.log" 2>&1 || fail "Verilator build failed, see $work/verilator/build.log"
verilator_build_seconds=$(elapsed "$begin")
begin=$EPOCHREALTIME
"$work/verilator/V$top" >"$work/verilator/run.log" 2>&1 \
  || fail "Verilator run failed, see $work/verilator/run.log"
verilator_run_seconds=$(elapsed "$begin")
verilator_failures=$(failed_checks "$work/verilator/run.log")

# Screen, in Verilator only: its 37 model parts would take Icarus many minutes.
begin=$EPOCHREALTIME
verilator --binary --timing -j 2 --top-module "$screen_top" -Mdir "$work/screen" "${screen_sources[@]}" \
  >"$work/screen/build.log" 2>&1 || fail "Verilator build of the screen failed, see $work/screen/build.log"
"$work/screen/V$screen_top" >"$work/screen/run.log" 2>&1 \
  || fail "screen run failed, see $work/screen/run.log"
screen_seconds=$(elapsed "$begin")
screen_failures=$(sed -n 's/^summary: \([0-9][0-9]*\) failed checks, screen found after [0-9][0-9]* tck$/\1/p' "$work/screen/run.log")
[ -n "$screen_failures" ] || fail "the screen run did not finish, see $work/screen/run.log"
screen_figures=$(grep -E '^screen_rneg_(test|normal)_ohm = [0-9]+\.[0-9]+$' "$work/screen/run.log" || true)
[ "$(echo "$screen_figures" | grep -c .)" -eq 2 ] || fail "$work/screen/run.log lacks its two screen figures"

sed 's/^case /icarus    /p; d' "$work/icarus/run.log"
sed 's/^case /verilator /p; d' "$work/verilator/run.log"
echo "icarus: $icarus_failures failed checks, build and run $icarus_seconds s"
echo "verilator: $verilator_failures failed checks, build $verilator_build_seconds s, run $verilator_run_seconds s"
sed -n 's/^screen check /screen check /p; s/^reference run /screen reference run /p; s/^screen at /screen at /p' "$work/screen/run.log"
echo "screen: $screen_failures failed checks, build and run $screen_seconds s"
echo "failures = $((icarus_failures + verilator_failures + screen_failures))"
echo "$screen_figures"
