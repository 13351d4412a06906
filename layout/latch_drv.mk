# Switch driver layout, both variants, included by layout/layout.mk

GDS += build/gds/latch_drv_msb.gds build/gds/latch_drv_lsb.gds

.PHONY: latch-plot

build/gds/latch_drv_msb.gds: layout/latch_drv.py layout/kit.py
	$(PYTHON) layout/latch_drv.py msb --out $@

build/gds/latch_drv_lsb.gds: layout/latch_drv.py layout/kit.py
	$(PYTHON) layout/latch_drv.py lsb --out $@

# picture of both variants, committed with its generator
latch-plot: build/gds/latch_drv_msb.gds build/gds/latch_drv_lsb.gds
	$(PYTHON) layout/latch_drv.py --plot $^ --out doc/plots/latch_drv_layout.png
