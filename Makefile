PYTHON ?= python3.13
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := signoff/cusplib.toml signoff/supervisor.toml

# Every configuration runs even when an earlier one fails; the loop fails if any did.
define run_signoff
status=0; for config in $(CONFIGS); do \
  echo "== signoff run $$config"; \
  $(SIGNOFF) run $$config || status=1; \
done; test $$status = 0
endef

.PHONY: all venv gds layout-check signoff test pending clean

all: gds
	@$(run_signoff)

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test,sizing]'
	touch $@

venv: $(VENV)/installed

gds: venv
	$(PY) -m cusplib.build build
	$(PY) -m cusplib.supervisor.netlist build
	$(PY) -m cusplib.supervisor.layout build

layout-check: gds
	$(PY) -m cusplib.check library build

signoff: gds
	@$(run_signoff)

pending:
	@echo "== signoff/pending"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

test: gds
	@status=0; \
	$(PY) -m pytest -q || status=1; \
	$(PY) -m cusplib.check library build || status=1; \
	( $(run_signoff) ) || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
