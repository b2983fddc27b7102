# Crossed corners outside the sign-off (benches/crossings.py): each block's shortest
# bench at every crossing of benches/corner.py, into build/runs/crossings, with a
# table of what each run judged in build/runs/crossings/table.md
.PHONY: crossings
crossings: netlist
	$(PYTHON) benches/crossings.py
