SHELL := bash
PYTHON ?= python3.11
VENV := .venv
READY := $(VENV)/ready
RUN := PYTHONPATH=src $(VENV)/bin/python -m fixedleak
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT ?= sky130
KIT_LIBRARY_sky130 := sky130_fd_sc_hd
KIT_LIBRARY_ihp-sg13g2 := sg13g2_stdcell
KIT_LIBRARY = $(KIT_LIBRARY_$(KIT))
KIT_CELLS = $(shell sed -n 's/^\[\(.*\)\]$$/\1/p' cells/$(KIT_LIBRARY)/cells.toml)
CORNER ?=
KIT_QUERY = $(shell PYTHONPATH=src $(PYTHON) -c 'from fixedleak.kits import get_kit; kit = get_kit("$(KIT)"); print(*$(1))' || echo kit-query-failed)
OTHER_CORNERS = $(call KIT_QUERY,list(kit.corners)[1:])
KIT_SAMPLE = $(call KIT_QUERY,kit.kit_library.sample)
CELLS ?=
SAMPLE ?=
WORKERS ?=
PYTEST_ARGS ?=

.PHONY: study lib states sizing map power kit paths steps corners corner-libraries sample corner-checks summary test \
	pytest signoff clean

$(READY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

study: $(READY)
	$(RUN) sizing --kit $(KIT) $(if $(CORNER),--corner $(CORNER))
	$(RUN) study --kit $(KIT) $(if $(CORNER),--corner $(CORNER)) $(if $(CELLS),--cells $(CELLS)) $(if $(WORKERS),--workers $(WORKERS))

lib: $(READY)
	$(RUN) study --kit $(KIT) $(if $(CORNER),--corner $(CORNER)) $(if $(CELLS),--cells $(CELLS)) $(if $(WORKERS),--workers $(WORKERS))

sizing: $(READY)
	$(RUN) sizing --kit $(KIT) $(if $(CORNER),--corner $(CORNER))

states: $(READY)
	$(RUN) states --kit $(KIT) $(if $(CORNER),--corner $(CORNER)) $(if $(CELLS),--cells $(CELLS)) $(if $(WORKERS),--workers $(WORKERS))

map: $(READY)
	$(RUN) map --kit $(KIT) $(if $(CORNER),--corner $(CORNER)) $(if $(SAMPLE),--sample $(SAMPLE))

power: $(READY)
	$(RUN) power --kit $(KIT) $(if $(CORNER),--corner $(CORNER))

kit: $(READY)
	$(if $(KIT_LIBRARY),,$(error kit $(KIT) has no kit cross-check library))
	signoff extract signoff/$(KIT_LIBRARY).toml $(or $(CELLS),$(KIT_CELLS))
	$(RUN) kit --kit $(KIT) $(if $(CORNER),--corner $(CORNER)) $(if $(CELLS),--cells $(CELLS)) $(if $(WORKERS),--workers $(WORKERS))

paths: $(READY)
	$(RUN) paths --kit $(KIT) $(if $(CORNER),--corner $(CORNER))

steps: $(READY)
	$(RUN) steps --kit $(KIT) $(if $(CORNER),--corner $(CORNER))

# every cell of both libraries at every corner but the first, committed under lib/corners and lib/sample
corners: $(READY)
	for corner in $(OTHER_CORNERS); do \
	  for step in study kit corner-libraries map power paths; do \
	    $(MAKE) --no-print-directory $$step KIT=$(KIT) CORNER=$$corner SAMPLE=committed || exit 1; \
	  done; \
	done
	$(RUN) summary --kit $(KIT)

corner-libraries: $(READY)
	$(RUN) corners --kit $(KIT) --corner $(CORNER)

sample: $(READY)
	$(if $(OTHER_CORNERS),signoff extract signoff/$(KIT_LIBRARY).toml $(KIT_SAMPLE))
	for corner in $(or $(CORNER),$(OTHER_CORNERS)); do \
	  $(RUN) sample --kit $(KIT) --corner $$corner $(if $(CELLS),--cells $(CELLS)) $(if $(WORKERS),--workers $(WORKERS)) \
	    || exit 1; \
	done

corner-checks: $(READY)
	for corner in $(OTHER_CORNERS); do \
	  for step in map power paths; do \
	    $(MAKE) --no-print-directory $$step KIT=$(KIT) CORNER=$$corner || exit 1; \
	  done; \
	done

# every corner of the kit, from the states.csv committed under reports/
summary: $(READY)
	$(RUN) summary --kit $(KIT)

pytest: $(READY)
	PYTHONPATH=src $(VENV)/bin/python -m pytest -q $(PYTEST_ARGS)

# every configuration runs, and the verdicts are judged after the last
signoff:
	mkdir -p build/verdicts
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config | tee build/verdicts/$$name.txt; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

flow-%: $(READY)
	for step in study steps kit map power paths sample corner-checks; do \
	  $(MAKE) --no-print-directory $$step KIT=$* || exit 1; \
	done

# the two kits' flows run side by side, so that each fills the cores that the other's serial steps leave idle, and
# each one's output is printed whole when it ends
test: pytest
	rm -rf build/runs build/results build/lib build/extracted build/verdicts build/verilog
	$(MAKE) --no-print-directory -j2 --output-sync=recurse flow-sky130 flow-ihp-sg13g2
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
