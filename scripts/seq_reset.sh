#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------------
# seq_reset.sh: the sequencer's reset test, built and run in Icarus
# ---------------------------------------------------------------------------------------------------
set -euo pipefail

out=${SIGNOFF_DIR:-build/seqreset}
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$out"

# the kit's functional models of the two cells that the RTL instantiates
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s seq_reset -o "$out/seq_reset.vvp" \
  "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" rtl/retreg_seq.sv tests/seq_reset.sv
vvp -n "$out/seq_reset.vvp" | tee "$out/seq_reset.log"

grep -q '^state: cases = ' "$out/seq_reset.log" || { echo "seq_reset: the test did not finish" >&2; exit 1; }
grep -q -E '^unknown_outputs = [0-9]+$' "$out/seq_reset.log" \
  || { echo "seq_reset: the test printed no figure" >&2; exit 1; }
