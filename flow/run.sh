#!/usr/bin/env bash
# ringclock_seq through the sky130hd flow
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh OUTPUT_FOLDER" >&2
  exit 2
fi

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$(realpath -m "$1")
work=$out/work
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
seed=42
cores=1

# Repair and time at the slow and fast corners of the sequencer's switched rail
slow_lib=$lib_dir/sky130_fd_sc_hd__ss_n40C_1v28.lib
fast_lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Start from an empty work folder
# Some of the flow's tools write into their working directory, so the flow runs
# from inside the output folder and leaves the repository and the kit alone.
rm -rf "$work" "$out/timing" "$out/ringclock_seq.v" "$out/ringclock_seq.spef"
mkdir -p "$work" "$out/timing"
cd "$work"

# Keep the runtime folder of OpenROAD's image writer under the output folder
export XDG_RUNTIME_DIR=$work/runtime
mkdir -m 700 "$XDG_RUNTIME_DIR"

# Run the stock flow to the final report
echo "flow: synthesis to routing in $work (seed $seed, $cores core)"
make --no-print-directory -f "$flow_home/Makefile" \
  FLOW_HOME="$flow_home" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  RINGCLOCK_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES=$cores \
  OR_SEED=$seed \
  SLOW_LIB_FILES="$slow_lib" \
  FAST_LIB_FILES="$fast_lib" \
  OPENROAD_EXE="$(command -v openroad)" \
  YOSYS_EXE="$(command -v yosys)" \
  finish > "$out/flow.log" 2>&1 || { tail -40 "$out/flow.log"; echo "flow: the stock flow failed" >&2; exit 1; }

results=$work/results/sky130hd/ringclock_seq/base
test -s "$results/6_final.odb" && test -s "$results/6_final.spef" || { echo "flow: no final database or SPEF" >&2; exit 1; }

# Write the routed netlist with its physical cells, and the parasitics
# Both are renamed into place only when whole, since the transistor-level
# sequencer is built from them as soon as they exist.
export FLOW_ODB=$results/6_final.odb
export FLOW_NETLIST=$work/ringclock_seq.v
openroad -no_init -exit -threads $cores "$root/flow/export.tcl" > "$out/export.log" 2>&1 \
  || { cat "$out/export.log"; echo "flow: netlist export failed" >&2; exit 1; }
test -s "$FLOW_NETLIST" || { echo "flow: no netlist written" >&2; exit 1; }
cp "$results/6_final.spef" "$work/ringclock_seq.spef"
mv "$work/ringclock_seq.v" "$work/ringclock_seq.spef" "$out/"
echo "flow: wrote $out/ringclock_seq.v and $out/ringclock_seq.spef"

# Time each corner with only its own Liberty loaded
export FLOW_SPEF=$results/6_final.spef
export FLOW_SDC=$root/flow/constraint.sdc
for corner in slow fast; do
  case $corner in
    slow) export FLOW_LIB=$slow_lib ;;
    fast) export FLOW_LIB=$fast_lib ;;
  esac
  export FLOW_REPORTS=$out/timing/$corner
  mkdir -p "$FLOW_REPORTS"
  openroad -no_init -exit -threads $cores "$root/flow/timing.tcl" > "$FLOW_REPORTS/timing.log" 2>&1 \
    || { cat "$FLOW_REPORTS/timing.log"; echo "flow: timing at $corner failed" >&2; exit 1; }
  echo "flow: timed $corner with $(basename "$FLOW_LIB")"
done
