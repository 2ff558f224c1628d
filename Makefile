# ----------------------------------------------------------------------------
# Makefile  Casrail simulation, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/casrail.toml
BENCHES := loop cmshift offset swing supply follower step stability startup input disabled
PYTHON  ?= python3
JOBS    ?= 8

.PHONY: sim test pytest signoff plots crossings clean $(addprefix sim-,$(BENCHES))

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

# each block's shortest bench at the crossings of the specified ranges
CROSSINGS         := ss_cold_3v6 ff_hot_3v6 ss_bcs_hot ss_bcs_cold ff_wcs_cold ff_wcs_hot
CROSSING_BENCHES  := input startup loop swing

crossings:
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    -j $(JOBS) --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	  tail -n 1 build/crossings/$$corner.log; \
	done
	$(PYTHON) scripts/crossings_table.py $(CROSSINGS)

clean:
	rm -rf build
