PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := signoff/afe_sky130.toml signoff/afe_sg13g2.toml
KITS := sky130 sg13g2
GMID_SOURCES := $(wildcard eupyx/gmid/*.py) $(wildcard eupyx/kits/*.py) eupyx/ngspice.py
SIZING_SOURCES := $(wildcard eupyx/sizing/*.py) $(wildcard frontend/sizing/*.py) eupyx/shaping.py eupyx/measure.py

.PHONY: all test venv views gmid gmid-plots sizing sizing-plots study study-quick check-layout signoff agreement agreement-tables pending unit second-review csa-core-study csa-cell-study shaper-study wake-study shaper-plots clean

all: views gmid sizing signoff agreement pending

test: views gmid sizing unit study-quick signoff agreement pending

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

venv: $(VENV)/installed

views: venv
	$(PY) -m eupyx.cli build --kit sky130 --out build/sky130

# gm/ID tables; JOBS=N caps the ngspice processes (default: the cores)
gmid: $(foreach kit,$(KITS),build/$(kit)/gmid/done)

build/%/gmid/done: $(GMID_SOURCES) $(VENV)/installed
	$(PY) -m eupyx.cli gmid --kit $* $(if $(JOBS),--jobs $(JOBS))
	touch $@

gmid-plots: gmid
	@for kit in $(KITS); do $(PY) -m eupyx.cli gmid --kit $$kit --plot --chart doc/figures/gmid_$$kit.png || exit 1; done

# sizing records, rebuilt from the gm/ID tables and compared with the committed ones by signoff
sizing: $(foreach kit,$(KITS),build/sizing/$(kit).toml)

build/sizing/%.toml: build/%/gmid/done $(SIZING_SOURCES)
	$(PY) -m eupyx.cli size --kit $* --out $@

sizing-plots: gmid
	@for kit in $(KITS); do $(PY) -m eupyx.cli size --kit $$kit --out build/sizing/$$kit.toml --plot doc/figures/sizing_$$kit.png || exit 1; done

# the sizing's predictions against ngspice; sky130's extracted figures come from signoff's run
agreement: views gmid
	$(PY) -m eupyx.cli agree --kit sky130 --values build/signoff/afe_sky130/spec/values.csv
	$(PY) -m eupyx.cli agree --kit sg13g2

agreement-tables: views gmid
	$(PY) -m eupyx.cli agree --kit sky130 --values build/signoff/afe_sky130/spec/values.csv --table doc/sizing/agreement_sky130.rst
	$(PY) -m eupyx.cli agree --kit sg13g2 --table doc/sizing/agreement_sg13g2.rst

# the reference study and our channel's prediction; writes doc/study/*.rst and doc/figures/study_*.png
study: gmid
	$(PY) -m eupyx.cli study $(if $(JOBS),--jobs $(JOBS))

study-quick: gmid
	$(PY) -m eupyx.cli study --case reference/ti450/cd10 --out build/study-quick

# the input device's own views, so that the check runs even where a cell above can't be built
check-layout: venv
	$(PY) -m eupyx.cli build --kit sky130 --out build/sky130 --cell csa_input
	$(PY) -m eupyx.checks.layout build/sky130/gds/csa_input.gds --cell csa_input --kit sky130

unit: venv
	$(PY) -m pytest -q -n auto

signoff: views gmid
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

second-review:
	bash studies/second_review/run.sh

# loop gain and reset settling of the CSA core at the sized point, outside CI
csa-core-study: views gmid
	bash studies/csa_core/run.sh

# operating points, loop gain in both reset states and the reset sequence of the csa cell, outside CI
csa-cell-study: views
	bash studies/csa_cell/run.sh

# loop gain, pulses, swing and switches of the shaper cell at the corners and crossings, outside CI
shaper-study: views
	bash studies/shaper/run.sh

shaper-plots: venv
	$(PY) studies/shaper/plot.py

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

clean:
	rm -rf build

# the wake bench on the afe schematic at the locked corners and the crossings, outside CI
wake-study: views
	bash studies/wake/run.sh

# the wake bench on the rc-extracted afe at ff, 1.98 V, 85 C, nominal and over mismatch, outside CI
.PHONY: wake-extracted
wake-extracted: views
	bash studies/wake/extracted.sh

# the wake bench on the afe schematic at ff, 1.98 V, 85 C over mismatch samples, outside CI
.PHONY: wake-mismatch
wake-mismatch: views
	bash studies/wake/mismatch.sh

# the bias cell started from either rail at the locked corners and the crossings, outside CI
.PHONY: startup-study
startup-study: views
	bash studies/startup/run.sh

# every cell extracted with wire resistance, the afe laid out whole, and its elements counted, outside CI
.PHONY: extraction-counts
extraction-counts: views
	bash studies/extraction/run.sh

# the pulse bench on the rc-extracted afe at tt on one core, with its time points and CPU time, outside CI
.PHONY: extraction-pulse
extraction-pulse: views
	bash studies/extraction/pulse.sh

# each bench once at tt under KLU and under Sparse, outside CI
.PHONY: solver-study
solver-study: views
	bash studies/solvers/run.sh
