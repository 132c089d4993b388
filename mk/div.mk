# ============================================================================
# div.mk                    long divider run at three corners
# ============================================================================

DIV_LONG       := $(BUILD)/div-long
DIV_LONG_PARTS := 1 2 3

.PHONY: div-long

# ----------------------------------------------------------------------------
# Long sequences and speed scan
# ----------------------------------------------------------------------------
# The long mode runs in three parts, because the whole of it on one deck
# passed the sign-off command's 30-minute limit on one run. Each part runs
# at every corner and both wire loads, two ngspice runs at a time, in its
# own folder, and every part runs even after one fails.
#
# The long mode has no release run, so signoff reports divider_release as
# not measured and exits with a failure on every part. The target therefore
# judges each part by its rows: divider and divider_wire2x must be met, and
# no other row may be anything but met or that release row.

div-long: netlist
	@mkdir -p $(DIV_LONG)
	@rm -f $(DIV_LONG)/signoff.log $(DIV_LONG)/figures.txt $(DIV_LONG)/table.md
	@status=0; \
	for part in $(DIV_LONG_PARTS); do \
	    log=$(DIV_LONG)/part$$part.log; \
	    $(SIGNOFF) sim signoff/pll.toml div --corner ss,tt,ff --at long=$$part -j 2 \
	        --out $(DIV_LONG)/part$$part > $$log 2>&1; \
	    { echo "== part $$part"; cat $$log; } >> $(DIV_LONG)/signoff.log; \
	    grep -q '^row divider, met' $$log || status=1; \
	    grep -q '^row divider_wire2x, met' $$log || status=1; \
	    if grep '^row ' $$log | grep -v ', met on the schematic' \
	        | grep -qv '^row divider_release, not measured'; then status=1; fi; \
	    for run in $(DIV_LONG)/part$$part/spec/div/*/run.log; do \
	        echo "== $$run"; \
	        grep -E '^(run |  run |errors|ftop_ghz|fmax_ok_ghz|cpu_s|div corner|Error)' $$run; \
	    done >> $(DIV_LONG)/figures.txt; \
	    { echo "## part $$part"; echo; cat $(DIV_LONG)/part$$part/spec/table.md; echo; } \
	        >> $(DIV_LONG)/table.md || status=1; \
	done; \
	cat $(DIV_LONG)/signoff.log; \
	exit $$status
