# ----------------------------------------------------------------------------
# Makefile  Casrail simulation, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/casrail.toml
INPUT   := signoff/casrail_input.toml
BENCHES := loop cmshift offset swing supply follower step stability startup input disabled model
PYTHON  ?= python3
JOBS    ?= 8
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

CROSSINGS        := ss_cold_3v6 ff_hot_3v6 ss_bcs_hot ss_bcs_cold ff_wcs_cold ff_wcs_hot
CROSSING_BENCHES := input startup loop swing

.PHONY: sim test pytest signoff plots stretch crossings layout layout-plot extract rules clean \
        $(addprefix sim-,$(BENCHES)) $(addprefix crossing-,$(CROSSINGS))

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

signoff: extract
	signoff run $(INPUT)
	signoff run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

# curves of the last sign-off run and the layout plot, failing on any missing run file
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

# extraction with the ptail well junction, the netlist that the benches simulate
extract: build/extracted/casrail_input_well.spice

build/extracted/casrail_input.spice: build/layout/casrail_input.gds ip/casrail_input.spice
	@mkdir -p build/extracted
	signoff extract $(INPUT) casrail_input > build/extracted/extract.log 2>&1 || { cat build/extracted/extract.log; exit 1; }
	@test -s $@ || { cat build/extracted/extract.log; echo "extract: $@ was not written"; exit 1; }

build/extracted/casrail_input_well.spice: build/extracted/casrail_input.spice scripts/well_cap.py
	$(PYTHON) scripts/well_cap.py --gds build/layout/casrail_input.gds --cell casrail_input \
	  --netlist build/extracted/casrail_input.spice --net ptail --substrate vss --out $@

# the project's own measurement of LU.b and the wide-metal spacing rules
rules: layout
	$(PYTHON) scripts/check_rules.py build/layout/casrail_input.gds --cell casrail_input

clean:
	rm -rf build
