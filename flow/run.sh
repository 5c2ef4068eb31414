#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  stock OpenROAD flow on the sequencer, with its figures
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/alt3lvl_seq/base
reports=$work/reports/sky130hd/alt3lvl_seq/base
logs=$work/logs/sky130hd/alt3lvl_seq/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Flow
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  SEQ_ROOT="$root" \
  NUM_CORES="$(nproc)" \
  finish >"$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "the OpenROAD flow failed, log in $work/flow.log" >&2
  exit 1
}

# Each corner in a session of its own
corner() {
  SEQ_RESULTS=$results SEQ_SDC=$root/flow/alt3lvl_seq.sdc SEQ_LIB=$libs/$2 \
    openroad -no_init -no_splash -exit "$root/flow/corner.tcl" >"$work/corner_$1.log" 2>&1 || {
    echo "timing at the $1 corner failed, log in $work/corner_$1.log" >&2
    exit 1
  }
  python3 "$root/flow/figures.py" corner "$1" "$work/corner_$1.log"
}

corner slow sky130_fd_sc_hd__ss_100C_1v60.lib
corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib
python3 "$root/flow/figures.py" route "$reports/5_route_drc.rpt" "$logs/5_2_route.log"
python3 "$root/flow/figures.py" power "$reports/6_finish.rpt"
