# retreg: make targets of the statement of work. The benches run through `signoff sim` (one bench,
# one corner, the same header and cells as the sign-off); `make test` is the sign-off itself.
SHELL := /bin/bash
CONFIG := signoff/retreg.toml
CORNERS := tt_1v80_27c ss_1v62_0c ff_1v98_70c
CORNER ?= $(CORNERS)
SEED ?= 7
SIM := signoff sim $(CONFIG)
# benches that take the load from iload, and the loads of their rows
LOADED := vout loop wake
LOADS := iload=0,5e-4

.PHONY: typ corners mc test build-all seq seqcycles model datasheet crossings clean

-include mk/seq.mk
include mk/seqviews.mk
include mk/layout.mk
include mk/model.mk

# The whole regulator at tt_1v80_27c: VOUT at 500 uA, wake-up time at 500 uA, and quiescent power
# with no load (quiescent by definition; the iq bench subtracts the load current in any case).
typ:
	$(SIM) vout --corner tt_1v80_27c --at iload=5e-4 --samples 0
	$(SIM) wake --corner tt_1v80_27c --at iload=5e-4
	$(SIM) iq --corner tt_1v80_27c --at iload=0

# Every bench at one corner (CORNER=...), or at all three.
corners:
	@set -e; for c in $(CORNER); do \
	  for b in $(LOADED); do $(SIM) $$b --corner $$c --at $(LOADS) --samples 0; done; \
	  $(SIM) psrr --corner $$c --at iload=5e-4; \
	  $(SIM) pd --corner $$c; \
	  $(SIM) iq --corner $$c; \
	  $(SIM) loadreg --corner $$c; \
	done

# The short fixed-seed mismatch run of VOUT: 30 samples at typical, 500 uA.
mc:
	$(SIM) vout --corner tt_1v80_27c --at iload=5e-4 --samples 30 --seed $(SEED)

# Everything that is built from source: the sequencer's netlist, the drawn cells' GDS, the model
build-all:
	$(MAKE) -B seq
	$(MAKE) gds
	$(MAKE) -B $(MODEL_OSDI)
	$(MAKE) $(MODEL_VENV)

# The sign-off of every configuration in signoff/, drawn blocks first; what .ci/run calls
CONFIGS := $(filter-out signoff/retreg.toml,$(filter-out %.limits.toml,$(wildcard signoff/*.toml))) signoff/retreg.toml
test: build-all
	@rc=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || rc=$$?; \
	done; exit $$rc

# Corner crossings of the operating range, outside CI: each block's shortest bench on the schematic
# at the corners of crossings/retreg_crossings.toml, judged by the specification's rows
CROSS_CORNERS := ss_1v98_0c,ff_1v62_70c,sf_1v62_0c,sf_1v62_70c,fs_1v62_0c,fs_1v62_70c,tt_1v80_27c_rc_high,tt_1v80_27c_rc_low
CROSS_LOADED := vout loop psrr
CROSS_BLOCKS := ref_vref bias_iu ea_gain biasup pd
JOBS ?= 2
CROSS_OPTIONS := --schematic --samples 0 --corner $(CROSS_CORNERS) -j $(JOBS)
crossings:
	signoff sim crossings/retreg_crossings.toml $(CROSS_LOADED) $(CROSS_OPTIONS) --at iload=0,5e-4 \
	  --out build/crossings/loaded
	signoff sim crossings/retreg_crossings.toml $(CROSS_BLOCKS) $(CROSS_OPTIONS) --out build/crossings/blocks

datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
