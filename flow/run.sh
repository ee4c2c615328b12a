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
for tool in make yosys openroad klayout python3 iverilog vvp; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

# every run starts from synthesis, so no stale result can be read
rm -rf "$work/orfs"
mkdir -p "$work/orfs"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" NUM_CORES="$cores" \
    >"$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; fail "the flow failed, see flow.log"; }
echo "flow run time $(($(date +%s) - start)) s on $cores cores"

# activity of one steady period of the RTL, read onto the routed netlist
results=$work/orfs/results/sky130hd/prastim_sequencer/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
rm -rf "$work/power"
mkdir -p "$work/power"
iverilog -g2012 -Wall -s sequencer_activity -o "$work/power/activity.vvp" -DFUNCTIONAL -DUNIT_DELAY= \
    "$root/rtl/prastim_sequencer.sv" "$root/flow/sequencer_activity.sv" "$cells/primitives.v" \
    "$cells/sky130_fd_sc_hd.v" || fail "icarus build of the activity bench failed"
(cd "$work/power" && vvp -n activity.vvp) >"$work/power/activity.log" || fail "the activity bench failed"
# Icarus writes the VCD in ps, so the 1 us clock period is given as 1000000
python3 "$root/flow/vcd_activity.py" "$work/power/sequencer_activity.vcd" sequencer_activity.sequencer 1000000 \
    "$work/power/net_activity.tcl" || fail "the activity could not be read"
POWER_RESULTS=$results POWER_ACTIVITY=$work/power/sequencer_activity.vcd POWER_NET_ACTIVITY=$work/power/net_activity.tcl \
    POWER_TYPICAL_LIB=$liberty/sky130_fd_sc_hd__tt_025C_1v80.lib POWER_SLOW_LIB=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib \
    POWER_FIGURES=$work/power/figures.txt openroad -no_init -no_splash -threads 1 -exit "$root/flow/power.tcl" \
    >"$work/power/power.log" 2>&1 || { tail -20 "$work/power/power.log"; fail "the power run failed"; }

python3 - "$work/orfs" "$work/power/figures.txt" <<'PYTHON' || fail "a figure could not be read"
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

# a register without the RTL's activity would be counted at a guessed rate, so the figure is refused
power = {}
for line in Path(sys.argv[2]).read_text().splitlines():
    first, name, value = line.split()
    power[f"{first} {name}"] = float(value)
if power["registers annotated"] != power["registers total"] or power["registers total"] == 0:
    sys.exit(f"registers with RTL activity: {power['registers annotated']:.0f} of {power['registers total']:.0f}")
print(f"registers with RTL activity {power['registers annotated']:.0f} of {power['registers total']:.0f}")
print(f"logic_power_uw = {power['typical power_w'] * 1e6:.2f}")
print(f"logic_power_slow_uw = {power['slow power_w'] * 1e6:.2f}")
PYTHON
