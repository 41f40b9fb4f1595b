# bulty: two commands on a fresh machine.
#   make        set up .venv (Python 3.11 + the project's imports), then run the
#               main job: characterise sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80
#               on sky130A, on Magic's extraction of its layout with parasitic C
#               (the library of record), and write its Liberty to build/lib/.
#   make test   run the whole test suite (what .ci/run calls).
PYTHON   ?= python3.11
VENV     := .venv
BULTY    := $(VENV)/bin/bulty
KIT      ?= sky130A
CORNER   ?= tt_025C_1v80
CELL     ?= sky130_fd_sc_hd__dlxtp_1
CELLS    ?= $(CELL)
JOBS     ?= $(shell nproc)
BUILD    := build

SAMPLES  := sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__sdlclkp_4

.PHONY: all setup main test merge samples clean
all: main

$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	touch $@

setup: $(VENV)/.stamp

main: setup
	$(BULTY) char --kit $(KIT) --cell $(CELL) --corner $(CORNER) --jobs $(JOBS) --out $(BUILD)/lib/$(CELL)__$(CORNER).lib

test: setup
	TMPDIR=/tmp $(VENV)/bin/python -m pytest -n $(JOBS) --dist loadgroup tests

# merge per-cell, per-corner files into one library per corner:
#   make merge CORNER=tt_025C_1v80 CELLS="a b" PERCELL=dir
PERCELL ?= $(BUILD)/lib
merge: setup
	$(BULTY) merge --out $(BUILD)/merged/bulty__$(CORNER).lib $(foreach c,$(CELLS),$(PERCELL)/$(c)__$(CORNER).lib)

# the committed samples: each cell on its extraction (the library of record), every arc
# with the grid rule, and its short report (leakage per state, the kit check, ...)
samples: setup
	$(foreach c,$(SAMPLES),$(BULTY) char --kit $(KIT) --cell $(c) --corner $(CORNER) --jobs $(JOBS) \
	    --runs runs/samples --out samples/$(c)__$(CORNER).lib --short-report samples/$(c)__$(CORNER).report.json &&) true

clean:
	rm -rf $(BUILD) runs
