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
# own folder. Every part runs even after one fails, and the target fails
# when any part does.

div-long: netlist
	@mkdir -p $(DIV_LONG)
	@rm -f $(DIV_LONG)/signoff.log $(DIV_LONG)/figures.txt $(DIV_LONG)/table.md
	@status=0; \
	for part in $(DIV_LONG_PARTS); do \
	    echo "== part $$part" | tee -a $(DIV_LONG)/signoff.log; \
	    $(SIGNOFF) sim signoff/pll.toml div --corner ss,tt,ff --at long=$$part -j 2 \
	        --out $(DIV_LONG)/part$$part >> $(DIV_LONG)/signoff.log 2>&1 || status=1; \
	    for log in $(DIV_LONG)/part$$part/spec/div/*/run.log; do \
	        echo "== $$log"; \
	        grep -E '^(run |  run |errors|ftop_ghz|fmax_ok_ghz|cpu_s|div corner|Error)' $$log; \
	    done >> $(DIV_LONG)/figures.txt; \
	    { echo "## part $$part"; echo; cat $(DIV_LONG)/part$$part/spec/table.md; echo; } \
	        >> $(DIV_LONG)/table.md || status=1; \
	done; \
	cat $(DIV_LONG)/signoff.log; \
	exit $$status
