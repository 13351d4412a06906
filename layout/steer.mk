# Steering cell layouts, included by layout/layout.mk

.PHONY: steer-plot

GDS += build/gds/steer_msb.gds build/gds/steer_lsb.gds

build/gds/steer_%.gds: layout/steer.py layout/kit.py
	$(PYTHON) layout/steer.py steer_$* --out $@

# picture of both cells, committed with its generator
steer-plot: build/gds/steer_msb.gds build/gds/steer_lsb.gds
	$(PYTHON) layout/steer.py --plot $^ --png doc/plots/steer_layout.png
