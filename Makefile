# hoytrim: the design flow of trimamp.
#   make          the main job: tables, netlists, layout, layout check and sign-off
#   make test     the tests
# Every target that runs Python makes the virtual environment first.

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
RECORD  := design/ladder.json
SIGNOFF ?= signoff

.PHONY: all venv tables tables-commit gmid-report netlists layout check-layout signoff test \
        endgain clean

all: tables check-layout signoff

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# gm/ID tables: rebuilt into build/tables and held against the committed ones
tables: venv
	$(PY) -m hoytrim.gmid sweep --out build/tables
	$(PY) -m hoytrim.gmid compare tables build/tables

# Refreshes the committed tables. Never run in CI.
tables-commit: venv
	$(PY) -m hoytrim.gmid sweep --out build/tables
	$(PY) -m hoytrim.gmid commit build/tables tables

# Plots and figures of doc/gmid.md, not part of the main job
gmid-report: venv
	$(PY) -m hoytrim.gmid report --out doc/gmid --run "$$(git rev-parse --short HEAD)"

netlists: venv
	$(PY) -m hoytrim.netlist --record $(RECORD) --out build/cells

layout: venv
	$(PY) -m hoytrim.layout.rarray --record $(RECORD) --out build/gds/rarray.gds

# Own layout check of every array: dummy ring, centroids, input shield
check-layout: layout
	$(PY) -m hoytrim.checks.layout --cell rarray build/gds/rarray.gds

signoff: netlists layout
	$(SIGNOFF) run signoff/trimamp.toml

# Study, not part of the main job: end gains under resistor mismatch,
# 400 samples at tt_mm (doc/endgain.md). About 5 minutes on 8 cores.
endgain: netlists
	$(PY) -m hoytrim.endgain --samples 400 --seed 1

test: venv
	$(PY) -m pytest -q tests

clean:
	rm -rf build
