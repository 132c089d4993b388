# ============================================================================
# mismatch.mk               threshold mismatch over fixed seeds
# ============================================================================

.PHONY: mismatch

# ----------------------------------------------------------------------------
# Configuration of the mismatch testbench
# ----------------------------------------------------------------------------
# The testbench runs outside the sign-off configuration, because it takes
# about 50 minutes of CPU a corner. Its configuration is written here from
# the locked limits, so that its rows are judged against them.

MISMATCH_CONFIG := $(BUILD)/mismatch/pll.toml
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
	    'command = "python3 benches/mismatch.py --workers 2"' \
	    'cell    = [$(MISMATCH_CELLS)]' \
	    'minutes = 60' > $@

# ----------------------------------------------------------------------------
# Runs at each corner
# ----------------------------------------------------------------------------
# A corner that misses a row is a result, so a run fails only when signoff
# leaves no table. Run with -j2 at most.

MISMATCH_CORNERS := tt ss ff

define mismatch_run
$(BUILD)/mm-mismatch-$(1)/spec/table.md: $(MISMATCH_CONFIG) | $(NETLISTS)
	rm -rf $(BUILD)/mm-mismatch-$(1)
	$(SIGNOFF) sim $(MISMATCH_CONFIG) mismatch --corner $(1) \
	    --out $(BUILD)/mm-mismatch-$(1) > $(BUILD)/mm-mismatch-$(1).log 2>&1 || true
	@test -s $$@ || { echo "no table from $(BUILD)/mm-mismatch-$(1), see its log"; exit 1; }
endef
$(foreach c,$(MISMATCH_CORNERS),$(eval $(call mismatch_run,$(c))))

mismatch: $(foreach c,$(MISMATCH_CORNERS),$(BUILD)/mm-mismatch-$(c)/spec/table.md)
	@for c in $(MISMATCH_CORNERS); do echo "mismatch at $$c:"; cat $(BUILD)/mm-mismatch-$$c.log; done
