#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# trimreg.sh
# Trim decoder through the kit's OpenROAD flow
# ------------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${TRIMREG_WORK:-${SIGNOFF_DIR:-$root/build}/flow}"
: "${FLOW_HOME:?FLOW_HOME is not set, so the OpenROAD flow cannot be found}"
for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "trimreg.sh: $tool is not on PATH" >&2; exit 1; }
done

# stock flow to the routed GDS and the platform's DRC
rm -rf "$work"
mkdir -p "$work"
# two threads, since the flow runs beside the sign-off's simulations
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/trimreg.mk" WORK_HOME="$work" TRIMREG_ROOT="$root"
      NUM_CORES="${NUM_CORES:-2}")
"${flow[@]}" finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; echo "trimreg.sh: the flow stopped, see $work/flow.log" >&2; exit 1; }
"${flow[@]}" drc > "$work/drc.log" 2>&1 || { tail -30 "$work/drc.log" >&2; echo "trimreg.sh: DRC did not run, see $work/drc.log" >&2; exit 1; }

results="$work/results/ihp-sg13g2/trimreg/base"
reports="$work/reports/ihp-sg13g2/trimreg/base"
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" "$reports/6_drc.lyrdb" "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || { echo "trimreg.sh: $file is missing" >&2; exit 1; }
done

# worst slack at each corner, on the routed design with its parasitics
TRIMREG_ODB="$results/6_final.odb" TRIMREG_SDC="$results/6_final.sdc" TRIMREG_SPEF="$results/6_final.spef" \
  openroad -exit -no_init "$root/flow/trimreg_report.tcl" > "$work/report.log" 2>&1 \
  || { cat "$work/report.log" >&2; echo "trimreg.sh: the timing report failed" >&2; exit 1; }
grep -E '^(setup|hold)_slack_(slow|fast)_ns = |^(cell|die)_area_um2 = ' "$work/report.log"

# detailed router's violations, and the DRC deck's count
echo "route_violations = $(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)"
python3 "$root/flow/drc_count.py" "$reports/6_drc.lyrdb"
