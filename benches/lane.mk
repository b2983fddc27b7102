# The lane at the earlier stimulus: ck_tx6 at its first start, the fixed seeds and every
# neighbour on the far data's grid, trained at the echo phase that this gives. Each run's
# output and exit code land in build/runs/lane_nominal/CORNER.txt, failures too.
NOMINAL_RUNS := build/runs/lane_nominal
NOMINAL_CORNERS := tt_25c ss_m20c

.PHONY: lane-nominal
lane-nominal: $(NOMINAL_CORNERS:%=$(NOMINAL_RUNS)/%.txt)
	@grep -H "^exit " $^

$(NOMINAL_RUNS)/%.txt: | netlist
	@mkdir -p $(NOMINAL_RUNS)
	$(PYTHON) benches/lane.py --nominal --corner $* --out $(NOMINAL_RUNS)/$* > $@.part 2>&1; echo "exit $$?" >> $@.part
	@mv $@.part $@
