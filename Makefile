# sg13blocks build and test

PYTHON ?= python3
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

DESIGN := designs/opamp.toml
CELLS := pair_input mirror_bias mirror_load cap_cc res_rz guard_ring mirror_nbias cascode_ref \
	cascode_copy stage_second pair_error mirror_sink mirror_copy mirror_source res_lag cap_lag \
	mirror_aux pair_nerror mirror_ntail tail_switch switch_ref mirror_steer mirror_fold \
	bias_second bias_error
SOURCES := $(shell find sg13blocks -name '*.py' -o -name '*.j2')

LAYOUTS := $(CELLS:%=build/layout/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)

# The capacitors hold no Activ, so LU.b has nothing to measure in them and the check would fail them
LATCHUP_LAYOUTS := $(filter-out build/layout/cap_cc.gds build/layout/cap_lag.gds,$(LAYOUTS))

.PHONY: all test pytest checks signoff schematic-benches after-signoff buffer tail-switch \
	schematic-crossings analysis process mc noise matched ports clean

# Print how long a stage took and pass its status on
define timed
	@echo '$(1)'; start=$$(date +%s); $(1); status=$$?; \
		echo "=== $@ took $$(($$(date +%s) - start)) s, exit $$status"; exit $$status
endef

all: $(LAYOUTS) $(NETLISTS) build/netlist/opamp.spice

# Draw one cell: netlist, Magic Tcl, .mag and GDS
build/layout/%.gds build/netlist/%.spice: $(DESIGN) $(SOURCES)
	$(PYTHON) -m sg13blocks.build --design $(DESIGN) --out build $*

# Render the op amp from its cells, which must be built first so that their ports can be checked
build/netlist/opamp.spice: $(NETLISTS) $(DESIGN) $(SOURCES)
	$(PYTHON) -m sg13blocks.build --design $(DESIGN) --out build opamp

test: pytest checks signoff schematic-benches after-signoff

# Tests that read what signoff wrote are held back until it has run
pytest: all
	$(call timed,$(PYTHON) -m pytest -v --durations=15 -m "not after_signoff" tests)

# Run the project's own GDS checks and the assembly rules on every built cell
checks: all
	$(call timed,$(PYTHON) -m sg13blocks.checks.structure $(LAYOUTS) && \
		$(PYTHON) -m sg13blocks.checks.latchup $(LATCHUP_LAYOUTS) && \
		$(PYTHON) -m sg13blocks.checks.wide_metal $(LAYOUTS) && \
		$(PYTHON) -m sg13blocks.checks.ports $(LAYOUTS))

signoff: all
	$(call timed,signoff run signoff/opamp.toml)

# The hand model is compared with the schematic alone, through one run of the AC and
# operating-point benches at the three corners; it keeps working once the op amp has a layout.
# The corners go through a variable, since a comma would end the argument of timed.
SCHEMATIC_BENCHES := build/schematic_benches
THREE_CORNERS := tt,ss_hot,ff_cold
schematic-benches: all
	$(call timed,signoff sim signoff/opamp.toml loop rout supply buffer noise psrr --schematic \
		--corner $(THREE_CORNERS) --out $(SCHEMATIC_BENCHES))

after-signoff:
	$(call timed,$(PYTHON) -m pytest -v --durations=15 -m after_signoff tests && \
		$(PYTHON) -m sg13blocks.checks.matched --netlists build/signoff/opamp/netlists)

# Check every cell's origin, size and ports against the assembly rules and write the README's
# port table
ports: all
	$(PYTHON) -m sg13blocks.checks.ports $(LAYOUTS) --readme README.md

# Compare each matched net's extracted capacitance with its hand figure, then the total
# extracted capacitance of each matched net pair, in the netlists of the last signoff run
matched:
	$(PYTHON) -m sg13blocks.checks.wiring --netlists build/signoff/opamp/netlists
	$(PYTHON) -m sg13blocks.checks.matched --netlists build/signoff/opamp/netlists

# Run the buffer bench at the three corners and print its figures, one line each
buffer: all
	signoff sim signoff/opamp.toml buffer --corner tt,ss_hot,ff_cold --out build/buffer
	@for corner in tt ss_hot ff_cold; do \
		$(PYTHON) -m sg13blocks.post buffer --folder build/buffer/spec/buffer/$$corner > build/buffer/$$corner.txt || exit 1; \
		sed "s/^/$$corner./" build/buffer/$$corner.txt; \
	done

# Print the output devices' currents at 0.2 V, 0.5 V and 0.8 V and the steered tail
tail-switch: all
	$(PYTHON) -m sg13blocks.analysis.tail_switch --design $(DESIGN) --work build/tail_switch

# Run the schematic at the crossings that the design targets name, outside CI. signoff sim
# holds every row of a bench at each level and exits 1 when one misses, although only the
# margins bind at 0.2 V and 0.8 V, so each run goes on and its figures are read from its table.
SCHEMATIC_CROSSINGS := build/schematic_crossings
schematic-crossings: all
	-signoff sim signoff/crossings.toml loop --schematic --corner ss_hot_bcs,ff_cold_wcs \
		--at level=0.2,0.5,0.8 --out $(SCHEMATIC_CROSSINGS)/loop
	-signoff sim signoff/crossings.toml loop --schematic --corner ss_cold_low \
		--at level=0.2,0.8 --out $(SCHEMATIC_CROSSINGS)/loop_low_supply
	-signoff sim signoff/crossings.toml supply --schematic --corner ff_hot_high \
		--out $(SCHEMATIC_CROSSINGS)/supply
	-signoff sim signoff/crossings.toml loop --schematic --corner ff_hot_high \
		--at level=0.2 --out $(SCHEMATIC_CROSSINGS)/loop_high_supply
	-signoff sim signoff/crossings.toml thd --schematic --corner ss_cold_low \
		--out $(SCHEMATIC_CROSSINGS)/thd
	-signoff sim signoff/crossings.toml rout --schematic --corner tt,ss_hot --at vdd=1.14 \
		--out $(SCHEMATIC_CROSSINGS)/rout_low_supply
	-signoff sim signoff/crossings.toml rout --schematic --corner ss_cold_low \
		--out $(SCHEMATIC_CROSSINGS)/rout_cold_low

# Print the hand analysis and its comparison with ngspice: each device and the buffer alone,
# then the whole op amp against the schematic benches, whose table goes into the document
analysis: schematic-benches
	$(PYTHON) -m sg13blocks.analysis.examples
	$(PYTHON) -m sg13blocks.analysis.sizing --design $(DESIGN)
	$(PYTHON) -m sg13blocks.analysis.versus --design $(DESIGN) --work build/versus
	$(PYTHON) -m sg13blocks.analysis.versus --design $(DESIGN) \
		--values $(SCHEMATIC_BENCHES)/spec/values.csv --document doc/hand_analysis.rst

# Noise at 1 MHz at the three corners with the shares of the input pair and the first-stage
# load, which only the schematic's device names give
noise: all
	signoff sim signoff/opamp.toml noise_shares --schematic --corner tt,ss_hot,ff_cold \
		--out build/noise

# Mismatch Monte Carlo of the offset at tt: 300 fixed-seed samples of the offset bench on the
# schematic, their statistics against the hand model, a histogram in build/mc and the table
# in the document
mc: all
	$(PYTHON) -m sg13blocks.analysis.mc --samples 300 --out build/mc --design $(DESIGN) \
		--document doc/hand_analysis.rst

# Refit the square law, resweep gm/Id for the geometries in the design and rewrite the table of the document
process:
	$(PYTHON) -m sg13blocks.analysis.process_fit --design $(DESIGN) --work build/process_fit
	$(PYTHON) -m sg13blocks.analysis.noise_fit --design $(DESIGN) --work build/noise_fit
	$(PYTHON) -m sg13blocks.analysis.doc_tables

# Write the document's process-fit table from the committed fit
.PHONY: doc
doc:
	$(PYTHON) -m sg13blocks.analysis.doc_tables

clean:
	rm -rf build
