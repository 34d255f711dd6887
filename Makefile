# lithe-tiler: make help lists the targets.
PY      ?= python3
CELL    ?= fda
N       ?= 200
TEST_CELLS ?= tests/cases/fda_rc_pair.yaml tests/cases/fda_cc_pair.yaml tests/cases/fda_cm_sense.yaml tests/cases/stage_fold.yaml
WORKERS ?= $(shell $(PY) -c "import os; print(max(1, min(4, os.cpu_count() or 1)))")
export PDK := ihp-sg13g2

.PHONY: help setup signoff ci-signoff sim layout cells drc lvs pex mc test check unmet report characterise size analysis

help:            ## list the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | awk -F':.*## ' '{printf "  make %-12s %s\n", $$1, $$2}'

setup:           ## install the pinned Python packages, and klayout-pex in its own venv (build/kpex-venv)
	$(PY) -m pip install -q -r requirements.txt
	$(PY) -c "from lithe_tiler.signoff.pex import ensure_kpex; ensure_kpex()"

signoff:         ## the full sign-off of block CELL (default fda): every bench its rows name, every view, every point; prints its spec table, writes reports/signoff_CELL.json
	$(PY) -m lithe_tiler signoff --cell $(CELL) --workers $(WORKERS)

ci-signoff:      ## CI's short form of it: pvt30 rows at corner set ci only (nominal + each row's last worst), MC and every gate; no record
	$(PY) -m lithe_tiler signoff --cell $(CELL) --workers $(WORKERS) --short

sim:             ## CELL's schematic benches only (no layout views)
	$(PY) -m lithe_tiler signoff --cell $(CELL) --workers $(WORKERS) --no-layout

layout:          ## draw cell CELL (a design name or file): Magic Tcl, .mag, build/CELL/CELL.gds and .cdl; sub-cells drawn once into build/CELL/<sub-cell>/; the FDA says its floorplan is not built yet
	$(PY) -m lithe_tiler layout $(CELL)

drc:             ## kit KLayout DRC (all tables + antenna, no density) on build/CELL/CELL.gds
	$(PY) -m lithe_tiler.signoff.drc build/$(CELL)/$(CELL).gds

lvs:             ## kit KLayout LVS of build/CELL/CELL.gds against build/CELL/CELL.cdl
	$(PY) -m lithe_tiler.signoff.lvs build/$(CELL)/$(CELL).gds build/$(CELL)/$(CELL).cdl

pex:             ## Magic RC extraction into build/CELL/pex/CELL.pex.spice
	$(PY) -m lithe_tiler.signoff.pex $(CELL)

mc:              ## Monte Carlo at the spec's MC point with N runs (make mc N=200)
	$(PY) -m lithe_tiler mc --cell $(CELL) --n $(N) --workers $(WORKERS)

test:            ## the tests (both blocks' sign-off in its short form, and every planted fault)
	$(PY) -m pytest -q -p no:cacheprovider tests

check:           ## spec table, gates and UNMET list from CELL's last sign-off run (refused if stale)
	$(PY) -m lithe_tiler check --cell $(CELL)

unmet:           ## the one UNMET list: every item not built, every row with no figure or that misses
	$(PY) -m lithe_tiler unmet

report:          ## reports/CELL.md and its plots (fda: fda_loop.png, fda_noise.png; input_stage: input_stage_gm.png) from CELL's last sign-off run
	$(PY) -m lithe_tiler report --cell $(CELL)

characterise:    ## gm/Id tables of sg13_hv nmos/pmos (5 corners x 3 temps) into build/char/<key>/, only those missing
	$(PY) -m lithe_tiler.charz --workers 2

size:            ## size the whole FDA on paper: designs/fda.yaml, reports/hand_analysis.{md,json} (+ one op point)
	$(PY) -m lithe_tiler.sizing --workers 2

analysis:        ## input-stage hand analysis per PVT point (regions, gm_tot), build/analysis/gm_regions.csv, and its proof against the gm bench
	$(PY) -m lithe_tiler analysis --workers $(WORKERS)

cells:           ## draw and check the layout test cells on their own (DRC, LVS, extracted R and C, area, density, centroid error): reports/layout_cells.md
	$(PY) -m lithe_tiler cells $(TEST_CELLS) --out reports/layout_cells.md
