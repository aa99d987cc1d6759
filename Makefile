# Jolmir build and test

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow_cold fast_hot

# Crossings of the specified ranges, outside CI
CROSSING_CONFIG := signoff/crossings/jolmir_crossings.toml
CROSSINGS := ff_hot_low ss_hot_low ff_cold_low sf_cold_low sf_hot_low fs_cold_low fs_hot_low
CROSSING_BENCHES := sink loop startup ref_supply
CROSSING_JOBS ?= 2

.PHONY: setup top test pytest model model-check kit-rules signoff layout plots prbs ref-supply crossings

# Install the Python packages and check the tools of the image
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	@command -v ngspice >/dev/null || { echo "setup: ngspice is not on PATH" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff is not on PATH" >&2; exit 1; }
	@command -v verilator >/dev/null || { echo "setup: verilator is not on PATH" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models" || { echo "setup: the IHP SG13G2 kit is not under PDK_ROOT" >&2; exit 1; }

# Run the four lanes with data at the typical corner
top: setup
	signoff sim signoff/jolmir.toml top --corner tt

# Run the measurement tests, the model's testbench and the kit rules, then sign-off on every configuration
test: setup pytest model-check kit-rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Build the real-number model and its testbench with Verilator, then run the testbench
MODEL_SOURCES := model/jolmir_model.sv model/jolmir_model_tb.sv

model: build/model/jolmir_model_tb

build/model/jolmir_model_tb: $(MODEL_SOURCES)
	@mkdir -p build/model
	OBJCACHE= verilator --binary --timing -Wall -j 1 --build-jobs 1 --Mdir build/model \
	  --top-module jolmir_model_tb -o jolmir_model_tb $(MODEL_SOURCES) > build/model/build.log 2>&1 \
	  || { cat build/model/build.log; exit 1; }

model-check: model
	build/model/jolmir_model_tb

# Draw the master and sink array
layout:
	$(PYTHON_EXE) layout/jolmir_array.py

# Measure the latch-up distance and the spaces beside wide lines on the array
# Run the pipe under pipefail, so that a violated rule fails the target and not only tee.
kit-rules: layout
	bash -o pipefail -c '$(PYTHON_EXE) layout/kit_rules.py build/layout/jolmir_array.gds jolmir_array | tee build/kit_rules.txt'

# Draw the datasheet's plots from a finished sign-off run of jolmir (make signoff first)
PLOT_RUN ?= build/signoff/jolmir

plots: layout
	$(PYTHON_EXE) layout/jolmir_array_png.py
	$(PYTHON) doc/plots.py $(PLOT_RUN) --layout build/layout/jolmir_array.png --output doc/plots

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	grep -vE '^[[:space:]]*(#|$$)' signoff/pending || true; \
	exit $$status

# Regenerate the PRBS7 source of the top bench
prbs:
	$(PYTHON) benches/data/prbs7.py

# Supply sensitivity of the reference alone, outside CI
ref-supply: setup
	for corner in $(CORNERS); do signoff sim signoff/jolmir.toml ref_supply --corner $$corner; done

# Run the shortest benches once at every crossing, then write doc/crossings.rst
# A bench that fails at a crossing is a result, so the loop never stops early.
crossings: setup
	@mkdir -p build/crossings
	@for crossing in $(CROSSINGS); do \
	  { echo "== crossing $$crossing, $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	    command="signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) --corner $$crossing --samples 0 -j $(CROSSING_JOBS) --out build/crossings/$$crossing"; \
	    echo "\$$ $$command"; \
	    $$command; \
	    echo "== exit status $$?"; } 2>&1 | tee build/crossings/$$crossing.log; \
	done
	$(PYTHON) doc/crossings.py $(CROSSING_CONFIG) build/crossings doc/crossings.rst
