#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
cores=${FLOW_CORES:-2}

fail() {
    echo "flow: $1" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not point at the flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT holds no sky130A"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

# every run starts from synthesis, so no stale result can be read
rm -rf "$work/orfs"
mkdir -p "$work/orfs"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" NUM_CORES="$cores" \
    >"$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; fail "the flow failed, see flow.log"; }
echo "flow run time $(($(date +%s) - start)) s on $cores cores"

python3 - "$work/orfs" <<'PYTHON' || fail "a figure could not be read"
import json
import math
import sys
from pathlib import Path

run = Path(sys.argv[1])
logs = run / "logs/sky130hd/prastim_sequencer/base"
reports = run / "reports/sky130hd/prastim_sequencer/base"

figures = {}
for line in (reports / "6_figures.txt").read_text().splitlines():
    corner, name, value = line.split()
    figures.setdefault(corner, {})[name] = float(value)
if sorted(figures) != ["fast", "slow"]:
    sys.exit(f"corners in 6_figures.txt: {sorted(figures)}")

# an unconstrained design reports a slack of about 1e30
for corner, values in figures.items():
    for name in ("setup_slack_ns", "hold_slack_ns", "power_w"):
        value = values[name]
        if not math.isfinite(value) or abs(value) > 1e6:
            sys.exit(f"{corner} {name} is {value}")
    print(f"corner {corner}: setup slack {values['setup_slack_ns']:.3f} ns, "
          f"hold slack {values['hold_slack_ns']:.3f} ns, power {values['power_w'] * 1e6:.2f} uW")

route = json.loads((logs / "5_2_route.json").read_text())
final = json.loads((logs / "6_report.json").read_text())
print(f"route_violations = {int(route['detailedroute__route__drc_errors'])}")
print(f"setup_slack_ns = {min(v['setup_slack_ns'] for v in figures.values()):.3f}")
print(f"hold_slack_ns = {min(v['hold_slack_ns'] for v in figures.values()):.3f}")
print(f"area_um2 = {final['finish__design__instance__area__stdcell']:.1f}")
print(f"die_area_um2 = {final['finish__design__die__area']:.1f}")
print(f"power_uw = {figures['slow']['power_w'] * 1e6:.2f}")
PYTHON
