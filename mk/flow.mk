# ---------------------------------------------------------------------------------------------------
# mk/flow.mk: sequencer layout through the stock flow
# ---------------------------------------------------------------------------------------------------
# Included by the Makefile. The flow runs in build/flow (flow/seqflow.sh) and prints its figures.
# flow-equiv compares the routed netlist with the mapped one that spice/retreg_seq.spice is written
# from, remade in build/seq by the same synthesis script.

# keep the including Makefile's default goal
FLOW_SAVED_GOAL := $(.DEFAULT_GOAL)
FLOW_ROUTED := build/flow/results/sky130hd/retreg_seq/base/6_final.v

.PHONY: flow flow-equiv
flow:
	flow/seqflow.sh

flow-equiv:
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -c scripts/seq_synth.tcl
	test -f $(FLOW_ROUTED) || flow/seqflow.sh
	TMPDIR=/tmp yosys -q -l build/flow/equiv.log -c flow/equiv.tcl

.DEFAULT_GOAL := $(FLOW_SAVED_GOAL)
