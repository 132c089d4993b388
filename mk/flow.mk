# ============================================================================
# flow.mk                   control logic through the stock OpenROAD flow
# ============================================================================

PYTHON ?= python3

.PHONY: flow

# The bench runs the whole flow in build/flow/orfs, then times the routed
# logic at each corner. No LVS is run, because the kit's `make lvs` fails as
# installed.
flow:
	rm -rf $(BUILD)/flow
	$(PYTHON) benches/flow.py

# ----------------------------------------------------------------------------
# Picture of the routed logic
# ----------------------------------------------------------------------------

FLOW_RESULTS := $(BUILD)/flow/orfs/results/asap7/pll_ctrl/base

doc/plots/routed_logic.png: $(FLOW_RESULTS)/6_final.gds doc/plots/plot_routed.py
	klayout -b -r doc/plots/plot_routed.py -rd gds=$< \
	    -rd lyp=$(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp -rd out=$@
