# ============================================================================
# mismatch.mk               whole divider under mismatch over fixed seeds
# ============================================================================

.PHONY: mismatch-whole

# ----------------------------------------------------------------------------
# Configuration of the whole-divider sweep
# ----------------------------------------------------------------------------
# The sign-off run checks the divider's first cells under mismatch. This
# sweep runs the same testbench on the whole divider over every modulus
# from 19 to 32 at 7.5 GHz, which takes about 3,000 s of CPU a corner, so
# it runs outside the sign-off configuration. Its configuration is written
# here from the locked limits, so that its rows are judged against them.

MISMATCH_CONFIG := $(BUILD)/mismatch-whole/pll.toml
MISMATCH_CELLS  := "div23_cml", "cml2cmos", "div23_tspc", "mmd_ctrl", "mmd_dff", "pfd", "cp", "bias"

$(MISMATCH_CONFIG): signoff/pll.limits.toml mk/mismatch.mk
	mkdir -p $(dir $@)
	printf '%s\n' \
	    'include = "signoff/pll.limits.toml"' \
	    'name    = "pll"' \
	    '' \
	    '[library]' \
	    'cells     = [$(MISMATCH_CELLS)]' \
	    'schematic = "build/xschem/{cell}.spice"' \
	    '' \
	    '[spice]' \
	    'init = ["set num_threads=1"]' \
	    '' \
	    '[[bench]]' \
	    'name    = "mismatch"' \
	    'command = "python3 benches/mismatch.py --whole"' \
	    'cell    = [$(MISMATCH_CELLS)]' \
	    'minutes = 300' > $@

# ----------------------------------------------------------------------------
# Runs at each corner
# ----------------------------------------------------------------------------
# A corner that misses a row is a result, so a run fails only when signoff
# leaves no table. Each corner runs one simulation at a time, so -j3 runs
# the three corners side by side.

MISMATCH_CORNERS := tt ss ff

define mismatch_run
$(BUILD)/mm-whole-$(1)/spec/table.md: $(MISMATCH_CONFIG) | $(NETLISTS)
	rm -rf $(BUILD)/mm-whole-$(1)
	$(SIGNOFF) sim $(MISMATCH_CONFIG) mismatch --corner $(1) -j 1 \
	    --out $(BUILD)/mm-whole-$(1) > $(BUILD)/mm-whole-$(1).log 2>&1 || true
	@test -s $$@ || { echo "no table from $(BUILD)/mm-whole-$(1), see its log"; exit 1; }
endef
$(foreach c,$(MISMATCH_CORNERS),$(eval $(call mismatch_run,$(c))))

mismatch-whole: $(foreach c,$(MISMATCH_CORNERS),$(BUILD)/mm-whole-$(c)/spec/table.md)
	@for c in $(MISMATCH_CORNERS); do echo "mismatch over the whole divider at $$c:"; \
	    cat $(BUILD)/mm-whole-$$c.log; done
