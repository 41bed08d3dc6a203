#!/bin/sh
# Icarus testbench and reset test of the phase sequencer
set -eu
iverilog -g2012 -Wall -o "$SIGNOFF_DIR/sequencer_tb.vvp" benches/phase_sequencer_tb.sv rtl/phase_sequencer.sv
vvp -n "$SIGNOFF_DIR/sequencer_tb.vvp"
