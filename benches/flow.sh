#!/usr/bin/env bash
# Stock OpenROAD flow on the search logic; prints the routed layout's figures from the flow's metrics.
set -euo pipefail
out="${SIGNOFF_DIR:-build}"
mkdir -p "$out"

# The flow's log stays out of stdout, where its "name = value" lines would read as figures.
if ! bash flow/run.sh > "$out/flow_run.log" 2>&1; then
  tail -n 30 "$out/flow_run.log" >&2
  exit 1
fi

python3 - build/flow/logs/ihp-sg13g2/search/base <<'PY'
import json
import math
import sys
from pathlib import Path

logs = Path(sys.argv[1])
figures = [
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
]

# an unconstrained slack comes as 1e30 and gives no figure
missing = 0
for name, file, key in figures:
    try:
        value = float(json.loads((logs / file).read_text())[key])
    except (OSError, ValueError, KeyError, TypeError):
        value = math.nan
    if not math.isfinite(value) or abs(value) >= 1e29:
        print(f"{name}: no usable {key} in {logs / file}", file=sys.stderr)
        missing += 1
    elif name == "route_violations":
        print(f"{name} = {int(value)}")
    else:
        print(f"{name} = {value:.4f}")
sys.exit(1 if missing else 0)
PY
