#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/sequencer/base

# FLOW
# A stale result must never be read, so every run starts empty.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish drc > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log"
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
}

# KIT DRC
# The flow's own deck leaves out the front-end rules, so the kit's whole
# deck checks the final layout too.
klayout -b -rd input="$results/6_final.gds" -rd top_cell=sequencer \
  -rd report="$work/kit_drc.lyrdb" -rd feol=true -rd beol=true -rd offgrid=true -rd thr=1 \
  -r "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" > "$work/kit_drc.log" 2>&1

# TIMING
for corner in slow fast; do
  case $corner in
    slow) lib=ss_n40C_1v28 ;;
    fast) lib=ff_100C_1v65 ;;
  esac
  LIBERTY=$liberty/sky130_fd_sc_hd__$lib.lib RESULTS=$results SDC=$root/flow/constraint.sdc \
    sta -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1
done

# FIGURES
python3 "$root/tools/flow.py" "$work"
