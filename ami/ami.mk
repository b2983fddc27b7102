# AMI receive model: the library, its .ami file and the four parameter sets in one folder
AMI_BUILD := build/ami
AMI_FILES := $(AMI_BUILD)/niaplex_rx.ami $(patsubst ami/tables/%,$(AMI_BUILD)/%,$(wildcard ami/tables/*.tab))

.PHONY: ami
ami: $(AMI_BUILD)/niaplex_rx.so $(AMI_FILES)

$(AMI_BUILD)/niaplex_rx.so: ami/niaplex_rx.cpp
	@mkdir -p $(dir $@)
	g++ -O2 -fPIC -shared -std=c++17 -Wall -o $@ $<

$(AMI_BUILD)/%.ami: ami/%.ami
	@mkdir -p $(dir $@)
	cp $< $@

$(AMI_BUILD)/%.tab: ami/tables/%.tab
	@mkdir -p $(dir $@)
	cp $< $@
