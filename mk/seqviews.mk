# ---------------------------------------------------------------------------------------------------
# mk/seqviews.mk: the sequencer's thousand PD cycles, outside CI
# ---------------------------------------------------------------------------------------------------
# Included by the Makefile. The run folder is build/seqcycles/.

SEQVIEWS_SAVED_GOAL := $(.DEFAULT_GOAL)

.PHONY: seqcycles
seqcycles: gds model-prerequisites
	signoff sim cycles/retreg_cycles.toml seqcycles --corner tt_1v80_27c --out build/seqcycles

.DEFAULT_GOAL := $(SEQVIEWS_SAVED_GOAL)
