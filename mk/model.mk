# ---------------------------------------------------------------------------------------------------
# mk/model.mk: the Verilog-A model of retreg_core, its fit and comparison
# ---------------------------------------------------------------------------------------------------
# Included by the Makefile. The model bench of signoff/retreg.toml runs the fit and the comparison
# at a corner; make model runs it at each corner of CORNER.

MODEL_SAVED_GOAL := $(.DEFAULT_GOAL)

MODEL_OSDI := build/model/retreg.osdi
MODEL_VENV := build/venv/.installed

.PHONY: model-prerequisites model-test

$(MODEL_OSDI): model/retreg.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log >&2; exit 1; }

$(MODEL_VENV):
	python3 -m venv build/venv
	build/venv/bin/pip install -q scipy matplotlib pytest
	touch $@

model-prerequisites: $(MODEL_OSDI) $(MODEL_VENV)

# The fit at each corner, one run folder a corner, in about a minute a corner. The bench's whole
# output (parameters, residuals, comparisons) follows signoff's summary; any corner that fails fails
# the target. The thousand PD cycles have their own target (make seqcycles).
model: gds model-prerequisites
	@rc=0; for c in $(CORNER); do \
	  $(SIM) model --corner $$c --out build/model/$$c || rc=1; \
	  cat build/model/$$c/spec/model/$$c/command.log || rc=1; \
	done; [ $$rc = 0 ] || exit $$rc

model-test: $(MODEL_VENV)
	build/venv/bin/python -m pytest -q tests

.DEFAULT_GOAL := $(MODEL_SAVED_GOAL)
