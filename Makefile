# Ifnano nanoamp bias subsystem: the two commands for a fresh machine are
#   make          the main job on the default design
#   make check    the tests (ends by printing the list of unmet rows)
# Both install what they need on first use.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all

BUILD   ?= build
VENV    := $(BUILD)/venv
VENVPEX := $(BUILD)/venv-pex
PY      := $(VENV)/bin/python
# klayout-pex needs Python 3.12: pyenv's, else one on PATH.
PY312   ?= $(firstword $(wildcard $(shell pyenv root 2>/dev/null)/versions/3.12*/bin/python3.12) $(shell command -v python3.12))
JOBS    ?= $(shell nproc)

# Pinned so that the two venvs install the same way on every machine.
PY311_PKGS := hdl21==7.0.0 ihp-hdl21==7.0.0 vlsirtools==7.0.0 vlsir==7.0.0 \
              numpy scipy pytest klayout==0.30.8
PEX_PKGS   := klayout-pex==0.6.12

.PHONY: all check venv drc lvs ring unmet clean

all: venv
	$(PY) -m ifnano.flow --out $(BUILD)/flow --jobs $(JOBS)

# The tests (they run the main job once into $(BUILD)/check, then the
# faults), then the figures table and the unmet list, printed whatever
# pytest said. The first failure's exit code is the target's; an unmet row
# alone does not fail, a list that cannot be made does.
CHECK := $(BUILD)/check
check: venv
	@rc=0; $(PY) -m pytest -q -p no:cacheprovider tests || rc=$$?; \
	echo "==== figures against the specification ($(CHECK)/figures.json)"; \
	$(PY) -m ifnano.flow --table $(CHECK)/figures.json --faults $(CHECK)/faults.json || rc=$$((rc ? rc : 1)); \
	echo "==== unmet list"; \
	$(PY) -m ifnano.unmet --figures $(CHECK)/figures.json --faults $(CHECK)/faults.json \
	    --registry met_rows.json || rc=$$((rc ? rc : 1)); \
	exit $$rc

venv: $(VENV)/.done $(VENVPEX)/.done

$(VENV)/.done:
	python3 -c 'import sys; assert sys.version_info[:2] == (3, 11), sys.version'
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q $(PY311_PKGS)
	touch $@

$(VENVPEX)/.done:
	test -x "$(PY312)" || { echo "no Python 3.12 for klayout-pex"; exit 1; }
	"$(PY312)" -m venv $(VENVPEX)
	$(VENVPEX)/bin/pip install -q --upgrade pip
	$(VENVPEX)/bin/pip install -q $(PEX_PKGS)
	touch $@

# Sign-off steps on a layout given from outside (a damaged copy, say).
# Each exits non-zero on a miss. Every gate first requires the file to hold
# one top cell, the design's (CELL=<name>, default ptat_core), with the
# devices of NETLIST (drc and ring: optional; default the default design's).
# Each DRC/LVS run gets a fresh folder of its own under $(BUILD)/signoff_cli
# (printed), so that two runs at once never read each other's reports.
drc: venv
	test -n "$(GDS)" || { echo "usage: make drc GDS=<file> [NETLIST=<file>] [CELL=<name>]"; exit 2; }
	mkdir -p $(BUILD)/signoff_cli
	run=$$(mktemp -d $(BUILD)/signoff_cli/drc_XXXXXX); \
	$(PY) -m ifnano.signoff drc --gds "$(GDS)" $(if $(CELL),--cell "$(CELL)") --run-dir "$$run" \
	    $(if $(NETLIST),--netlist "$(NETLIST)")

lvs: venv
	test -n "$(GDS)" -a -n "$(NETLIST)" || { echo "usage: make lvs GDS=<file> NETLIST=<file> [CELL=<name>]"; exit 2; }
	mkdir -p $(BUILD)/signoff_cli
	run=$$(mktemp -d $(BUILD)/signoff_cli/lvs_XXXXXX); \
	$(PY) -m ifnano.signoff lvs --gds "$(GDS)" --netlist "$(NETLIST)" $(if $(CELL),--cell "$(CELL)") --run-dir "$$run"

ring: venv
	test -n "$(GDS)" || { echo "usage: make ring GDS=<file> [NETLIST=<file>] [CELL=<name>]"; exit 2; }
	$(PY) -m ifnano.signoff ring --gds "$(GDS)" $(if $(CELL),--cell "$(CELL)") $(if $(NETLIST),--netlist "$(NETLIST)")

clean:
	rm -rf $(BUILD)
