# ----------------------------------------------------------------------------------------------
# mk/layout.mk: drawn core GDS, DRC and LVS
# ----------------------------------------------------------------------------------------------
# Included by the Makefile. build/gds/CELL.gds comes from layout/CELL.py (klayout.db), which also
# checks the centroids of its matched patterns, and then passes the tip implant check. DRC and LVS
# run through the sign-off, one configuration a drawn cell.

# keep the including Makefile's default goal
LAYOUT_SAVED_GOAL := $(.DEFAULT_GOAL)

LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_CELLS := retreg_ref retreg_bias retreg_ea retreg_bor
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
LAYOUT_CONFIGS := $(LAYOUT_CELLS:%=signoff/%.toml)

.PHONY: gds layout layout-png pex

gds: $(LAYOUT_GDS)

# A GDS whose thick-oxide NMOS lack the tip implant is deleted, so no later step takes it.
build/gds/%.gds: layout/%.py layout/units.py layout/hvntm_check.py
	@mkdir -p build/gds
	$(LAYOUT_PYTHON) $<
	$(LAYOUT_PYTHON) layout/hvntm_check.py $@ || { rm -f $@; exit 1; }

# The tip implant over thick-oxide NMOS, which neither DRC deck asks of a GDS written here, then
# DRC and LVS of every drawn cell; a missing configuration fails
layout: gds
	$(LAYOUT_PYTHON) layout/hvntm_check.py $(LAYOUT_GDS)
	@set -e; for config in $(LAYOUT_CONFIGS); do \
	  signoff run $$config --only drc,lvs; \
	done

# Extraction of the drawn cells, then vout, loop and psrr at typical on the schematic and on the
# extracted core, side by side
PEX_CELLS := $(patsubst build/gds/%.gds,%,$(LAYOUT_GDS))
PEX_SIM := signoff sim signoff/retreg.toml vout loop psrr --corner tt_1v80_27c --at iload=0,5e-4 --samples 0 -j 2
pex: gds
	signoff extract signoff/retreg.toml $(PEX_CELLS)
	$(PEX_SIM) --schematic --out build/pex/schematic > build/pex-schematic.log
	$(PEX_SIM) --out build/pex/extracted > build/pex-extracted.log
	@echo "row            where                        schematic    extracted"
	@awk -F, 'NR == FNR { if (FNR > 1) fig[$$1 " " $$2] = $$3; next } \
	  FNR > 1 { printf "%-14s %-28s %9s %12s\n", $$1, $$2, fig[$$1 " " $$2], $$3 }' \
	  build/pex/schematic/spec/values.csv build/pex/extracted/spec/values.csv

# doc/fig/CELL_layout.png, committed
layout-png: gds
	$(LAYOUT_PYTHON) layout/png.py $(patsubst build/gds/%.gds,%,$(LAYOUT_GDS))

.DEFAULT_GOAL := $(LAYOUT_SAVED_GOAL)
