PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python3
GUVORA := env PYTHONPATH=. $(PY) -m guvora
STEP := bash .ci/step
CELL ?=

# steps of make check
LIB_STEP = $(MAKE) --no-print-directory lib
TEST_STEP = bash .ci/tests
PATHS_STEP = $(MAKE) --no-print-directory paths
BLOCK_STEP = $(MAKE) --no-print-directory block
SHUTTLE_STEP = $(MAKE) --no-print-directory shuttle
SIGNOFF_STEP = $(MAKE) --no-print-directory signoff

.PHONY: lib cell views paths block check test signoff shuttle qcrit

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

lib: $(VENV)/installed
	$(GUVORA) cell $$($(GUVORA) cells)
	$(GUVORA) lib --pending signoff/pending

cell: $(VENV)/installed
	@test -n "$(CELL)" || { echo "make cell: give CELL=NAME" >&2; exit 2; }
	$(GUVORA) cell $(CELL)
	$(GUVORA) lef

views: lib
	mkdir -p views
	cp build/views/* views/

paths: $(VENV)/installed
	$(GUVORA) paths --pending signoff/pending

block: $(VENV)/installed
	$(GUVORA) platform
	$(GUVORA) block

test: $(VENV)/installed
	$(PY) -m pytest -q tests

signoff:
	signoff run signoff/guvora.toml

shuttle: $(VENV)/installed
	$(GUVORA) shuttle --pending signoff/pending

qcrit: $(VENV)/installed
	$(GUVORA) qcrit

check: $(VENV)/installed
	@# every step runs whatever the earlier ones returned, so that the tests and signoff still report after a failed lib
	@status=0; \
	$(STEP) lib $(LIB_STEP); lib=$$?; \
	[ $$lib -eq 0 ] || status=1; \
	env GUVORA_BUILT=$(CURDIR)/build GUVORA_LIB_STATUS=$$lib $(STEP) tests $(TEST_STEP) || status=1; \
	$(STEP) paths $(PATHS_STEP) || status=1; \
	$(STEP) block $(BLOCK_STEP) || status=1; \
	$(STEP) shuttle $(SHUTTLE_STEP) || status=1; \
	$(STEP) signoff $(SIGNOFF_STEP) || status=1; \
	exit $$status
