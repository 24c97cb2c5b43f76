# ---------------------------------------------------------------------------------------------------
# mk/datasheet.mk: the datasheet from the last sign-off run
# ---------------------------------------------------------------------------------------------------
# Included by the Makefile. scripts/datasheet.py fills doc/datasheet.in.md from build/signoff (retreg
# and the drawn blocks) and writes doc/datasheet.md and its plots in doc/fig.

# keep the including Makefile's default goal
DATASHEET_SAVED_GOAL := $(.DEFAULT_GOAL)

DATASHEET_PYTHON ?= build/venv/bin/python
SHEET_SIGNOFF ?= build/signoff
# Single runs that hold the waveforms which a sign-off run made by older benches lacks
SHEET_RUNS ?= $(wildcard build/sheet)
SHEET_BENCHES := psrr wake loadstep
# How the sign-off run was made, for the datasheet (SIGNOFF_ABOUT="'.ci/run' on a clean clone")
SIGNOFF_ABOUT ?=

.PHONY: datasheet datasheet-runs

datasheet:
	@test -x $(DATASHEET_PYTHON) || { echo "datasheet: $(DATASHEET_PYTHON) is missing (python3 -m venv build/venv; build/venv/bin/pip install scipy matplotlib pytest)"; exit 1; }
	$(DATASHEET_PYTHON) scripts/datasheet.py --signoff $(SHEET_SIGNOFF) $(SHEET_RUNS:%=--runs %) \
	  $(if $(SIGNOFF_ABOUT),--about "$(SIGNOFF_ABOUT)")

# psrr, wake and loadstep at 500 uA at each corner, one run at a time (wake and loadstep take 6 to
# 9 minutes of CPU each)
datasheet-runs: gds
	@mkdir -p build/sheet
	@set -e; for corner in $(CORNERS); do for bench in $(SHEET_BENCHES); do \
	  echo "$$bench at $$corner"; \
	  $(SIM) $$bench --corner $$corner --at iload=5e-4 --samples 0 --out build/sheet/$${bench}_$$corner \
	    > build/sheet/$${bench}_$$corner.log 2>&1; \
	done; done

.DEFAULT_GOAL := $(DATASHEET_SAVED_GOAL)
