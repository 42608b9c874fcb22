#!/usr/bin/env bash
# Stock ORFS flow for fujim_seq on sky130hd, then its setup, hold and routing figures.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
mkdir -p "$out"
cd "$out"
rm -rf logs objects reports results flow.log sta_*.log ./*.spef

# flow from a clean start, one thread, every output under $out
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
    NUM_CORES=1 finish > flow.log 2>&1 || { tail -n 40 flow.log; echo "flow failed, log in $out/flow.log"; exit 1; }

# each corner alone on the final layout, with its own extraction
base=sky130hd/fujim_seq/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
for corner in "slow ss_100C_1v60 max" "fast ff_n40C_1v95 min"; do
    set -- $corner
    FLOW_ODB=results/$base/6_final.odb FLOW_SDC=$root/flow/constraint.sdc CORNER_LIB=${lib}__$2.lib \
        CORNER_RCX=$rules.$3.calibre openroad -exit -no_init -threads 1 "$root/flow/slack.tcl" > sta_$1.log 2>&1 \
        || { tail -n 20 sta_$1.log; exit 1; }
done

cd "$root"
python3 -m fujim.flow_report "$out/sta_slow.log" "$out/sta_fast.log" \
    "$out/logs/$base/5_2_route.json" "$out/reports/$base/5_route_drc.rpt"
