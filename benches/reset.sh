#!/usr/bin/env bash
# Reset test of the self-test logic in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/selftest/reset}
sources=(rtl/picxo_selftest.sv tests/selftest/picxo_selftest_reset_tb.sv)
top=picxo_selftest_reset_tb

fail() {
  echo "reset: $*" >&2
  exit 1
}

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
for file in "${sources[@]}"; do
  [ -f "$file" ] || fail "$file is missing"
done
mkdir -p "$work"

iverilog -g2012 -s "$top" -o "$work/$top.vvp" "${sources[@]}" >"$work/build.log" 2>&1 \
  || fail "Icarus build failed, see $work/build.log"
vvp -n "$work/$top.vvp" >"$work/run.log" 2>&1 || fail "Icarus run failed, see $work/run.log"

# A run that stops short of its summary has failed.
unknown=$(sed -n 's/^summary: \([0-9][0-9]*\) unknown outputs in 5 scenarios$/\1/p' "$work/run.log")
[ -n "$unknown" ] || fail "no summary of 5 scenarios in $work/run.log"

sed -n 's/^scenario /scenario /p' "$work/run.log"
echo "unknown_outputs = $unknown"
