# tansy-steer

PYTHON ?= python3
CONFIG := signoff/tansy.toml
CORNER ?= tt
BENCHES_TT := dnl sfdr startup convert glitch settle blk_vdda_ramp

.PHONY: all build tables stimuli test unit signoff table blocks convert-twos cost clean

all: build table

# Python packages in build/venv, first on PATH for every recipe and for the commands signoff runs
VENV := build/venv
VENV_PACKAGES := numpy pytest matplotlib gdstk
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Include the stamp so that make builds the venv once, before any goal. A goal of clean alone
# skips it.
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
include $(VENV)/installed.mk
endif

$(VENV)/installed.mk:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(VENV_PACKAGES)
	echo "# $(VENV_PACKAGES) installed" > $@

# build from source
build: tables logic stimuli gds

tables: build/tables/.done

build/tables/.done: design/gmid.py
	$(PYTHON) design/gmid.py --out build/tables --work build/gmid
	touch $@

stimuli:
	$(PYTHON) benches/stimuli.py build/stimuli

# the whole DAC at one corner, one bench after another
table: build
	$(PYTHON) benches/table.py --config $(CONFIG) --corner $(CORNER) $(BENCHES_TT)

# tests, then the whole sign-off (the logic bench and the flow run inside it)
test: build unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, each run whole; the last line of each is its verdict
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# cost of each whole-DAC deck on a 30 ns slice at tt
cost: build
	$(PYTHON) benches/cost.py --label now

# block benches outside CI
blocks: build
	signoff sim benches/blocks.toml blk_current --corner tt,ss_hot,ss_cold,ff_cold --samples 0
	signoff sim benches/blocks.toml blk_bias_start --corner tt,ss_hot,ss_cold,ff_cold --samples 0
	signoff sim benches/blocks.toml blk_vdda_ramp --corner tt,ss_hot,ss_cold,ff_cold --samples 0

# two's complement conversion with FMT high, outside CI
convert-twos: logic stimuli
	signoff sim benches/blocks.toml convert_twos --corner $(CORNER) --samples 0

# the venv stays, so that make clean build does not install the packages again
clean:
	rm -rf $(filter-out $(VENV),$(wildcard build/*))

LATCH_CONFIG := benches/blocks.toml

include rtl/rtl.mk
include benches/latch.mk
include layout/layout.mk
include model/model.mk
include flow/flow.mk
include doc/doc.mk
