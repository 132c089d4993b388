# ============================================================================
# rtl.mk                    lint, co-simulation image and test of the logic
# ============================================================================

BUILD     ?= build
RTL_BUILD := $(BUILD)/rtl

.PHONY: rtl test-rtl

rtl: $(RTL_BUILD)/mash11.lint $(RTL_BUILD)/mash11.vvp

# ----------------------------------------------------------------------------
# Lint
# ----------------------------------------------------------------------------

$(RTL_BUILD)/mash11.lint: rtl/mash11.sv | $(RTL_BUILD)
	verilator --lint-only -Wall --top-module mash11 $<
	yosys -q -l $(RTL_BUILD)/mash11.yosys.log \
	    -p 'read_slang $<; hierarchy -check -top mash11; proc; check -assert; synth -top mash11; check -assert'
	touch $@

# ----------------------------------------------------------------------------
# Co-simulation image
# ----------------------------------------------------------------------------
# ngspice passes the sim_args path to Icarus in lower case, so the image
# keeps a lower-case name.

$(RTL_BUILD)/mash11.vvp: rtl/mash11.sv | $(RTL_BUILD)
	iverilog -g2012 -Wall -s mash11 -o $@ $<

# ----------------------------------------------------------------------------
# Self-checking test
# ----------------------------------------------------------------------------
# The log must end in the PASS line, so a test that stops early fails.

$(RTL_BUILD)/mash11_tb.vvp: tests/mash11_tb.sv rtl/mash11.sv | $(RTL_BUILD)
	iverilog -g2012 -Wall -s mash11_tb -o $@ $^

test-rtl: $(RTL_BUILD)/mash11_tb.vvp
	vvp -n $< > $(RTL_BUILD)/mash11_tb.log 2>&1; status=$$?; \
	    cat $(RTL_BUILD)/mash11_tb.log; \
	    test $$status -eq 0 && grep -q '^mash11_tb PASS' $(RTL_BUILD)/mash11_tb.log

$(RTL_BUILD):
	mkdir -p $@
