#!/bin/sh
# Phase sequencer through the stock OpenROAD flow on sky130hd, then its testbench on the routed netlist
set -eu

root=$(pwd)
work=${1:-${SIGNOFF_DIR:-build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/sky130hd/phase_sequencer/base
logs=$work/logs/sky130hd/phase_sequencer/base
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Old results would let make skip steps, so every run starts again from synthesis
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

# routed, filled and streamed out
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$work/flow.log" 2>&1; then
  tail -20 "$work/flow.log" >&2
  fail "the OpenROAD flow stopped, see $work/flow.log"
fi
for file in 6_final.odb 6_final.gds 6_final.v; do
  test -s "$results/$file" || fail "the flow wrote no $results/$file"
done

python3 -m maastim flow --dir "$logs"

# testbench on the routed netlist
iverilog -g2012 -DROUTED -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/routed_tb.vvp" \
  benches/phase_sequencer_tb.sv "$results/6_final.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
  > "$work/routed_build.log" 2>&1 || fail "Icarus cannot build the routed netlist, see $work/routed_build.log"
vvp -n "$work/routed_tb.vvp" > "$work/routed_tb.log" 2>&1 || fail "vvp stopped, see $work/routed_tb.log"
for name in failures unknown_outputs; do
  value=$(sed -n "s/^$name = \([0-9]*\)\$/\1/p" "$work/routed_tb.log")
  case $value in
    '' | *[!0-9]*) fail "no single '$name' line in $work/routed_tb.log" ;;
  esac
  echo "routed_$name = $value"
done
