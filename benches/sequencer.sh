#!/usr/bin/env bash
# The sequencer's self-checking bench and its reset test in Icarus; prints failures and unknown bits.
set -euo pipefail
folder=${SIGNOFF_DIR:-build/sim}
mkdir -p "$folder"

iverilog -g2012 -o "$folder/sequencer_tb.vvp" rtl/sequencer.sv benches/sequencer_tb.sv
iverilog -g2012 -o "$folder/sequencer_reset_tb.vvp" rtl/sequencer.sv benches/sequencer_reset_tb.sv

vvp -n "$folder/sequencer_tb.vvp" | tee "$folder/sequencer_tb.log" | grep -E '^(FAIL|failures =)'
vvp -n "$folder/sequencer_reset_tb.vvp" | tee "$folder/sequencer_reset_tb.log" | grep -E '^(unknown|outputs|unknown_outputs =)'
