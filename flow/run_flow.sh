#!/bin/sh
# Standard output carries the three figures alone, and the flow's own output
# goes to build/flow/flow.log. A missing report or metric exits 1.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
log="$work/flow.log"

# stale results must never be read
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$log"
mkdir -p "$work"

# abc hangs on a long TMPDIR
export TMPDIR=/tmp
export PROJECT_ROOT="$root"
: "${PDK_ROOT:?PDK_ROOT is not set}"
cores=$(nproc)
[ "$cores" -gt 4 ] && cores=4

cd "$work" || exit 1
if ! make -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="${NUM_CORES:-$cores}" > "$log" 2>&1; then
    tail -n 40 "$log" >&2
    echo "run_flow.sh: the flow failed, see build/flow/flow.log" >&2
    exit 1
fi

exec python3 - "$work" <<'PY'
import json, math, re, sys
from pathlib import Path

work = Path(sys.argv[1])
logs = work / "logs/sky130hd/ebetrace_ctrl/base"
reports = work / "reports/sky130hd/ebetrace_ctrl/base"


def fail(message):
    sys.exit(f"run_flow.sh: {message}")


def metrics(name):
    try:
        return json.loads((logs / name).read_text())
    except (OSError, ValueError) as error:
        fail(f"cannot read {name}: {error}")


def number(table, key, source):
    value = table.get(key)
    if not isinstance(value, (int, float)) or not math.isfinite(value) or abs(value) > 1e6:
        fail(f"{source} has no usable {key} ({value!r})")
    return value


route = metrics("5_2_route.json")
final = metrics("6_report.json")

# slack over both corners, derated by the SDC
setup = number(final, "finish__timing__setup__ws", "6_report.json")
hold = number(final, "finish__timing__hold__ws", "6_report.json")

# the router's own count must agree with its report
try:
    drc_report = (reports / "5_route_drc.rpt").read_text()
except OSError as error:
    fail(f"cannot read 5_route_drc.rpt: {error}")
drc = int(number(route, "detailedroute__route__drc_errors", "5_2_route.json"))
listed = len(re.findall(r"^\s*violation type", drc_report, re.M))
if listed != drc:
    fail(f"5_route_drc.rpt lists {listed} violations, the router counted {drc}")

counts = {"routing DRC": drc}
for key in ("detailedroute__antenna__violating__nets",
            "detailedroute__antenna__violating__pins"):
    counts[key] = int(number(route, key, "5_2_route.json"))
for key in ("finish__timing__drv__max_slew",
            "finish__timing__drv__max_cap",
            "finish__timing__drv__max_fanout",
            "finish__timing__drv__setup_violation_count",
            "finish__timing__drv__hold_violation_count"):
    counts[key] = int(number(final, key, "6_report.json"))

for key, value in counts.items():
    print(f"{key}: {value}", file=sys.stderr)
print(f"cells: {number(final, 'finish__design__instance__count__stdcell', '6_report.json')}, "
      f"area: {number(final, 'finish__design__instance__area__stdcell', '6_report.json'):.1f} um2",
      file=sys.stderr)

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"violations = {sum(counts.values())}")
PY
