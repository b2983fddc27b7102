# Hybrid block bench and replica check

HYBRID_NETLISTS := $(patsubst %,build/xschem/%.spice,hyb_div hyb_amp hyb_bias pad_esd)
REPLICA_NETLISTS := $(HYBRID_NETLISTS) $(patsubst %,build/xschem/%.spice,rep_leg rep_leg2 rep_leg4 rep_leg8 rep_leg16 rep_leg36 rep_slew rep_load mid_ref pre_drv sst_leg)

.PHONY: hybrid replica-check
hybrid: $(HYBRID_NETLISTS)
	$(PYTHON) benches/hybrid_bench.py

replica-check: $(REPLICA_NETLISTS)
	$(PYTHON) benches/replica_check.py --corner tt_25c
