# Deskew bench at all 128 codes with every wire load doubled, at every corner
# DESKEW_CORNERS picks some corners; the table then keeps the last run of the others.
DESKEW_CORNERS ?= tt_25c ss_105c ss_m20c ff_m20c
.PHONY: deskew-sweep
deskew-sweep: netlist
	$(PYTHON) benches/deskew_sweep.py --wire-scale 2 $(DESKEW_CORNERS:%=--corner %) --out build/runs/deskew/wire_scale_2

# the deskew cell comes from its generator
xschem/dsk_cell.sch: xschem/dsk_cells.py
	$(PYTHON) xschem/dsk_cells.py
