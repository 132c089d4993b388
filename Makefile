# ============================================================================
# Makefile                  builds and checks the tile clock synthesiser
# ============================================================================

PYTHON   ?= python3
SIGNOFF  ?= signoff
BUILD    := build

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(LEAVES))

.PHONY: all netlist loop plots test test-python check clean

all: netlist rtl loop

-include mk/*.mk

# ----------------------------------------------------------------------------
# Leaf cells from xschem
# ----------------------------------------------------------------------------
# xschem exits without a netlist when HOME has no .xschem, so make it first.
# Cells are netlisted one at a time because parallel starts can cut a netlist.

netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym) | $(BUILD)/xschem
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(BUILD)/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

$(BUILD)/xschem:
	mkdir -p $@

.NOTPARALLEL: netlist

# ----------------------------------------------------------------------------
# Main job: the loop testbench at the typical corner
# ----------------------------------------------------------------------------
# The lock transient is the settling run's (stand-in ring and divider), and
# the transistor plot is the all-transistor run's ten cycles in lock and ten
# after the reference step.

loop: netlist rtl
	rm -rf $(BUILD)/loop-tt
	$(SIGNOFF) sim signoff/pll.toml loop --corner tt --out $(BUILD)/loop-tt
	cp $(BUILD)/loop-tt/spec/loop/tt/loop_lock.png doc/plots/lock_transient.png
	cp $(BUILD)/loop-tt/spec/loop/tt/transistor_lock.png doc/plots/transistor_lock.png

# ----------------------------------------------------------------------------
# Plots for the datasheet
# ----------------------------------------------------------------------------
# Each corner's ring run has its own output folder, because signoff refuses
# two runs in one folder.

PLOT_CORNERS := tt ss ff

plots: doc/plots/tuning.png doc/plots/phase_noise.png doc/plots/relock_transient.png

define ring_run
$(BUILD)/plots/ring-$(1)/spec/ring/$(1)/ring_tuning.txt: $(NETLISTS) benches/ring.sp spice/vco.sp
	$(SIGNOFF) sim signoff/pll.toml ring --corner $(1) --out $(BUILD)/plots/ring-$(1)
endef
$(foreach c,$(PLOT_CORNERS),$(eval $(call ring_run,$(c))))

doc/plots/tuning.png: $(foreach c,$(PLOT_CORNERS),$(BUILD)/plots/ring-$(c)/spec/ring/$(c)/ring_tuning.txt)
	$(PYTHON) doc/plots/plot_tuning.py

# The phase noise by source comes from the model testbench at the slow
# corner, which draws it from its own block runs.
doc/plots/phase_noise.png: $(NETLISTS) benches/model_bench.py benches/model_noise.py $(wildcard model/*.py)
	rm -rf $(BUILD)/plots/model-ss
	$(SIGNOFF) sim signoff/pll.toml model --corner ss --out $(BUILD)/plots/model-ss
	cp $(BUILD)/plots/model-ss/spec/model/ss/model_phase_noise.png $@

# The relock transient comes from the loop model alone, on the typical
# corner's parameter set of the logic bench, so it needs no simulator. The
# search for the worst state takes about six minutes of CPU.
doc/plots/relock_transient.png: doc/plots/plot_relock.py tests/cases/logic_tt.json rtl/pll_pkg.sv $(wildcard model/*.py)
	$(PYTHON) doc/plots/plot_relock.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# The modulator's testbench and the Python tests share nothing, so they run
# at once, each printing its output whole.
test: netlist
	$(MAKE) --no-print-directory -j2 -Otarget test-rtl test-python

test-python:
	$(PYTHON) -m pytest -q tests

check: netlist rtl test
	$(SIGNOFF) run signoff/pll.toml

clean:
	rm -rf $(BUILD)
