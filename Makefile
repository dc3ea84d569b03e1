PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/afe_sky130.toml signoff/afe_sg13g2.toml

.PHONY: all test venv views check-layout signoff pending unit second-review clean

all: views signoff pending

test: views unit signoff pending

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

venv: $(VENV)/installed

views: venv
	$(PY) -m eupyx.cli build --kit sky130 --out build/sky130

check-layout: views
	$(PY) -m eupyx.checks.layout build/sky130/gds/csa_input.gds --cell csa_input --kit sky130

unit: venv
	$(PY) -m pytest -q

signoff: views
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

second-review:
	bash studies/second_review/run.sh

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

clean:
	rm -rf build
