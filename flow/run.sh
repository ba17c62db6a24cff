#!/usr/bin/env bash
# ==============================================================================
# run.sh  dapra_ctrl through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/dapra_ctrl/base
reports=$work/reports/sky130hd/dapra_ctrl/base
logs=$work/logs/sky130hd/dapra_ctrl/base
liberty=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane

fail() {
  echo "flow: $*" >&2
  exit 1
}

for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool is not on PATH"
done
[ -d "${FLOW_HOME:?}/platforms/sky130hd" ] || fail "no sky130hd platform under $FLOW_HOME"

rm -rf "$work"
mkdir -p "$work"

# ---- synthesis to the final layout -------------------------------------------
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     DAPRA_ROOT="$root" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the stock flow failed, see $work/flow.log"
fi

# ---- final timing, one corner a session --------------------------------------
for corner in slow fast; do
  case $corner in
    slow) lib=sky130_fd_sc_hd__ss_100C_1v60.lib rc=max ;;
    fast) lib=sky130_fd_sc_hd__ff_n40C_1v95.lib rc=min ;;
  esac
  if ! FLOW_RESULTS="$results" FLOW_LIBERTY="$liberty/$lib" FLOW_SDC="$root/flow/constraint.sdc" \
       FLOW_RCX_RULES="$rules/rules.openrcx.sky130A.$rc.calibre" FLOW_SPEF="$work/final_$corner.spef" \
       openroad -no_init -no_splash -exit -threads 2 "$root/flow/timing.tcl" \
       > "$work/timing_$corner.log" 2>&1; then
    tail -n 20 "$work/timing_$corner.log" >&2
    fail "final timing at $corner failed, see $work/timing_$corner.log"
  fi
done

# ---- figures -----------------------------------------------------------------
# Every figure must be read from its report, or the run fails.
python3 - "$reports" "$logs" "$work" <<'EOF'
import json
import re
import sys
from pathlib import Path

reports, logs, work = (Path(p) for p in sys.argv[1:])

def fail(message):
    sys.exit(f"flow: {message}")

def metric(name, key):
    path = logs / name
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        fail(f"cannot read {key} from {path}: {error}")
    if not isinstance(value, (int, float)) or value < 0:
        fail(f"{key} in {path} is {value!r}")
    return int(value)

def figure(corner, name):
    path = work / f"timing_{corner}.log"
    found = re.findall(rf"^{name} = (-?\d+(?:\.\d+)?)$", path.read_text(), re.M)
    if len(found) != 1:
        fail(f"cannot read {name} from {path}")
    return float(found[0])

# routing DRC, as the router reports it and as its metric
drc_report = reports / "5_route_drc.rpt"
if not drc_report.is_file():
    fail(f"no routing DRC report {drc_report}")
drc = max(drc_report.read_text().count("violation type:"),
          metric("5_2_route.json", "detailedroute__route__drc_errors"))

antenna = metric("5_2_route.json", "detailedroute__antenna__violating__nets")

open_nets = max(int(figure(corner, "open_nets")) for corner in ("slow", "fast"))

for corner in ("slow", "fast"):
    if figure(corner, "constraint_problems") != 0:
        fail(f"check_setup found unconstrained or unclocked paths at {corner}")

setup = min(figure(corner, "setup_slack_ns") for corner in ("slow", "fast"))
hold = min(figure(corner, "hold_slack_ns") for corner in ("slow", "fast"))

print(f"violations = {drc + antenna + open_nets}")
print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
EOF
