#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# trimreg.sh
# Trim decoder testbench under Icarus
# ------------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$work"
command -v iverilog >/dev/null || { echo "tb/trimreg.sh: iverilog is not on PATH" >&2; exit 1; }

iverilog -g2012 -Wall -o "$work/trimreg_tb" "$root/rtl/trimreg.sv" "$root/tb/trimreg_tb.sv" \
  > "$work/iverilog.log" 2>&1 || { cat "$work/iverilog.log" >&2; exit 1; }
vvp -n "$work/trimreg_tb" > "$work/vvp.log" 2>&1 || { cat "$work/vvp.log" >&2; exit 1; }
grep '^FAIL' "$work/vvp.log" || true

# both figures must be there, or the run did not finish
checks=$(sed -n 's/^trimreg checks = \([0-9][0-9]*\)$/\1/p' "$work/vvp.log")
failures=$(sed -n 's/^trimreg failures = \([0-9][0-9]*\)$/\1/p' "$work/vvp.log")
[ -n "$checks" ] && [ -n "$failures" ] || { echo "tb/trimreg.sh: the testbench printed no result" >&2; exit 1; }
echo "checks = $checks"
echo "failures = $failures"
