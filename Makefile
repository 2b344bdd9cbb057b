# ----------------------------------------------------------------------
# Makefile: design flow of trimamp
# ----------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
RECORD  := design/ladder.json
SWITCH  := design/switches.json
TIA     := design/tia.json
SIGNOFF ?= signoff
JOBS    ?= 4
FAULT   := build/fault/b5_switch_narrow

# numpy's BLAS on one thread, as hoytrim/__init__.py sets it
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS      := 1

.PHONY: all venv tables tables-commit gmid-report size netlists netlists-commit layout check-layout \
        signoff test endgain codes codes-b5-narrow study study-tc weight supply clean

# main job
all: tables size check-layout signoff

# virtual environment
venv: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# gm/ID tables, held against the committed ones
tables: venv
	$(PY) -m hoytrim.gmid.sweep sweep --out build/tables
	$(PY) -m hoytrim.gmid.sweep compare tables build/tables

# Refreshes the committed tables. Never run in CI.
tables-commit: venv
	$(PY) -m hoytrim.gmid.sweep sweep --out build/tables
	$(PY) -m hoytrim.gmid.sweep commit build/tables tables

# plots and figures of doc/gmid.md
gmid-report: venv
	$(PY) -m hoytrim.gmid.report --out doc/gmid --run "$$(git rev-parse --short HEAD)"

# design records: the network and its switches (ladder solver), the amplifier (sizer)
size: venv
	$(PY) -m hoytrim.solver --out $(RECORD) --switches $(SWITCH)
	$(PY) -m hoytrim.tia --ladder $(RECORD) --switches $(SWITCH) --out $(TIA)
	$(PY) -m hoytrim.solver --out $(RECORD) --switches $(SWITCH) --amplifier $(TIA)

# cell netlists from the design record
netlists: venv
	$(PY) -m hoytrim.netlist --record $(RECORD) --switches $(SWITCH) --tia $(TIA) --out build/cells

# Refreshes the committed netlists. Never run in CI: signoff compares them.
netlists-commit: netlists
	mkdir -p netlists
	cp build/cells/*.spice netlists/

# layout of the array
layout: venv
	$(PY) -m hoytrim.layout.rarray --record $(RECORD) --out build/gds/rarray.gds

# own layout check of the array
check-layout: layout
	$(PY) -m hoytrim.checks.layout --cell rarray build/gds/rarray.gds

# sign-off of everything built
signoff: netlists layout
	$(SIGNOFF) run signoff/trimamp.toml

# end-gain studies, 400 samples at tt (tt_mm) and at ss_cold_lv (ss_mm), multiplexer at its R_on there
endgain: netlists
	$(PY) -m hoytrim.endgain --samples 400 --seed 1 --corner tt --r-mux-of-record
	$(PY) -m hoytrim.endgain --samples 400 --seed 2 --corner ss_cold_lv --r-mux-of-record

# 128-code study of rnet at every corner, ideal amplifier, and rnet's supply current (doc/switches.md)
codes: netlists
	$(PY) -m hoytrim.codes --corners all --jobs $(JOBS) --out build/runs/codes

# The same study with the planted bug of design review R1, b5's switch at
# an eighth of its width, applied to a copy of the switch record.
codes-b5-narrow: venv
	rm -rf $(FAULT) && mkdir -p $(FAULT)/design
	cp $(SWITCH) $(FAULT)/design/switches.json
	patch -s -d $(FAULT) -p1 -i $(CURDIR)/tests/faults/b5_switch_narrow.patch
	$(PY) -m hoytrim.netlist --record $(RECORD) --switches $(FAULT)/design/switches.json --tia $(TIA) --out $(FAULT)/cells
	$(PY) -m hoytrim.codes --corners all --jobs $(JOBS) --cells $(FAULT)/cells \
	    --switches $(FAULT)/design/switches.json --out build/runs/codes_b5_narrow

# time and memory of one load and op of the whole block at tt (doc/switches.md)
weight: venv
	$(PY) -m hoytrim.weight --corners tt --out build/runs/weight

# supply current and state of the whole block at every corner, 1.1 code
supply: venv
	$(PY) -m hoytrim.weight --corners all --jobs $(JOBS) --out build/runs/supply

# amplifier study at every corner: op, loops, 2 kHz gain, supply, start-up (doc/tia.md)
study: netlists
	$(PY) -m hoytrim.study --corners all --jobs $(JOBS) --out build/runs/tia --save build/runs/tia/study.json

# the same with R_U by the model card's tc1 and tc2 (review T1)
study-tc: netlists
	$(PY) -m hoytrim.study --corners all --tc --no-startup --jobs $(JOBS) --out build/runs/tia --save build/runs/tia/study_tc.json

# tests
test: venv
	$(PY) -m pytest -q tests

# built files
clean:
	rm -rf build
