# Latch timing: setup and hold of latch_drv behind clk_drv at ss_hot and ff_cold
LATCH_CONFIG ?= signoff/tansy.toml
LATCH_STEPS ?= 3

.PHONY: latch-timing
latch-timing: doc/runs/latch_timing.md

doc/runs/latch_timing.md: benches/latch_timing.py benches/blk_latch.sp cells/latch_drv.sp cells/clk_drv.sp
	python3 benches/latch_timing.py --config $(LATCH_CONFIG) --steps $(LATCH_STEPS) --out $@
