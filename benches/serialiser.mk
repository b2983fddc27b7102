# Serialiser 2:1 stage setup and hold, every corner as drawn and with doubled wires

.PHONY: serialiser-timing
serialiser-timing: netlist
	$(PYTHON) benches/serialiser_timing.py
