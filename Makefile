PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python3
GUVORA := env PYTHONPATH=. $(PY) -m guvora
STEP := bash .ci/step
CELL ?=

.PHONY: lib cell views paths block check test signoff shuttle qcrit

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

lib: $(VENV)/installed
	$(GUVORA) cell $$($(GUVORA) cells)
	$(GUVORA) lib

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
	@$(STEP) tests $(MAKE) --no-print-directory test
	@$(STEP) lib $(MAKE) --no-print-directory lib
	@# signoff runs after a failed path test or block too, so that the routed check gives its reason
	@status=0; \
	$(STEP) paths $(MAKE) --no-print-directory paths || status=1; \
	$(STEP) block $(MAKE) --no-print-directory block || status=1; \
	$(STEP) shuttle $(MAKE) --no-print-directory shuttle || status=1; \
	$(STEP) signoff $(MAKE) --no-print-directory signoff || status=1; \
	exit $$status
