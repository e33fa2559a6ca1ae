#!/bin/sh
# ==============================================================================
# run.sh              the logic through the stock OpenROAD flow (make flow)
# ==============================================================================
# Runs OpenROAD-flow-scripts' own Makefile on flow/config.mk from a clean build/flow, on
# nproc cores up to 8, and writes the flow's wall and CPU time to build/flow/time.txt.

set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
# The cores this process may use, up to 8. OMP_NUM_THREADS, which signoff sets to 1 for its
# benches, is left out of the count and out of the flow.
unset OMP_NUM_THREADS OMP_THREAD_LIMIT
cores=$(nproc)
[ "$cores" -gt 8 ] && cores=8

rm -rf "$work"
mkdir -p "$work"
git -C "$root" describe --always --dirty > "$work/commit" 2>/dev/null || echo unknown > "$work/commit"
echo "flow: hayline_logic on sky130hd, $cores cores, log in $work/flow.log" >&2

# Yosys's abc hangs where TMPDIR is long ('signoff help closing')
if ! TMPDIR=/tmp /usr/bin/time -f "wall_s = %e\nuser_s = %U\nsystem_s = %S" -o "$work/time.txt" \
     make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" NUM_CORES="$cores" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the flow failed; see $work/flow.log" >&2
  exit 1
fi
cat "$work/time.txt" >&2
