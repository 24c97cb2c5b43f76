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
comma := ,
space := $(subst ,, )
# benches that take the load from iload, and the loads of their rows
LOADED := vout loop wake
LOADS := iload=0,5e-4

.PHONY: typ corners mc pdpulse test build-all seq seqcycles flow flow-equiv model datasheet crossings clean

-include mk/seq.mk
include mk/seqviews.mk
include mk/layout.mk
include mk/flow.mk
include mk/model.mk
include mk/datasheet.mk

# The whole regulator at tt_1v80_27c: VOUT and the wake-up time at 500 uA and the quiescent current
# with no load, three runs side by side, each in its own folder under build/typ. A run that gives no
# figure fails the target and its log's last lines are printed.
TYP_VIEW := ref, bias, ea and bor extracted, ss and pass schematic
TYP_RUNS := vout:5e-4:vout wake:5e-4:wake_us iq:0:iq_ua
typ: gds
	@rm -rf build/typ; mkdir -p build/typ
	@pids=""; for run in $(TYP_RUNS); do IFS=: read bench load figure <<< "$$run"; \
	  $(SIM) $$bench --corner tt_1v80_27c --at iload=$$load --samples 0 --out build/typ/$$bench \
	    > build/typ/$$bench.log 2>&1 & pids="$$pids $$!"; \
	 done; for pid in $$pids; do wait $$pid || true; done
	@rc=0; for run in $(TYP_RUNS); do IFS=: read bench load figure <<< "$$run"; \
	  value=$$(sed -n "s/^$$bench tt_1v80_27c .*[:,] $$figure=\([-0-9.e+]*\).*/\1/p" build/typ/$$bench.log); \
	  if [ -z "$$value" ]; then rc=1; \
	    echo "typ: the $$bench bench gave no $$figure; the end of build/typ/$$bench.log:"; \
	    tail -n 12 build/typ/$$bench.log | sed 's/^/    /'; \
	  else echo "$$value" > build/typ/$$bench.figure; fi; \
	 done; exit $$rc
	@printf "VOUT                %8s V   at 500 uA, %s\n" "$$(cat build/typ/vout.figure)" "$(TYP_VIEW)"
	@printf "wake-up time        %8s us  at 500 uA, %s\n" "$$(cat build/typ/wake.figure)" "$(TYP_VIEW)"
	@printf "quiescent current   %8s uA  no load,   %s\n" "$$(cat build/typ/iq.figure)" "$(TYP_VIEW)"

# Every bench at one corner (CORNER=...), or at all three.
corners: gds
	@set -e; for c in $(CORNER); do \
	  for b in $(LOADED); do $(SIM) $$b --corner $$c --at $(LOADS) --samples 0; done; \
	  $(SIM) psrr --corner $$c --at iload=5e-4; \
	  $(SIM) pd --corner $$c; \
	  $(SIM) iq --corner $$c; \
	  $(SIM) loadreg --corner $$c; \
	  $(SIM) bor --corner $$c --samples 0; \
	done

# The short fixed-seed mismatch run of VOUT: 30 samples at typical, 500 uA.
mc: gds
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

# PD pulses of 3 us in BIAS, RAMP and SETTLE on the whole circuit at 500 uA, one run a corner side by
# side, outside CI (notes/pd-edges.md)
pdpulse: gds
	signoff sim extra/retreg_pdpulse.toml pdpulse --corner $(subst $(space),$(comma),$(strip $(CORNER))) --at iload=5e-4 --samples 0 -j 3 \
	  --out build/pdpulse

# Corner crossings of the operating range, outside CI: each block's shortest bench on the schematic
# at the corners of crossings/retreg_crossings.toml, judged by the specification's rows
CROSS_CORNERS := ss_1v98_0c,ff_1v62_70c,sf_1v62_0c,sf_1v62_70c,fs_1v62_0c,fs_1v62_70c,tt_1v80_27c_rc_high,tt_1v80_27c_rc_low
CROSS_LOADED := vout loop psrr
CROSS_BLOCKS := ref_vref bias_iu ea_gain biasup pd bor
JOBS ?= 2
CROSS_OPTIONS := --schematic --samples 0 --corner $(CROSS_CORNERS) -j $(JOBS)
crossings:
	signoff sim crossings/retreg_crossings.toml $(CROSS_LOADED) $(CROSS_OPTIONS) --at iload=0,5e-4 \
	  --out build/crossings/loaded
	signoff sim crossings/retreg_crossings.toml $(CROSS_BLOCKS) $(CROSS_OPTIONS) --out build/crossings/blocks

clean:
	rm -rf build
