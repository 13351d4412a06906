# Datasheet plots and the output noise estimate, included by the Makefile

NOISE_CORNERS := tt ss_hot
PLOTS_ROOT ?= build/signoff/tansy
PLOTS_RUN ?= signoff run in $(PLOTS_ROOT)
RESULTS_ROOT ?= .
PLOTS_PYTHON ?= $(if $(wildcard build/venv/bin/python),build/venv/bin/python,$(PYTHON))

.PHONY: noise plots results supply-rejection full-scale-sweep

# .noise of the current path at code 128, one corner a run, outside CI
noise: build/gds/src_array.gds
	for corner in $(NOISE_CORNERS); do \
	  signoff sim benches/noise.toml noise_rppd noise --corner $$corner --samples 0 --out build/noise/$$corner || exit 1; \
	done
	$(PYTHON) benches/noise.py record --out doc/runs/noise.md --command "make noise" \
	  $(foreach corner,$(NOISE_CORNERS),$(corner)=build/noise/$(corner))

# typical curves from the run folders of one signoff run, and the array's picture
plots: layout-plot steer-plot latch-plot
	$(PLOTS_PYTHON) doc/plots/make_plots.py $(PLOTS_ROOT) --run "$(PLOTS_RUN)"

# the results table of the datasheet and the README from the reports of one signoff run of
# each configuration
results:
	$(PYTHON) doc/results.py $(foreach config,$(CONFIGS),$(dir $(PLOTS_ROOT))$(basename $(notdir $(config)))/report.json) \
	  --root $(RESULTS_ROOT) --run "$(PLOTS_RUN)" --fill doc/datasheet.md --fill README.md

# .ac from VDDA and VDD at codes 0, 128 and 255, resistor mismatch sample 1, outside CI
SUPPLY_CORNERS ?= tt
supply-rejection: $(GDS)
	@echo "Only sample 1 of each corner is recorded, so signoff's status over both samples is not"
	@echo "read here; the record fails on a missing or off-code run of sample 1."
	for corner in $(SUPPLY_CORNERS); do \
	  signoff sim benches/supply.toml supply_rejection --corner $$corner --samples 2 -j 2 --out build/supply/$$corner || true; \
	done
	$(PYTHON) benches/supply_rejection.py record \
	  $(foreach corner,$(SUPPLY_CORNERS),$(corner)=build/supply/$(corner)/spec/supply_rejection/$(corner)_sample_1) \
	  --out doc/runs/supply_rejection.md --command "make supply-rejection SUPPLY_CORNERS=\"$(SUPPLY_CORNERS)\""

# full scale against IBIAS at tt from the convert deck, outside CI
FS_SWEEP_IBIAS ?= 125.5u,150u,175u,200u,225u,251u
full-scale-sweep: build
	@echo "The 4 mA rows miss below 251 uA and the 2 mA rows above 125.5 uA, so signoff's status is"
	@echo "not read here; the record fails on any run that left no figures."
	-signoff sim signoff/tansy.toml convert --corner tt --samples 0 --at ibias=$(FS_SWEEP_IBIAS) -j 2 --out build/fs_sweep
	$(PYTHON) benches/full_scale_sweep.py build/fs_sweep/spec/convert --expect $(FS_SWEEP_IBIAS) \
	  --out doc/runs/full_scale_range.md --png doc/plots/full_scale_tt.png --command "make full-scale-sweep"
