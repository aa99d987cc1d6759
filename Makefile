# Jolmir build and test

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow_cold fast_hot

.PHONY: setup top test pytest signoff layout prbs ref-supply

# Install the Python packages and check the tools of the image
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	@command -v ngspice >/dev/null || { echo "setup: ngspice is not on PATH" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff is not on PATH" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models" || { echo "setup: the IHP SG13G2 kit is not under PDK_ROOT" >&2; exit 1; }

# Run the four lanes with data at the typical corner
top: setup
	signoff sim signoff/jolmir.toml top --corner tt

# Run the measurement tests, then sign-off on every configuration
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Draw the master and sink array
layout:
	$(PYTHON_EXE) layout/jolmir_array.py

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
