#!/usr/bin/env bash
# seq_flow: the wake-up sequencer (rtl/wakeseq.sv) through the kit's stock OpenROAD-flow-scripts flow, RTL to a
# routed layout, repaired and timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a
# 5 % derate (flow/config.mk, flow/constraint.sdc, flow/tracks.tcl). From the project's root:
#     bash flow/seq_flow.sh RUN_FOLDER        (signoff sets SIGNOFF_DIR instead)
# Ends with setup_slack_ns, hold_slack_ns and route_violations; exits non-zero if the flow fails or a figure
# can't be read.
set -euo pipefail
work=${SIGNOFF_DIR:-${1:?usage: bash flow/seq_flow.sh RUN_FOLDER}}
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
[ -f flow/config.mk ] || { echo "seq_flow: run from the project's root" >&2; exit 1; }
mkdir -p "$work" && work=$(cd "$work" && pwd)
sub=ihp-sg13g2/wakeseq/base
for d in logs reports results objects; do rm -rf "${work:?}/$d/$sub"; done   # every run starts afresh

start=$SECONDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
     > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"; echo "seq_flow: the flow failed (flow.log)" >&2; exit 1
fi
echo "seq_flow: flow done in $((SECONDS - start)) s, log $work/flow.log"

python3 - "$work/logs/$sub" "$work/results/$sub" <<'PY'
import json, math, re, sys
logs, results = sys.argv[1:]
def fail(why):
    sys.exit(f"seq_flow: {why}")
def read(path):
    try:
        return open(path).read()
    except OSError as e:
        fail(f"can't read {path}: {e.strerror}")
def figure(path, key):
    try:
        value = json.loads(read(path))[key]
    except (ValueError, KeyError) as e:
        fail(f"no {key} in {path}: {e!r}")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{key} in {path} is not a number: {value!r}")
    return value
# The final timing (6_report: routed design, OpenRCX parasitics) must come from one session holding both Liberty
# corners, so that its worst slacks are the worst over both; and the SDC it timed must still carry the derate.
report = read(f"{logs}/6_report.log")
for corner in ("slow", "fast"):
    if not re.search(rf"read_liberty -corner {corner} \S+", report):
        fail(f"6_report.log read no {corner} Liberty")
if "OpenRCX is not enabled" in report or "[INFO RCX-0040]" not in report:
    fail("6_report.log extracted no parasitics (OpenRCX)")
sdc = read(f"{results}/6_final.sdc")
for derate in ("-early 0.9500", "-late 1.0500"):
    if f"set_timing_derate {derate}" not in sdc:
        fail(f"6_final.sdc lost set_timing_derate {derate}")
# Worst setup (with recovery and max_delay) and hold slack of the routed design over both corners: the metrics of
# the flow's final report (report_worst_slack_metric in 6_report), in ns.
setup = figure(f"{logs}/6_report.json", "finish__timing__setup__ws")
hold = figure(f"{logs}/6_report.json", "finish__timing__hold__ws")
cells = figure(f"{logs}/6_report.json", "finish__design__instance__count__stdcell")
# Detailed-route DRC violations after the router's last iteration (5_2_route metrics).
drc = figure(f"{logs}/5_2_route.json", "detailedroute__route__drc_errors")
if drc != int(drc) or drc < 0:
    fail(f"detailedroute__route__drc_errors is not a count: {drc}")
print(f"seq_flow: {cells} standard cells besides fillers, corners slow and fast")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"route_violations = {int(drc)}")
PY
