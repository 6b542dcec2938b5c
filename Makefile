# causeway-beam transmit channel
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
IVERILOG ?= iverilog
VVP ?= vvp
RTL_FLAGS := -g2012 -Wall -I rtl -I benches
RTL_SOURCES := rtl/phase_ctrl.sv rtl/phase_table.svh
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
.DEFAULT_GOAL := all

.PHONY: help all setup rtl layout picture table compression model-table logic flow datasheet beam test test-python test-rtl signoff check typical times crossed clean

help: ## List the targets
	@grep -E '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 16

# Everything the benches need; typical and check share it
all: rtl layout ## Everything the benches need: the controller, the decode table and every drawn block

# Python packages that the measurement code and tests import
setup: ## Install the Python packages that the measurement code and tests import
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

# Controller for d_cosim and the decode table for the benches
rtl: build/rtl/phase_ctrl_cosim.vvp build/rtl/phase_table.inc ## Build the controller for d_cosim and the decode table for the benches

build/rtl/phase_ctrl_cosim.vvp: rtl/phase_ctrl_cosim.sv $(RTL_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s phase_ctrl_cosim -o $@ rtl/phase_ctrl_cosim.sv rtl/phase_ctrl.sv

build/rtl/phase_table.inc: rtl/phase_table.svh scripts/phase_table_spice.py measure/testpin.py
	$(PYTHON) scripts/phase_table_spice.py $< $@

# Drawn core from its klayout.db script; never committed
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: build/layout/vsps_core.gds ## Draw every drawn block from its klayout.db script into build/layout

build/layout/vsps_core.gds: layout/vsps_core.py
	$(KLAYOUT_ENV) klayout -zz -r layout/vsps_core.py

# Picture of the drawn core for the README
picture: build/layout/vsps_core.gds ## Redraw the core picture doc/vsps_core.png
	$(KLAYOUT_ENV) klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=doc/vsps_core.png

# Decode table from a weight-pair sweep of the whole channel at tt, on the extracted core (about 6 CPU minutes)
table: build/rtl/phase_ctrl_cosim.vvp build/layout/vsps_core.gds ## Regenerate rtl/phase_table.svh from a weight-pair sweep at tt on the extraction
	$(PYTHON) scripts/gen_phase_table.py
	$(MAKE) rtl

# Compression curve at tt for the model, on the extracted core (about 6 CPU minutes)
compression: rtl layout ## Output compression curve at tt for the model
	signoff sim tools/compression.toml compression --corner tt --out build/compression

# Model parameters at tt for the logic bench and the datasheet: the model bench's
# block simulations, then the compression curve (about 13 CPU minutes)
model-table: rtl layout compression ## Rebuild model/txch_tt.tab from the model bench and the compression curve at tt
	signoff sim signoff/txch.toml model --corner tt --out build/model-table
	cat build/model-table/spec/model/tt/txch_model.tab \
	  build/compression/spec/compression/tt/compression.tab > model/txch_tt.tab

# Logic bench around the model, and the controller's reset test
logic: ## Run the logic bench around the model and the reset test
	sh benches/logic.sh

# Controller through the kit's stock OpenROAD flow into build/flow (about 2.5 minutes)
flow: ## Take the controller through the kit's OpenROAD flow into build/flow
	sh flow/run.sh

# Datasheet plots from a whole run's spec folder, e.g. RUN=build/signoff/txch/spec NAME="CI run of commit abc1234"
datasheet: ## Redraw the datasheet plots from a whole run (RUN=DIR NAME="...")
	$(PYTHON) scripts/datasheet_plots.py --spec $(RUN) --run-name "$(NAME)" --out doc

# Beam patterns of an 8-channel array from the model's tt table
beam: ## Draw the datasheet's beam patterns from the model's tt table
	$(PYTHON) scripts/beam_pattern.py --png doc/plot_beam.png --run-name "its tt table (model/txch_tt.tab)"

# Own tests
test: test-python test-rtl ## Run the Python and RTL tests

test-python: ## Run the Python tests of the measurement code and generators
	$(PYTHON) -m pytest -q tests

build/rtl/tb_phase_ctrl.vvp: tests/rtl/tb_phase_ctrl.sv benches/phase_table_text.svh $(RTL_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s tb_phase_ctrl -o $@ tests/rtl/tb_phase_ctrl.sv rtl/phase_ctrl.sv

test-rtl: build/rtl/tb_phase_ctrl.vvp ## Run the controller's self-check in Icarus
	$(VVP) -n $< +table=rtl/phase_table.svh

# Sign-off of every configuration; only SIGNOFF PASS is signed off
signoff: all ## Run signoff on every configuration in signoff/; only SIGNOFF PASS is signed off
	@echo "== signoff/pending"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== bench run times (s)"; $(PYTHON) scripts/bench_times.py $(TIME_FOLDERS) || status=1; \
	exit $$status

check: setup all test signoff ## Build everything, run the tests and sign off every configuration (what CI runs)

# The channel at the typical corner
typical: setup all ## Build everything, then run the ac and main benches at tt
	@echo "typical: controller, decode table and drawn blocks are built; running ac and main at tt"
	signoff sim signoff/txch.toml ac main --corner tt --samples 0
	@echo "typical: done"

# Run time of each bench at each corner, from the last whole run: the channel first, then the drawn blocks
# (a shell glob, so that the configurations run in the same recipe are found)
TIME_FOLDERS = build/signoff/txch/spec $$(for d in build/signoff/*/spec; do [ -d "$$d" ] && [ "$$d" != build/signoff/txch/spec ] && echo "$$d"; done)
times: ## Print the run time and share of each bench at each corner of the last whole run
	$(PYTHON) scripts/bench_times.py $(TIME_FOLDERS)

# Short benches at the crossed corners of scripts/crossed.toml, outside CI
CROSSED_CORNERS := fast_hot_low slow_cold_high slow_dev_fast_rc fast_dev_slow_rc slow_cold_high_lowdig
CROSSED_BENCHES := ac stress testpin seq
crossed: rtl ## Run the short benches at the crossed corners, outside CI
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  signoff sim scripts/crossed.toml $$bench --corner $$corner --samples 0 --out build/crossed/$$bench-$$corner \
	    | grep -E "^(row|$$bench )" || echo "crossed: $$bench at $$corner gave no figures"; \
	done; done

clean: ## Remove build/
	rm -rf build
