# ----------------------------------------------------------------------------------------------
# mk/layout.mk: drawn core GDS, DRC and LVS
# ----------------------------------------------------------------------------------------------
# Included by the Makefile. build/gds/CELL.gds comes from layout/CELL.py (klayout.db); DRC and
# LVS run through the sign-off, one configuration a drawn cell.

# keep the including Makefile's default goal
LAYOUT_SAVED_GOAL := $(.DEFAULT_GOAL)

LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_CELLS := retreg_ref retreg_bias retreg_ea
LAYOUT_GDS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard $(LAYOUT_CELLS:%=layout/%.py)))
LAYOUT_CONFIGS := $(LAYOUT_CELLS:%=signoff/%.toml)

.PHONY: gds layout layout-png

gds: $(LAYOUT_GDS)

build/gds/%.gds: layout/%.py layout/units.py
	@mkdir -p build/gds
	$(LAYOUT_PYTHON) $<

# DRC and LVS of every drawn cell; a configuration not written yet is skipped, and said so
layout: gds
	@set -e; for config in $(LAYOUT_CONFIGS); do \
	  if [ -f $$config ]; then signoff run $$config --only drc,lvs; \
	  else echo "make layout: $$config does not exist yet, skipped (no DRC or LVS run for it)"; fi; \
	done

# doc/fig/CELL_layout.png, committed
layout-png: gds
	$(LAYOUT_PYTHON) layout/png.py $(patsubst build/gds/%.gds,%,$(LAYOUT_GDS))

.DEFAULT_GOAL := $(LAYOUT_SAVED_GOAL)
