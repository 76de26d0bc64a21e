SHELL := bash
PYTHON ?= python3.11
VENV := .venv
READY := $(VENV)/ready
RUN := PYTHONPATH=src $(VENV)/bin/python -m fixedleak
CONFIG := signoff/sky130.toml
KIT ?= sky130
CORNER ?= tt_025C_1v80
CELLS ?=
PYTEST_ARGS ?=

.PHONY: study lib states sizing map power paths test pytest signoff clean

$(READY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

study: $(READY)
	$(RUN) sizing --kit $(KIT) --corner $(CORNER)
	$(RUN) study --kit $(KIT) --corner $(CORNER) $(if $(CELLS),--cells $(CELLS))

lib: $(READY)
	$(RUN) study --kit $(KIT) --corner $(CORNER) $(if $(CELLS),--cells $(CELLS))

sizing: $(READY)
	$(RUN) sizing --kit $(KIT) --corner $(CORNER)

states: $(READY)
	$(RUN) states --kit $(KIT) --corner $(CORNER) $(if $(CELLS),--cells $(CELLS))

map: $(READY)
	$(RUN) map --kit $(KIT) --corner $(CORNER)

power: $(READY)
	$(RUN) power --kit $(KIT) --corner $(CORNER)

paths: $(READY)
	$(RUN) paths --kit $(KIT) --corner $(CORNER)

pytest: $(READY)
	PYTHONPATH=src $(VENV)/bin/python -m pytest -q $(PYTEST_ARGS)

signoff:
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.txt; status=$${PIPESTATUS[0]}; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: pytest
	rm -rf build/runs build/results build/lib
	$(MAKE) --no-print-directory study
	$(MAKE) --no-print-directory map
	$(MAKE) --no-print-directory power
	$(MAKE) --no-print-directory paths
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
