# hoytrim: the design flow of trimamp.
#   make          the main job: netlists, layout and sign-off
#   make test     the tests
# Every target that runs Python makes the virtual environment first.

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
RECORD  := design/ladder.json
SIGNOFF ?= signoff

.PHONY: all venv netlists layout signoff test clean

all: signoff

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: venv
	$(PY) -m hoytrim.netlist --record $(RECORD) --out build/cells

layout: venv
	$(PY) -m hoytrim.layout.rarray --record $(RECORD) --out build/gds/rarray.gds

signoff: netlists layout
	$(SIGNOFF) run signoff/trimamp.toml

test: venv
	$(PY) -m pytest -q tests

clean:
	rm -rf build
