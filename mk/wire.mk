# ============================================================================
# wire.mk                   area estimate and wire-load sweep
# ============================================================================

WIRE_PREFIX := $(BUILD)/wire
WIRE_CWIRE  := 0.15e-15

.PHONY: area wire-sweep

# ----------------------------------------------------------------------------
# Area and load estimate
# ----------------------------------------------------------------------------

area: doc/area.md

doc/area.md: model/area.py $(NETLISTS) spice/vco.sp spice/mmd.sp spice/pll.sp
	$(PYTHON) -m model.area $@

# ----------------------------------------------------------------------------
# Sweep of the estimated loads
# ----------------------------------------------------------------------------
# Each point adds a multiple of the estimate to the nets that matter, at the
# corner where the margin is least. The divider points load only its input
# and the first cell's outputs, so that the ring's own slowing does not hide
# the cell's margin. A point that misses a row is a result, so a run fails
# only when signoff leaves no table. cwire is held nominal, or the doubled-
# load rows would add a second run to each point. A point runs again only
# when its folder is removed. Run with -j2.

WIRE_RING   := ss-0.1 ss-0.2 ss-0.5 ss-1 ff-1
WIRE_DIV    := ss-1 ss-1.5 ss-2 ss-4
WIRE_MODEL  := ss-0.1 ss-0.2 ss-0.25
WIRE_VCTRL  := ss-4

RING_LOADS  := wire_ring wire_out wire_cml
DIV_LOADS   := wire_out wire_cml
MODEL_LOADS := wire_ring wire_out wire_cml wire_vctrl
VCTRL_LOADS := wire_vctrl

# folder tag, bench, corner-scale, loads
define wire_run
$(WIRE_PREFIX)-$(1)-$(3)/spec/table.md: | $(NETLISTS)
	rm -rf $(WIRE_PREFIX)-$(1)-$(3)
	loads="$$$$($(PYTHON) -m model.area --loads $(lastword $(subst -, ,$(3))) $(4))" || exit 1; \
	echo "$(1) at $(firstword $(subst -, ,$(3))): $$$$loads"; \
	$(SIGNOFF) sim signoff/pll.toml $(2) --corner $(firstword $(subst -, ,$(3))) $$$$loads --at cwire=$(WIRE_CWIRE) \
	    --out $(WIRE_PREFIX)-$(1)-$(3) > $(WIRE_PREFIX)-$(1)-$(3).log 2>&1 || true
	@test -s $$@ || { echo "no table from $(WIRE_PREFIX)-$(1)-$(3), see its log"; exit 1; }
endef
$(foreach p,$(WIRE_RING),$(eval $(call wire_run,ring,ring,$(p),$(RING_LOADS))))
$(foreach p,$(WIRE_DIV),$(eval $(call wire_run,div,div,$(p),$(DIV_LOADS))))
$(foreach p,$(WIRE_MODEL),$(eval $(call wire_run,model,model,$(p),$(MODEL_LOADS))))
$(foreach p,$(WIRE_VCTRL),$(eval $(call wire_run,vctrl,model,$(p),$(VCTRL_LOADS))))

WIRE_TABLES := $(foreach p,$(WIRE_RING),$(WIRE_PREFIX)-ring-$(p)/spec/table.md) \
               $(foreach p,$(WIRE_DIV),$(WIRE_PREFIX)-div-$(p)/spec/table.md) \
               $(foreach p,$(WIRE_MODEL),$(WIRE_PREFIX)-model-$(p)/spec/table.md) \
               $(foreach p,$(WIRE_VCTRL),$(WIRE_PREFIX)-vctrl-$(p)/spec/table.md)

# The figures of every run, with the failure lines of any that has none.
wire-sweep: $(WIRE_TABLES)
	@for table in $(WIRE_TABLES); do \
	    run=$${table%/spec/table.md}; echo "== $$run"; \
	    logs=$$(ls $$run/spec/*/*/run.log $$run/spec/*/*/command.log 2>/dev/null); \
	    grep -hE '^(fmin_ghz|fmax_ghz|overlap_pct|errors|ftop_ghz|release_err_periods|bw_min_mhz|bw_max_mhz|pm_min_deg|relock_us|cold_lock_us|cpu_s) =|failure|failed|Error' \
	        $$logs /dev/null || echo "no figures"; \
	done
