# ----------------------------------------------------------------------------
# Makefile  Casrail simulation, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/casrail.toml
BENCHES := loop cmshift offset swing supply follower step stability startup input disabled
PYTHON  ?= python3
JOBS    ?= 8

.PHONY: sim test pytest signoff plots clean $(addprefix sim-,$(BENCHES))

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

clean:
	rm -rf build
