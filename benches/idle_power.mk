# Slice supply current with its own driver silent, at every corner

.PHONY: idle-power
idle-power: netlist
	$(PYTHON) benches/idle_power.py --runs build/runs/idle_power
