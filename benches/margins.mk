# Margins with every wire load doubled that the sign-off does not run: the lane at
# tt_25c and ff_m20c, and the slicer bench at every corner. Each run's output and exit
# code land in build/runs/margins_w2/NAME.txt, failures too. Run with make -j3 or so.
MARGIN_RUNS := build/runs/margins_w2
MARGIN_LANES := tt_25c ff_m20c
MARGIN_SLICERS := tt_25c ss_105c ss_m20c ff_m20c
MARGIN_FILES := $(MARGIN_LANES:%=$(MARGIN_RUNS)/lane_%.txt) $(MARGIN_SLICERS:%=$(MARGIN_RUNS)/slicer_%.txt)

.PHONY: margins-doubled
margins-doubled: $(MARGIN_FILES)
	@grep -H "^exit " $(MARGIN_FILES)

$(MARGIN_RUNS)/lane_%.txt: | netlist
	@mkdir -p $(MARGIN_RUNS)
	$(PYTHON) benches/lane.py --corner $* --wire-scale 2 --out $(MARGIN_RUNS)/lane_$* > $@.part 2>&1; echo "exit $$?" >> $@.part
	@mv $@.part $@

$(MARGIN_RUNS)/slicer_%.txt: | netlist
	@mkdir -p $(MARGIN_RUNS)
	$(PYTHON) benches/slicer.py --corner $* --wire-scale 2 --out $(MARGIN_RUNS)/slicer_$* > $@.part 2>&1; echo "exit $$?" >> $@.part
	@mv $@.part $@
