# Pad IBIS model

IBIS_JOBS ?= 3

.PHONY: ibis
ibis: netlist
	$(PYTHON) ibis/make_ibis.py --jobs $(IBIS_JOBS)
