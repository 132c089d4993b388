# ============================================================================
# crossings.mk              block testbenches at the corner crossings
# ============================================================================

CROSS_PREFIX  := $(BUILD)/cross-
CROSS_CONFIG  := $(BUILD)/cross-config/crossings.toml
CROSS_DOC     := doc/corner_crossings.md
CROSS_BENCHES := ring buf pump pfd mash_cosim bias div
CROSSINGS     := ss-cold ff-hot-low ff-rc-high ss-rc-low

CROSS_DECK_mash_cosim := benches/mash_cosim.sp $(BUILD)/rtl/mash11.vvp

CROSS_RUNS := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSSINGS),$(CROSS_PREFIX)$(b)-$(c)/spec/table.md))

.PHONY: crossings crossing-runs

# ----------------------------------------------------------------------------
# Crossing corners
# ----------------------------------------------------------------------------
# The crossings are corners of a configuration that includes the sign-off
# configuration and adds nothing else but the bias testbench. signoff sets
# a parameter by --at only where the deck's own text names it, and the pump,
# detector and bias decks leave cfactor to their cells, so --at could not
# set the passives there. If the bias testbench joins the sign-off
# configuration, its entry here must go.
#
# The crossing runs share the host with other work, and the pump and
# detector testbenches ran past the 30-minute time-out at every crossing on
# a host loaded to about 14 runs on 8 cores. They were then run with every
# time-out tripled. The sign-off configuration now doubles every time-out,
# and an including file can't set it again, so run them on a quiet host.

define CROSS_TOML
include  = "signoff/pll.toml"

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 0.665
temp    = -40
params  = { rfactor = 1.2, cfactor = 1.2, cwire = 0.15e-15 }

[[corner]]
name    = "ff_hot_low"
process = "ff"
vdd     = 0.665
temp    = 125
params  = { rfactor = 0.8, cfactor = 0.8, cwire = 0.15e-15 }

[[corner]]
name    = "ff_rc_high"
process = "ff"
vdd     = 0.735
temp    = -40
params  = { rfactor = 1.2, cfactor = 1.2, cwire = 0.15e-15 }

[[corner]]
name    = "ss_rc_low"
process = "ss"
vdd     = 0.665
temp    = 125
params  = { rfactor = 0.8, cfactor = 0.8, cwire = 0.15e-15 }

[[bench]]
name = "bias"
deck = "benches/bias.sp"
endef
export CROSS_TOML

$(CROSS_CONFIG): mk/crossings.mk
	@mkdir -p $(dir $@)
	printf '%s\n' "$$CROSS_TOML" > $@
	$(SIGNOFF) validate $@

# ----------------------------------------------------------------------------
# Runs and the results page
# ----------------------------------------------------------------------------
# Each bench runs once at each crossing, two ngspice runs at a time, and each
# run keeps going after another misses a row. A run counts as done when the
# sign-off command wrote its row table, so a missed row is read from there
# by the generator, and only a run that left no table stops the target.
#
# signoff runs the rows of one bench side by side unless told otherwise, so
# every call takes one core and make holds the count to two.

crossings: netlist rtl
	$(MAKE) --no-print-directory -j2 -k crossing-runs
	$(PYTHON) benches/crossings.py --prefix $(CROSS_PREFIX) --out $(CROSS_DOC)

crossing-runs: $(CROSS_RUNS)

define crossing_run
$(CROSS_PREFIX)$(1)-$(2)/spec/table.md: $(NETLISTS) $(or $(CROSS_DECK_$(1)),benches/$(1).sp) \
        $(wildcard spice/*.sp) signoff/pll.toml signoff/pll.limits.toml | $(CROSS_CONFIG)
	$(SIGNOFF) sim $(CROSS_CONFIG) $(1) -j 1 --corner $(subst -,_,$(2)) \
	    --out $(CROSS_PREFIX)$(1)-$(2) > $(CROSS_PREFIX)$(1)-$(2).log 2>&1; \
	    cat $(CROSS_PREFIX)$(1)-$(2).log; test -f $$@
endef
$(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSSINGS),$(eval $(call crossing_run,$(b),$(c)))))
