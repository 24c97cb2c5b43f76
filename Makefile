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

.PHONY: typ corners mc test seq layout pex model datasheet clean

-include mk/seq.mk
include mk/layout.mk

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

# The project's sign-off; what .ci/run calls.
test:
	signoff run $(CONFIG)

pex model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
