#!/usr/bin/env bash
# Self-test through the ORFS flow on sky130hd, with its three figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/flow}
design=sky130hd/picxo_selftest/base

# Inputs
for path in "$flow_home/Makefile" "$root/flow/config.mk" "$root/rtl/picxo_selftest.sv"; do
  [[ -f $path ]] || { echo "flow.sh: missing $path" >&2; exit 1; }
done
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib ]] || {
  echo "flow.sh: PDK_ROOT does not hold sky130A" >&2; exit 1; }

# A fresh run, because ORFS rebuilds only on changed RTL. WORK_HOME must be
# absolute, or make would resolve it inside the flow's own tree.
mkdir -p "$work"
work=$(cd "$work" && pwd)
for folder in logs objects reports results; do
  rm -rf "${work:?}/$folder/$design"
done

log=$work/flow.log
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" >"$log" 2>&1; then
  tail -n 40 "$log" >&2
  echo "flow.sh: the flow failed, see $log" >&2
  exit 1
fi

# setup_slack_ns and hold_slack_ns come from the finish metrics
# (logs/.../6_report.json), which flow/corner_slack.tcl adds at the slow and
# at the fast corner on the extracted final layout. route_violations is the
# detailed router's last count (logs/.../5_2_route.json).
python3 - "$work/logs/$design" <<'PY'
import json
import math
import sys
from pathlib import Path

logs = Path(sys.argv[1])
figures = [
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws__corner:slow", float),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws__corner:fast", float),
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors", int),
]
lines = []
for name, file, key, kind in figures:
    try:
        value = json.loads((logs / file).read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"flow.sh: no {key} in {logs / file}: {error!r}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"flow.sh: {key} in {logs / file} is {value!r}")
    if kind is float and abs(value) > 1e6:
        sys.exit(f"flow.sh: {key} is {value!r}, so no path was timed at that corner")
    if kind is int and value != int(value):
        sys.exit(f"flow.sh: {key} in {logs / file} is not a count: {value!r}")
    lines.append(f"{name} = {value:.4f}" if kind is float else f"{name} = {int(value)}")
print("\n".join(lines))
PY
