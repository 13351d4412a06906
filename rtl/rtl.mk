# Logic build, included by the Makefile

# rtl/sim holds simulation models of the kit cells that the logic instantiates
RTL_SOURCES := $(sort $(wildcard rtl/*.sv)) $(sort $(wildcard rtl/sim/*.sv))
RTL_HEADERS := rtl/q2_map.svh
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: logic logic-bench

logic: build/rtl/tansy_logic.vvp

build/rtl/tansy_logic.vvp: $(RTL_SOURCES) $(RTL_HEADERS)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -I rtl -s tansy_logic -o $@ $(RTL_SOURCES)

# self-checking bench around the model and the reset test, as signoff runs them
logic-bench:
	$(PYTHON) benches/logic.py --work build/logic

# the Q2 map is generated, and kept in the sources
PYTHON ?= python3
rtl/q2_map.svh: design/q2_order.py design/placement.py
	$(PYTHON) design/q2_order.py
