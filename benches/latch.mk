# Latch timing: setup, hold and switch path of latch_drv_msb and latch_drv_lsb behind clk_drv at ss_hot, ff_cold and r10
LATCH_CONFIG ?= benches/blocks.toml
LATCH_STEPS ?= 3
LATCH_CASES ?= ss_hot:ss_hot,ff_cold:ff_cold,r10:ss_cold:vdda=3.6

.PHONY: latch-timing
latch-timing: doc/runs/latch_timing.md

doc/runs/latch_timing.md: benches/latch_timing.py benches/blk_latch.sp cells/latch_drv.sp cells/clk_drv.sp \
		build/gds/latch_drv_msb.gds build/gds/latch_drv_lsb.gds
	python3 benches/latch_timing.py --config $(LATCH_CONFIG) --cases $(LATCH_CASES) --steps $(LATCH_STEPS) --out $@
