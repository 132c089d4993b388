# ============================================================================
# rtl.mk                    lint, synthesis, images and tests of the logic
# ============================================================================

BUILD     ?= build
PYTHON    ?= python3
RTL_BUILD := $(BUILD)/rtl

RTL_SOURCES := rtl/pll_pkg.sv rtl/mash11.sv rtl/freq_counter.sv rtl/lock_detect.sv \
               rtl/band_search.sv rtl/kv_cal.sv rtl/code_table.sv rtl/pll_seq.sv \
               rtl/pll_ctrl.sv

.PHONY: rtl test-rtl logic-cases gain-shape

rtl: $(RTL_BUILD)/mash11.lint $(RTL_BUILD)/mash11.vvp \
     $(RTL_BUILD)/pll_ctrl.lint $(RTL_BUILD)/pll_ctrl.synth.v

# ----------------------------------------------------------------------------
# Lint
# ----------------------------------------------------------------------------

$(RTL_BUILD)/mash11.lint: rtl/mash11.sv | $(RTL_BUILD)
	verilator --lint-only -Wall --top-module mash11 $<
	yosys -q -l $(RTL_BUILD)/mash11.yosys.log \
	    -p 'read_slang $<; hierarchy -check -top mash11; proc; check -assert; synth -top mash11; check -assert'
	touch $@

$(RTL_BUILD)/pll_ctrl.lint: $(RTL_SOURCES) | $(RTL_BUILD)
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL_SOURCES)
	touch $@

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

$(RTL_BUILD)/pll_ctrl.synth.v: $(RTL_SOURCES) | $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/pll_ctrl.yosys.log \
	    -p 'read_slang $(RTL_SOURCES); hierarchy -check -top pll_ctrl; proc; check -assert; synth -top pll_ctrl; check -assert; write_verilog -noattr $@'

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

# ----------------------------------------------------------------------------
# Parameter sets of the logic bench
# ----------------------------------------------------------------------------
# Sets come from the model bench's runs when they exist, else from the ring
# bench's tables of `make plots`. LOGIC_RING_TABLES may name other tables,
# as corner=path pairs.

LOGIC_RING_TABLES ?= $(foreach c,tt ss ff,$(c)=$(BUILD)/plots/ring-$(c)/spec/ring/$(c)/ring_tuning.txt)

logic-cases:
	$(PYTHON) tests/cases/make_logic_cases.py --runs $(BUILD)/runs \
	    $(foreach t,$(LOGIC_RING_TABLES),--ring-table $(t))

# ----------------------------------------------------------------------------
# Span weights and trim target of the logic package
# ----------------------------------------------------------------------------
# Prints the package lines fitted to the model bench's parameter sets, one a
# corner; GAIN_SHAPE_SETS names them. The lines are copied into
# rtl/pll_pkg.sv by hand, since a change of them is a change of the logic.

GAIN_SHAPE_SETS ?= $(foreach c,tt ss ff,$(BUILD)/runs/model-$(c)/spec/model/$(c)/params.json)

gain-shape:
	$(PYTHON) -m model.gain_shape $(GAIN_SHAPE_SETS)

$(RTL_BUILD):
	mkdir -p $@
