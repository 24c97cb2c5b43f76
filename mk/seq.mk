# ---------------------------------------------------------------------------------------------------
# mk/seq.mk: sequencer netlist from its RTL
# ---------------------------------------------------------------------------------------------------
# spice/retreg_seq.spice is generated and committed with its generator: Yosys maps rtl/retreg_seq.sv
# to the kit's cells (scripts/seq_synth.tcl), then scripts/seq2spice.py writes the instances. Alone:
# make -f mk/seq.mk seq, from the repository root.

# keep the including Makefile's default goal: this fragment's first target must not become it
SEQ_SAVED_GOAL := $(.DEFAULT_GOAL)

SEQ_KIT_SPICE ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_PYTHON ?= python3

.PHONY: seq
seq: spice/retreg_seq.spice

spice/retreg_seq.spice: rtl/retreg_seq.sv scripts/seq_synth.tcl scripts/seq2spice.py
	@test -n "$(PDK_ROOT)" || { echo "seq: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/seq
	rm -f build/seq/retreg_seq.json
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -c scripts/seq_synth.tcl
	$(SEQ_PYTHON) scripts/seq2spice.py build/seq/retreg_seq.json $(SEQ_KIT_SPICE) $@ \
	  "make -f mk/seq.mk seq (yosys -c scripts/seq_synth.tcl; scripts/seq2spice.py)"

.DEFAULT_GOAL := $(SEQ_SAVED_GOAL)
