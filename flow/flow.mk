# Logic flow, included by the Makefile

.PHONY: flow flow-plot

# stock OpenROAD flow on tansy_logic, then its slack, violations, power and bridge figures
flow: stimuli
	$(PYTHON) benches/flow.py --work build/flow

# the same, and the routed block's picture for the documents
flow-plot: stimuli
	$(PYTHON) benches/flow.py --work build/flow --plot doc/plots/tansy_logic_layout.png
