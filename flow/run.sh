#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PDK=ihp-sg13g2
export TMPDIR=/tmp
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2"
WORK="$PWD/build/flow"
RESULTS="$WORK/results/ihp-sg13g2/beam_sequencer/base"
STA="$WORK/sta"

for tool in yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
test -f "$FLOW_HOME/Makefile" || { echo "flow: no ORFS flow at $FLOW_HOME" >&2; exit 1; }

# A fresh work area every run, so that no stale result stands in for a failed step.
rm -rf "$WORK"
mkdir -p "$STA"

# SYNTHESIS TO DETAILED ROUTING
# The flow must not join the job server of a make that started this script, whose parallel jobs break
# the order of its floorplan steps.
unset MAKEFLAGS MFLAGS MAKELEVEL
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$WORK" route > "$WORK/flow.log" 2>&1; then
  tail -n 40 "$WORK/flow.log"
  echo "flow: the ORFS flow failed, see $WORK/flow.log" >&2
  exit 1
fi

# EXTRACTION
ROUTED_DB="$RESULTS/5_route.odb" RCX_RULES="$PLATFORM_DIR/rcx_patterns.rules" SPEF_FILE="$STA/beam_sequencer.spef" \
  openroad -no_init -exit -threads 1 flow/extract.tcl > "$STA/extract.log" 2>&1 \
  || { tail -n 20 "$STA/extract.log"; exit 1; }

# STATIC TIMING, ONE CORNER A SESSION
declare -A liberty=(
  [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
  [typical]=sg13g2_stdcell_typ_1p20V_25C.lib
)
for corner in slow fast typical; do
  LIBERTY="$PLATFORM_DIR/lib/${liberty[$corner]}" ROUTED_DB="$RESULTS/5_route.odb" SPEF_FILE="$STA/beam_sequencer.spef" \
    SDC_FILE=flow/beam_sequencer.sdc openroad -no_init -exit -threads 1 flow/sta.tcl > "$STA/$corner.log" 2>&1 \
    || { tail -n 20 "$STA/$corner.log"; exit 1; }
done

# FIGURES
python3 flow/figures.py --slow "$STA/slow.log" --fast "$STA/fast.log" --typical "$STA/typical.log" \
  --route-log "$WORK/logs/ihp-sg13g2/beam_sequencer/base/5_2_route.log" \
  --drc-report "$WORK/reports/ihp-sg13g2/beam_sequencer/base/5_route_drc.rpt"
