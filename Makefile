# Plaquad: one entry point per flow step. Everything is written under build/.
#   make            main job: the sign-off campaign (benches at all corners, reports, spec check);
#                   run again it skips every bench whose results are fresh (FORCE=1: run all)
#   make short      the campaign's short (CI) forms, in a copy of the tree under build/short/ (never
#                   touches reports/ or README.md); under an hour here at JOBS=2 (README)
#   make times      the benches' recorded run times, read from the committed reports
#   make test       the CI test suite (short forms), what .ci/run calls
#   make sim|drc|lvs|pex BLOCK=<cell or block>
#   make svg        render every cell/block schematic to cells|blocks/<name>/<name>.svg
#   make spec       re-run the gate on the committed results (reports/spec_check.md, README table)
#                   and rewrite the macro datasheet (blocks/plaquad/README.md, plaquad/benches/datasheet.py)
#   make open       print the one open list (first line OPEN ITEMS: N)
#   make release    refuses while the open list holds an item or the gate fails
#   make views      integrator views (vectors, Liberty per corner, Verilog, LEF, views/README.md):
#                   each made and checked in build/views/stage/ first; committed files are replaced
#                   only when every view passed (else exit 1, nothing touched); a corner not
#                   characterised in build/ keeps its committed record and Liberty file
#                   VIEWS_CHAR="tt_025C_1v80 ..." characterises those corners first (hours)
SHELL   := /bin/bash
PY311   ?= python3.11
VENV    := build/venv
PY      := $(VENV)/bin/python
BLOCK   ?= qccm12t
JOBS    ?= $(shell nproc)
export PDK ?= sky130A
export PYTHONPATH := $(CURDIR)

.PHONY: all signoff short times test faults setup tools sim drc lvs pex spec open release clean svg views

all: signoff

$(VENV)/.done: requirements.txt
	$(PY311) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

setup: $(VENV)/.done tools

tools:
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/sky130A" || { echo "ERROR: PDK_ROOT must point to a folder holding sky130A"; exit 1; }
	@for t in ngspice xschem magic netgen klayout; do command -v $$t >/dev/null || { echo "ERROR: $$t not on PATH (see README set-up)"; exit 1; }; done

signoff: setup
	$(PY) -m plaquad.flow.campaign --jobs $(JOBS) $(if $(FORCE),--force)

short: setup
	$(PY) -m plaquad.flow.campaign --short --jobs $(JOBS) $(if $(FORCE),--force)

# stdlib only
times:
	@$(PY311) -m plaquad.flow.campaign times

# one pytest worker a core, each in its own run folder build/tests/<worker>/ (tests/conftest.py);
# a module's tests stay on one worker (its fixtures run once), heavy modules start first
test: setup
	$(PY) -m pytest -q -n $(JOBS) --dist loadscope --no-loadscope-reorder \
	  --basetemp=build/tests/tmp --durations=20 -m "not full" tests

# the planted faults whose catcher is a full-form run (tests/faults/README.md; today the 40-seed
# read Monte Carlo of the macro with replica_half, ~7 CPU-min): by hand, not in CI
faults: setup
	$(PY) -m pytest -q -n $(JOBS) --dist loadscope --no-loadscope-reorder \
	  --basetemp=build/tests/tmp --durations=20 -m full tests

sim: setup
	$(PY) -m plaquad.flow.campaign --jobs $(JOBS) --only $(BLOCK)

drc lvs pex: setup
	$(PY) -m plaquad.flow.layout_flow $@ $(BLOCK)

views: setup
	$(PY) -m plaquad.views.views_make --jobs 2 $(if $(VIEWS_CHAR),--char $(VIEWS_CHAR))

# the gate table (README.md, reports/spec_check.md) and the macro datasheet (blocks/plaquad/README.md)
# are written together; the datasheet is written even when the gate fails (it shows the failures)
spec: setup
	$(PY) -m plaquad.flow.spec_check --report reports/spec_check.md --readme README.md; rc=$$?; \
	  $(PY) -m plaquad.benches.datasheet || exit $$?; exit $$rc

# each cell/block schematic (sub-sheets too, benches tb_* not) rendered headless by xschem beside its README
svg: tools
	@for s in cells/*/xschem/*.sch blocks/*/xschem/*.sch; do \
	  n=$$(basename $$s .sch); d=$$(dirname $$(dirname $$s)); case $$n in tb_*) continue;; esac; \
	  rm -f $$d/$$n.svg; \
	  ( cd $$d/xschem && timeout 300 xschem -q -x --rcfile $$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
	      --tcl "set dark_colorscheme 0" --svg --plotfile ../$$n.svg $$n.sch >/dev/null ); \
	  test -s $$d/$$n.svg || { echo "ERROR: no SVG for $$s"; exit 1; }; echo "$$d/$$n.svg"; \
	done

# stdlib only: prints even where the venv could not be made
open:
	@$(PY311) -m plaquad.flow.spec_check open

release: setup
	$(PY) -m plaquad.flow.spec_check release

clean:
	rm -rf build/*/ runs
