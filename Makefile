# ---------------------------------------------------------------------------------------------------
# Makefile: benches, layout, model and sign-off of retreg
# ---------------------------------------------------------------------------------------------------
# Benches run through `signoff sim`, with the sign-off's header and cells.
SHELL := /bin/bash
CONFIG := signoff/retreg.toml
CORNERS := tt_1v80_27c ss_1v62_0c ff_1v98_70c
CORNER ?= $(CORNERS)
SEED ?= 7
SIM := signoff sim $(CONFIG)
# benches that take the load from iload, and the loads of their rows
LOADED := vout loop wake
LOADS := iload=0,5e-4

.PHONY: typ corners mc test build-all seq seqcycles flow flow-equiv model datasheet crossings clean

-include mk/seq.mk
include mk/seqviews.mk
include mk/layout.mk
include mk/flow.mk
include mk/model.mk
include mk/datasheet.mk

# The whole regulator at tt_1v80_27c in one run of three benches side by side: VOUT and wake-up time
# at 500 uA, quiescent current with no load. Both loads run for each bench, so the wall time is the
# wake run's.
TYP_VIEW := ref, bias and ea extracted, ss and pass schematic
typ:
	@mkdir -p build
	$(SIM) vout wake iq --corner tt_1v80_27c --at $(LOADS) --samples 0 -j 6 --out build/typ > build/typ.log 2>&1
	@awk -v view="$(TYP_VIEW)" ' \
	  $$1 == "vout" && $$3 == "iload=0.0005:" { if (match($$0, / vout=[-0-9.e]+/)) vout = substr($$0, RSTART + 6, RLENGTH - 6) } \
	  $$1 == "wake" && $$3 == "iload=0.0005:" { if (match($$0, / wake_us=[-0-9.e]+/)) wake = substr($$0, RSTART + 9, RLENGTH - 9) } \
	  $$1 == "iq" && $$3 == "iload=0.0:" { if (match($$0, / iq_ua=[-0-9.e]+/)) iq = substr($$0, RSTART + 7, RLENGTH - 7) } \
	  END { if (vout == "" || wake == "" || iq == "") { print "typ: a bench gave no figure (build/typ.log)"; exit 1 } \
	    printf "VOUT                %8s V   at 500 uA, %s\n", vout, view; \
	    printf "wake-up time        %8s us  at 500 uA, %s\n", wake, view; \
	    printf "quiescent current   %8s uA  no load,   %s\n", iq, view }' build/typ.log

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

# The measurement scripts' tests, then the sign-off of every configuration, drawn blocks first
CONFIGS := $(filter-out signoff/retreg.toml,$(filter-out %.limits.toml,$(wildcard signoff/*.toml))) signoff/retreg.toml
VENV_PYTHON := build/venv/bin/python
test: build-all
	@test -x $(VENV_PYTHON) || { echo "test: $(VENV_PYTHON) is missing (python3 -m venv build/venv; pip install scipy matplotlib pytest)"; exit 1; }
	$(VENV_PYTHON) -m pytest -q tests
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

clean:
	rm -rf build
