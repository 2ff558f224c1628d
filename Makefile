# ----------------------------------------------------------------------------
# Makefile  Casrail simulation, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/casrail.toml
BENCHES := loop cmshift offset swing supply follower step stability startup input disabled
PYTHON  ?= python3
JOBS    ?= 8
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: sim test pytest signoff plots layout layout-plot clean $(addprefix sim-,$(BENCHES))

# benches at the typical corner, then one results table
sim:
	@$(MAKE) --no-print-directory -j$(JOBS) $(addprefix sim-,$(BENCHES))
	@head -n 2 build/signoff/casrail.sim.loop/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/casrail.sim.$$bench/spec/table.md; done

$(addprefix sim-,$(BENCHES)): sim-%:
	@mkdir -p build
	@signoff sim $(CONFIG) $* --corner typ > build/sim-$*.log 2>&1 || { cat build/sim-$*.log; exit 1; }

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

plots:
	$(PYTHON) scripts/plot_curves.py

# drawn input stage, GDS and its plot
layout: build/layout/casrail_input.gds

build/layout/casrail_input.gds: layout/casrail_input.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/casrail_input.log 2>&1 < /dev/null || { cat build/layout/casrail_input.log; exit 1; }
	@test -s $@ || { cat build/layout/casrail_input.log; echo "layout: $@ was not written"; exit 1; }
	@grep "casrail_input:" build/layout/casrail_input.log

layout-plot: layout
	$(KLAYOUT_PYTHON) scripts/plot_layout.py

clean:
	rm -rf build
