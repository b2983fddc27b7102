# AMI receive model: the pad's IBIS file, the library, the .ami files and the four parameter sets in one folder
AMI_BUILD := build/ami
AMI_FILES := $(patsubst ami/%,$(AMI_BUILD)/%,$(wildcard ami/*.ami)) \
	$(patsubst ami/tables/%,$(AMI_BUILD)/%,$(wildcard ami/tables/*.tab))

.PHONY: ami
ami: $(AMI_BUILD)/niaplex_rx.so $(AMI_FILES) $(AMI_BUILD)/niaplex.ibs

$(AMI_BUILD)/niaplex_rx.so: ami/niaplex_rx.cpp
	@mkdir -p $(dir $@)
	g++ -O2 -fPIC -shared -std=c++17 -Wall -o $@ $<

# A tool resolves the IBIS file's Executable names against the folder of the .ibs, so it goes beside them.
$(AMI_BUILD)/niaplex.ibs: ibis/niaplex.ibs
	@mkdir -p $(dir $@)
	cp $< $@

$(AMI_BUILD)/%.ami: ami/%.ami
	@mkdir -p $(dir $@)
	cp $< $@

$(AMI_BUILD)/%.tab: ami/tables/%.tab
	@mkdir -p $(dir $@)
	cp $< $@
