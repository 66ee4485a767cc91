# Build rules of alnus-sar

NGSPICE ?= ngspice
PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

.PHONY: all convert model test

# Converter at one corner
all: convert

convert: cosim gds
	$(SIGNOFF) sim signoff/adc.toml convert --corner $(CORNER)

# Real-number model at one corner, its block runs included
SAMPLES ?= 0

model: gds
	$(SIGNOFF) sim signoff/adc.toml model --corner $(CORNER) --samples $(SAMPLES)

test: cosim
	$(PYTHON) -m pytest -q tests

# Drawn cells (klayout.db)
.PHONY: gds

gds: build/gds/cdac.gds build/gds/preamp_bias.gds build/gds/preamp.gds build/gds/strongarm.gds build/gds/offset_trim.gds

build/gds/cdac.gds: layout/cdac.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/cdac.py $@

build/gds/preamp_bias.gds build/gds/preamp.gds build/gds/strongarm.gds build/gds/offset_trim.gds: build/gds/%.gds: layout/%.py layout/shapes.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/$*.py $@

# Typed-out capacitor array and offset trim
spice/cdac.spice: scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py $@

spice/offset_trim.spice: scripts/gen_offset_trim.py
	$(PYTHON) scripts/gen_offset_trim.py $@

COSIM_DIR := build/cosim
COSIM_LIBRARY := $(COSIM_DIR)/sar_ctrl_cosim.so
COSIM_SOURCES := rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv
COSIM_WORK := $(COSIM_DIR)/vlnggen
COSIM_VERILATOR_FLAGS := --top-module sar_ctrl_cosim

.PHONY: cosim clean-cosim

cosim: $(COSIM_LIBRARY)

# vlnggen names its output after a source ending in .v, so from .sv sources it writes ".so".
# It also quits with status 0 when Verilator fails, hence the test for the library.
$(COSIM_LIBRARY): $(COSIM_SOURCES)
	rm -rf $(COSIM_WORK) $@
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && $(NGSPICE) vlnggen -- $(COSIM_VERILATOR_FLAGS) $(abspath $(COSIM_SOURCES)) </dev/null
	test -f $(COSIM_WORK)/.so
	mv $(COSIM_WORK)/.so $@

clean-cosim:
	rm -rf $(COSIM_DIR)

# Crossings of the specification's ranges that the three corners leave out, outside CI.
# Each is the locked corner with one of supply or temperature moved to its other end; the
# drawn comparator's nominal offset runs there too.
CROSSINGS := ss_cold:vdd=1.89 ff_hot:vdd=1.71 ss_cold:temp=105 ff_hot:temp=-40
CROSSING_BENCHES := convert settle decide offset
JOBS ?= 8

.PHONY: crossings

crossings: cosim gds
	status=0; \
	for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; at=$${crossing#*:}; place=$$corner-$$(echo $$at | tr = -); \
	  echo "== $$corner at $$at"; \
	  $(SIGNOFF) sim signoff/adc.toml $(CROSSING_BENCHES) --corner $$corner --at $$at -j $(JOBS) \
	    --out build/crossings/$$place || status=1; \
	  $(SIGNOFF) sim signoff/comparator.toml offset --corner $$corner --at $$at -j $(JOBS) \
	    --out build/crossings/$$place-nominal || status=1; \
	done; \
	echo "== passives against transistors"; \
	$(SIGNOFF) sim signoff/crossings/passives.toml $(CROSSING_BENCHES) --corner tt_passives_high,tt_passives_low \
	  -j $(JOBS) --out build/crossings/passives || status=1; \
	$(SIGNOFF) sim signoff/crossings/comparator_passives.toml offset --corner tt_passives_high,tt_passives_low \
	  -j $(JOBS) --out build/crossings/passives-nominal || status=1; \
	exit $$status

# Whole-converter calibrations with still inputs and with a full-scale tone, at every corner,
# outside CI (about 12 CPU minutes a corner); results in doc/trim_tone.rst
.PHONY: trim-tone

trim-tone: cosim gds
	$(SIGNOFF) sim signoff/long/trim_tone.toml trim_tone --corner tt,ss_cold,ff_hot -j 3 --out build/trim_tone

# Controller: self-checking bench and reset test in Icarus, and the stock OpenROAD flow
.PHONY: logic flow

logic:
	$(PYTHON) scripts/logic_bench.py --out build/logic

flow:
	scripts/flow.sh build/flow

# Datasheet: results table and plots from a finished `signoff run signoff/adc.toml`, and the array's map
# (the plots need matplotlib, the map klayout as well)
RUN ?= build/signoff/adc/spec
RUN_NAME ?= signoff run signoff/adc.toml
.PHONY: datasheet

datasheet:
	$(PYTHON) scripts/results_table.py $(RUN)/values.csv --config signoff/adc.toml \
	  --source "spec/values.csv of \`$(RUN_NAME)\`" --output doc/results_table.rst
	cd scripts && $(PYTHON) plot_results.py --model $(abspath $(RUN))/model/tt_sample_1 \
	  --convert $(abspath $(RUN))/convert/tt --run "$(RUN_NAME)" --out $(abspath doc)
	$(PYTHON) scripts/render_cdac_map.py doc/cdac_map.png

# Pictures of the drawn cells, from their GDS
DRAWN := cdac preamp_bias preamp strongarm offset_trim
.PHONY: pictures

pictures: gds
	for cell in $(DRAWN); do $(PYTHON_EXE) scripts/render_layout.py build/gds/$$cell.gds doc/$${cell}_layout.png; done
