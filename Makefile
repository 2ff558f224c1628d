# ----------------------------------------------------------------------------
# Makefile  Casrail simulation, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/casrail.toml
BLOCKS  := casrail_input casrail_fold casrail_output casrail_bias casrail_cal casrail_trim
BENCHES := loop cmshift offset swing supply follower step stability startup input disabled model \
           trim trim_dac trim_search follower_margin cal_recovery vddd_absent
PYTHON  ?= python3
JOBS    ?= 8
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

CROSSINGS        := ss_cold_3v6 ff_hot_3v6 ss_bcs_hot ss_bcs_cold ff_wcs_cold ff_wcs_hot
CROSSING_BENCHES := input startup loop swing trim_dac follower_margin latch_state

.PHONY: sim test pytest signoff plots stretch crossings layout layout-plot extract rules clean \
        $(addprefix sim-,$(BENCHES)) $(addprefix crossing-,$(CROSSINGS)) $(addprefix signoff-,$(SIGNOFF_RUNS))

# benches at the typical corner, then one results table
sim:
	@$(MAKE) --no-print-directory -j$(JOBS) $(addprefix sim-,$(BENCHES))
	@head -n 2 build/signoff/casrail.sim.loop/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/casrail.sim.$$bench/spec/table.md; done

$(addprefix sim-,$(BENCHES)): sim-%:
	@mkdir -p build
	@signoff sim $(CONFIG) $* --corner typ > build/sim-$*.log 2>&1 || { cat build/sim-$*.log; exit 1; }

test: pytest layout extract rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The block configurations run beside the main one, two cores each, so the
# cores stay busy while a block's rule checks run on one. Each log is
# printed whole once every run has ended.
SIGNOFF_RUNS := $(BLOCKS) casrail

signoff: extract
	@mkdir -p build
	@status=0; $(MAKE) --no-print-directory -k -j$(words $(SIGNOFF_RUNS)) \
	  $(addprefix signoff-,$(SIGNOFF_RUNS)) || status=1; \
	  for run in $(SIGNOFF_RUNS); do cat build/signoff-$$run.log; done; \
	  echo "--- signoff/pending"; cat signoff/pending; exit $$status

$(addprefix signoff-,$(BLOCKS)): signoff-%:
	@signoff run signoff/$*.toml -j 2 > build/signoff-$*.log 2>&1

signoff-casrail:
	@signoff run $(CONFIG) -j $(JOBS) > build/signoff-casrail.log 2>&1

# curves of the last sign-off run and the layout plots, failing on any missing run file
plots: layout-plot
	$(PYTHON) scripts/plot_curves.py

# the model's bandwidth ratio for changed input stages, from the last sign-off run
stretch:
	$(PYTHON) model/stretch.py

# each block's shortest bench at the crossings of the specified ranges
crossings:
	@mkdir -p build/crossings
	@$(MAKE) --no-print-directory -j$(JOBS) $(addprefix crossing-,$(CROSSINGS))
	$(PYTHON) scripts/crossings_table.py $(CROSSINGS)

# a missed row is recorded in the table, so only a run that leaves no table stops here
$(addprefix crossing-,$(CROSSINGS)): crossing-%:
	@signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $* --samples 0 -j 1 \
	  --out build/crossings/$* > build/crossings/$*.log 2>&1; \
	  test -s build/crossings/$*/spec/table.md || { cat build/crossings/$*.log; exit 1; }
	@echo "crossing $*: $$(grep '^row .* missed' build/crossings/$*.log | grep -vc stretch) binding rows missed"

# drawn blocks, GDS and plots
GDS       := $(BLOCKS:%=build/layout/%.gds)
EXTRACTED := $(BLOCKS:%=build/extracted/%.spice)

layout: $(GDS) build/layout/casrail_shift.gds

.SECONDARY: $(EXTRACTED)

build/layout/%.gds: layout/%.tcl layout/casrail_units.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "layout: $@ was not written"; exit 1; }
	@grep "^$*:" build/layout/$*.log

# the calibration block places the level shifter
build/layout/casrail_cal.gds: layout/casrail_shift.tcl
build/extracted/casrail_cal.spice: ip/casrail_shift.spice

# and so does the trim block
build/layout/casrail_trim.gds: layout/casrail_shift.tcl
build/extracted/casrail_trim.spice: ip/casrail_shift.spice
build/layout/casrail_cal.gds build/layout/casrail_trim.gds: layout/casrail_rows.tcl

layout-plot: layout
	@for block in $(BLOCKS); do $(KLAYOUT_PYTHON) scripts/plot_layout.py --cell $$block || exit 1; done

# Magic's extraction of each block, then the junctions of the wells that sit on
# a signal net, which Magic leaves out: the netlists that the benches simulate,
# and the wiring match of each pair's two drains, which meet the two sides of
# one fold node pair
extract: build/extracted/casrail_input_well.spice build/extracted/casrail_fold_well.spice \
         build/extracted/casrail_bias_well.spice build/extracted/casrail_output.spice \
         build/extracted/casrail_cal.spice build/extracted/casrail_trim.spice
	@for block in casrail_input casrail_fold; do \
	  $(PYTHON) scripts/drain_match.py build/extracted/$${block}_well.spice --cell $$block \
	    --pair dn_p,dn_m --pair dp_p,dp_m || exit 1; done
	$(PYTHON) scripts/drain_match.py build/extracted/casrail_trim.spice --cell casrail_trim --pair dp_p,dp_m

build/extracted/%.spice: build/layout/%.gds ip/%.spice
	@mkdir -p build/extracted
	signoff extract layout/extract.toml $* > build/extracted/$*.log 2>&1 || { cat build/extracted/$*.log; exit 1; }
	@test -s $@ || { cat build/extracted/$*.log; echo "extract: $@ was not written"; exit 1; }

WELLS_casrail_input := ptail
WELLS_casrail_fold  := lt gp lb
WELLS_casrail_bias  := z2 z4

build/extracted/%_well.spice: build/extracted/%.spice scripts/well_cap.py
	$(PYTHON) scripts/well_cap.py --gds build/layout/$*.gds --cell $* \
	  --netlist $< $(WELLS_$*:%=--net %) --substrate vss --out $@

# the project's own measurement of LU.b and the wide-metal spacing rules
rules: layout
	@for block in $(BLOCKS) casrail_shift; do \
	  echo "$$block:"; $(PYTHON) scripts/check_rules.py build/layout/$$block.gds --cell $$block || exit 1; done

clean:
	rm -rf build
