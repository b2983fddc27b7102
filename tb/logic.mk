# Logic lint, synthesis and bench
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: logic-lint logic-synth logic-bench
logic-lint:
	verilator --lint-only -Wall $(RTL)

# generic synthesis, fails on any latch
logic-synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang $(RTL); synth -top niaplex_logic; tee -o build/logic/stat.txt stat" >/dev/null
	@latches=$$(grep -ciE 'dlatch|\$$_DLATCH|\$$sr' build/logic/stat.txt || true); \
	 cells=$$(awk '/cells$$/ {print $$1; exit} /Number of cells/ {print $$NF; exit}' build/logic/stat.txt); \
	 echo "cells = $$cells"; echo "latches = $$latches"; test "$$latches" -eq 0

logic-bench:
	$(PYTHON) tb/logic_bench.py
