PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := signoff/cusplib.toml signoff/supervisor.toml

.PHONY: all venv gds layout-check signoff test pytest pending clean

all: gds signoff

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

venv: $(VENV)/installed

gds: venv
	$(PY) -m cusplib.build build

layout-check: gds
	$(PY) -m cusplib.check library build

# Every configuration runs even when an earlier one fails; make fails if any did.
signoff: gds
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pytest: venv
	$(PY) -m pytest -q

pending:
	@echo "== signoff/pending"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

test: gds
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory layout-check || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
