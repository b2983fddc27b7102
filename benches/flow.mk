# Training logic through the stock ORFS asap7 flow
FLOW_CORES ?= 2
FLOW_WORK ?= build/flow

.PHONY: flow flow-bench flow-constraints flow-clocks flow-layout flow-modules
flow:
	flow/run_flow.sh $(FLOW_WORK) $(FLOW_CORES)

# the sign-off bench alone, into build/runs/flow/bench
flow-bench:
	$(PYTHON) benches/cpu_time.py run $(PYTHON) benches/flow_bench.py --cores $(FLOW_CORES)

# synthesis and floorplan alone, with the SDC's derate and clock periods, into
# build/runs/flow/constraints
flow-constraints:
	$(PYTHON) benches/cpu_time.py run $(PYTHON) benches/flow_constraints.py

# slice clock latencies and rxd timing for the SDC, slow and fast corners
flow-clocks: netlist
	$(PYTHON) benches/flow_clock_delays.py

# doc/logic_layout.png from a flow run
flow-layout:
	$${PYTHON_EXE:-/opt/eda/bin/python3} flow/plot_layout.py $(FLOW_WORK)/results/asap7/niaplex_logic/base/6_final.gds

# cells and flip-flops of each instance, from a hierarchical yosys stat
flow-modules:
	$(PYTHON) flow/logic_modules.py
