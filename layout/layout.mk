# Array layout, included by the Makefile

PYTHON ?= python3

.PHONY: gds layout-plot array-corners

# every drawn block's GDS; each block's own make file adds its files to GDS
GDS := build/gds/src_array.gds
include $(wildcard layout/steer.mk layout/latch_drv.mk)

gds: $(GDS)

# the script also prints the VSS drop and fails above its limit
build/gds/src_array.gds: layout/src_array.py design/placement.py
	$(PYTHON) layout/src_array.py --out $@

# picture of the drawn array, committed with its generator
layout-plot: build/gds/src_array.gds
	$(PYTHON) layout/src_array.py --out $< --plot doc/plots/src_array_layout.png

# array bench with its two mismatch samples at every corner, one corner a run, outside CI;
# signoff run draws the samples at tt alone
ARRAY_CORNERS := tt ss_hot ss_cold ff_cold

array-corners: build/gds/src_array.gds
	for corner in $(ARRAY_CORNERS); do \
	  signoff sim signoff/src_array.toml array --corner $$corner --samples 2 --out build/work/array_$$corner || exit 1; \
	done
