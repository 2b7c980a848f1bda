#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$root/build/seq_flow
metrics=$work/logs/ihp-sg13g2/maecid_seq/base
rm -rf "$work"
mkdir -p "$work"

# the kit's stock ORFS flow up to the routed, filled GDS; its make lvs fails as installed on this
# machine, so it is left out
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" MAECID_ROOT="$root" finish \
    > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; echo "seq_flow: the flow stopped" >&2; exit 1; }

python3 - "$metrics" <<'PY'
import json, pathlib, sys

folder = pathlib.Path(sys.argv[1])
figures = {}
for stage in ("5_2_route", "6_report"):
    figures.update(json.loads((folder / f"{stage}.json").read_text()))

# the router's rule and antenna violations, and slew, capacitance and fanout misses
counts = [
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
]
violations = sum(int(figures[name]) for name in counts)
print(f"violations = {violations}")

# worst of the slow and fast corners together, on the parasitics extracted after routing
print(f"setup_slack_ns = {figures['finish__timing__setup__ws']:.4f}")
print(f"hold_slack_ns = {figures['finish__timing__hold__ws']:.4f}")
PY
