# Jolmir build and test

PYTHON_EXE ?= python3

# Python environment of the project
# PATH is exported with the environment first, so every recipe and every post command that signoff
# starts from one runs its python3. A distribution Python refuses pip (externally managed).
VENV := build/venv
VENV_READY := $(VENV)/ready
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(CURDIR)/$(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow_cold fast_hot

# Crossings of the specified ranges, outside CI
CROSSING_CONFIG := signoff/crossings/jolmir_crossings.toml
CROSSINGS := ff_hot_low ss_hot_low ff_cold_low sf_cold_low sf_hot_low fs_cold_low fs_hot_low
CROSSING_BENCHES := sink source loop startup ref_supply dcop
CROSSING_JOBS ?= 2

# Lane sigma from more mismatch samples, outside CI
MISMATCH_BENCHES := sink source
MISMATCH_SAMPLES := 200
MISMATCH_CORNER := slow_cold
MISMATCH_JOBS ?= 3

.PHONY: setup top test pytest model model-check kit-rules signoff layout plots prbs ref-supply crossings mismatch

# Make the Python environment and check the tools of the image
setup: $(VENV_READY)
	@for tool in ngspice verilator signoff; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH ($$PATH)" >&2; exit 1; }; \
	done
	@version=$$(ngspice --version 2>&1 | grep -o 'ngspice-[0-9]*' | head -n 1); \
	echo "setup: $$(command -v ngspice), $$version"; \
	test "$$version" = ngspice-45 || { echo "setup: ngspice 45 is needed" >&2; exit 1; }
	@version=$$(verilator --version 2>&1 | head -n 1); \
	echo "setup: $$(command -v verilator), $$version"; \
	case "$$version" in "Verilator 5."*) ;; *) echo "setup: Verilator 5 is needed" >&2; exit 1 ;; esac
	@echo "setup: $$(command -v signoff)"
	@echo "setup: $$(command -v python3), $$(python3 --version)"
	@$(PYTHON_EXE) -c 'import klayout.db' || { echo "setup: $(PYTHON_EXE) has no klayout module" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models" || { echo "setup: the IHP SG13G2 kit is not under PDK_ROOT" >&2; exit 1; }

# Create the environment with the python3 of the original PATH and install the packages into it
$(VENV_READY): requirements.txt
	@test -x $(VENV)/bin/python3 || python3 -m venv $(VENV) || { rm -rf $(VENV); \
	  echo "setup: python3 -m venv failed, a Debian Python needs the python3-venv package" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	@touch $@

# Run the four lanes with data at the typical corner
top: setup
	signoff sim signoff/jolmir.toml top --corner tt

# Run the measurement tests, the model's testbench and the kit rules, then sign-off on every configuration
test: setup pytest model-check kit-rules signoff

pytest: $(VENV_READY)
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

# Draw the array, the bias and the bank
LAYOUT_CELLS := jolmir_array jolmir_bias jolmir_bank

layout:
	@for cell in $(LAYOUT_CELLS); do \
	  echo "$(PYTHON_EXE) layout/$$cell.py"; \
	  $(PYTHON_EXE) layout/$$cell.py || exit 1; \
	done

# Measure the latch-up distance and the spaces beside wide lines on every drawn cell
# Run each pipe under pipefail, so that a violated rule fails the target and not only tee.
kit-rules: layout
	@status=0; \
	for cell in $(LAYOUT_CELLS); do \
	  echo "== kit rules on $$cell"; \
	  bash -o pipefail -c "$(PYTHON_EXE) layout/kit_rules.py build/layout/$$cell.gds $$cell | tee build/kit_rules_$$cell.txt" || status=1; \
	done; \
	exit $$status

# Draw the datasheet's plots from a finished sign-off run of jolmir (make signoff first)
PLOT_RUN ?= build/signoff/jolmir

plots: layout $(VENV_READY)
	@for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) layout/picture.py $$cell || exit 1; done
	$(PYTHON) doc/plots.py $(PLOT_RUN) --layout build/layout/jolmir_array.png --layout-bias build/layout/jolmir_bias.png \
	  --layout-bank build/layout/jolmir_bank.png --output doc/plots

signoff: layout $(VENV_READY)
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	grep -vE '^[[:space:]]*(#|$$)' signoff/pending || true; \
	exit $$status

# Regenerate the PRBS7 source of the top bench
prbs: $(VENV_READY)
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

# Run each mismatch bench with many samples, then report the sigma with its confidence bounds
mismatch: setup layout
	@mkdir -p build/mismatch
	@status=0; \
	for bench in $(MISMATCH_BENCHES); do \
	  { echo "== mismatch $$bench, $$(date -u '+%Y-%m-%d %H:%M:%S UTC')"; \
	    command="signoff sim signoff/jolmir.toml $$bench --corner $(MISMATCH_CORNER) --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out build/mismatch/$$bench"; \
	    echo "\$$ $$command"; \
	    $$command; \
	    echo "== exit status $$?, $$(date -u '+%Y-%m-%d %H:%M:%S UTC')"; } 2>&1 | tee build/mismatch/$$bench.log; \
	  grep -q '^== exit status 0,' build/mismatch/$$bench.log || status=1; \
	done; \
	$(PYTHON) doc/mismatch.py build/mismatch $(MISMATCH_BENCHES) --corner $(MISMATCH_CORNER) \
	  --samples $(MISMATCH_SAMPLES) --report build/mismatch/report.md || status=1; \
	exit $$status
