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
# klayout-pex needs Python 3.12: pyenv's, else one on PATH (.ci/run checks
# that it runs and passes the one it found).
PY312   ?= $(firstword $(wildcard $(shell pyenv root 2>/dev/null)/versions/3.12*/bin/python3.12) $(shell command -v python3.12))
JOBS    ?= $(shell nproc)

# The packages the project names, pinned to the versions the project's venv
# ran with (numpy, scipy and pytest included). Their own dependencies are
# not pinned: pip resolves them within these packages' bounds.
PY311_PKGS := hdl21==7.0.0 ihp-hdl21==7.0.0 vlsirtools==7.0.0 vlsir==7.0.0 \
              numpy==2.4.6 scipy==1.17.1 pytest==9.2.0 klayout==0.30.8
PEX_PKGS   := klayout-pex==0.6.12

.PHONY: all check pvt mc venv drc lvs ring unmet clean

all: venv
	$(PY) -m ifnano.flow --out $(BUILD)/flow --jobs $(JOBS)

# The main job with every bench in full on both views at every MOS/cap pair
# and point (CI runs the short form at the typical corner and both
# extremes), then its figures written as a recorded run
# (reports/pvt_figures.json) that `python -m ifnano.unmet --recorded` counts
# at the other pairs for the same design only; make check passes it when it
# is committed (without it the unmet list says the other pairs are not
# measured, and no binding row is met). The record refuses a run from a
# tree with uncommitted changes.
PVT_RECORD := reports/pvt_figures.json
RECORDED   := $(if $(wildcard $(PVT_RECORD)),--recorded $(PVT_RECORD))
pvt: venv
	$(PY) -m ifnano.flow --out $(BUILD)/pvt --jobs $(JOBS) --pvt
	$(PY) -m ifnano.flow --record $(BUILD)/pvt/figures.json $(PVT_RECORD)

# The local-mismatch Monte Carlo at 300 fixed seeds (1..300) at 27, 125 and
# -40 C; CI runs 30 at 27 C.
mc: venv
	$(PY) -m ifnano.bench_mc --out $(BUILD)/mc --n 300 --jobs $(JOBS)

# The tests (they run the main job once into $(BUILD)/check, then the
# faults), then the figures table and the unmet list, printed whatever
# pytest said. The first failure's exit code is the target's; an unmet row
# alone does not fail, a list that cannot be made does.
# The unmet list gets the faults and the evidence the tests recorded, the
# recorded make pvt run (its figures count at the MOS/cap pairs CI does not
# run, for the same design only; passed when committed, else the list says
# the other pairs are not measured), and
# the seconds since .ci/run started (IFNANO_CI_START_S, whole seconds since
# the epoch). Without that variable it gets no --elapsed-s and lists the
# time as not measured; a value that is not a whole number is passed on as
# it is, so that the list cannot judge it and the target fails.
CHECK := $(BUILD)/check
check: venv
	@rc=0; $(PY) -m pytest -q -p no:cacheprovider tests || rc=$$?; \
	echo "==== figures against the specification ($(CHECK)/figures.json)"; \
	$(PY) -m ifnano.flow --table $(CHECK)/figures.json --faults $(CHECK)/faults.json || rc=$$((rc ? rc : 1)); \
	echo "==== sizing script, with the simulated settling beside its prediction"; \
	$(PY) -m ifnano.sizing --figures $(CHECK)/figures.json || rc=$$((rc ? rc : 1)); \
	echo "==== unmet list"; \
	elapsed=(); \
	if [ -n "$${IFNANO_CI_START_S+set}" ]; then \
	  case "$$IFNANO_CI_START_S" in \
	    ""|*[!0-9]*) elapsed=(--elapsed-s "$$IFNANO_CI_START_S") ;; \
	    *) elapsed=(--elapsed-s "$$(( $$(date +%s) - 10#$$IFNANO_CI_START_S ))") ;; \
	  esac; \
	fi; \
	$(PY) -m ifnano.unmet --figures $(CHECK)/figures.json --faults $(CHECK)/faults.json \
	    --evidence $(CHECK)/evidence.json "$${elapsed[@]}" \
	    $(RECORDED) --registry met_rows.json || rc=$$((rc ? rc : 1)); \
	exit $$rc

venv: $(VENV)/.done $(VENVPEX)/.done

$(VENV)/.done:
	python3 -c 'import sys, venv, ensurepip; assert sys.version_info[:2] == (3, 11), sys.version' \
	  || { echo "python3 must be a Python 3.11 with its venv module (.ci/run says what is missing)"; exit 1; }
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q $(PY311_PKGS)
	touch $@

$(VENVPEX)/.done:
	test -x "$(PY312)" || { echo "no Python 3.12 for klayout-pex (pyenv's 3.12.x or python3.12 on PATH)"; exit 1; }
	"$(PY312)" -c 'import sys, venv, ensurepip; assert sys.version_info[:2] == (3, 12), sys.version' \
	  || { echo "$(PY312) is not a Python 3.12 with its venv module"; exit 1; }
	"$(PY312)" -m venv $(VENVPEX)
	$(VENVPEX)/bin/pip install -q --upgrade pip
	$(VENVPEX)/bin/pip install -q $(PEX_PKGS)
	touch $@

# Sign-off steps on a layout given from outside (a damaged copy, say).
# Each exits non-zero on a miss. Every gate first requires the file to hold
# one top cell, the design's (CELL=<name>, default ptat_ref), with the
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
