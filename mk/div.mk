# ============================================================================
# div.mk                    long divider run at three corners
# ============================================================================

DIV_LONG := $(BUILD)/div-long

.PHONY: div-long

# ----------------------------------------------------------------------------
# Long sequences and speed scan
# ----------------------------------------------------------------------------
# Each corner runs at both wire loads, two ngspice runs at a time. The row
# table, the figures and the log stay in build/div-long, and the target
# fails when signoff does.

div-long: netlist
	@mkdir -p $(DIV_LONG)
	$(SIGNOFF) sim signoff/pll.toml div --corner ss,tt,ff --at long=1 -j 2 \
	    --out $(DIV_LONG)/run > $(DIV_LONG)/signoff.log 2>&1; \
	status=$$?; \
	cat $(DIV_LONG)/signoff.log; \
	for log in $(DIV_LONG)/run/spec/div/*/run.log; do \
	    echo "== $$log"; \
	    grep -E '^(run |  run |errors|ftop_ghz|fmax_ok_ghz|cpu_s|div corner|Error)' $$log; \
	done > $(DIV_LONG)/figures.txt; \
	cp $(DIV_LONG)/run/spec/table.md $(DIV_LONG)/table.md; \
	exit $$status
