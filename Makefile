# TUNREF: the two commands of the README.
#   make setup   installs what the tests and plots use (pytest, matplotlib) and checks that the tools are on this machine
#   make test    the project's tests (pytest); the drawn cells (make layout); the pending list; the sign-off runs of
#                the drawn cells' own configurations, then of the whole reference and of the crossings kept in CI
#                (signoff/tunref_cross.toml); then the CPU table per bench
#   make layout  the drawn cells, by Magic from layout/*.tcl, into build/layout/ (nothing built is committed)
#   make png     the layout pictures in doc/ (KLayout, layout/png.py)
#   make logic   the control logic's bench alone; make flow: its ORFS flow alone
#   make datasheet  the datasheet's and README's electrical table from a signoff run (tunref/datasheet.py)
#   make crossings  the specification's crossings, once, outside CI: each block's shortest bench at the corners of
#                crossings/tunref_crossings.toml, judged by signoff; then doc/crossings.md (tunref/crosstable.py)
PYTHON ?= python3
CONFIG := signoff/tunref.toml
# the drawn cells' own configurations (kind analog): DRC, LVS and one row on each block alone
CELL_CONFIGS := signoff/tunref_core.toml signoff/tunref_ota.toml signoff/tunref_chop.toml
# the crossings where a row failed, kept in CI (make crossings runs them all, outside CI)
CROSS_CI := signoff/tunref_cross.toml

.PHONY: setup test pytest layout png pending signoff-cells signoff signoff-cross cputime logic flow datasheet plots crossings clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check 'pytest>=7,<9' 'matplotlib>=3.7'
	@for t in ngspice magic klayout signoff iverilog vvp verilator yosys openroad $(PYTHON); do \
	  command -v $$t >/dev/null || { echo "setup: $$t is not on PATH; TUNREF needs it" >&2; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "setup: PDK_ROOT/sky130A not found" >&2; exit 1; }
	@test -n "$$FLOW_HOME" && test -f "$$FLOW_HOME/Makefile" || { echo "setup: FLOW_HOME/Makefile (ORFS) not found" >&2; exit 1; }
	@echo "setup: pytest installed; ngspice, magic, klayout, signoff, iverilog, verilator, yosys, openroad and $(PYTHON) found; sky130A under $$PDK_ROOT; ORFS at $$FLOW_HOME"

# cputime runs even when a sign-off run failed, so that the log always shows the cost; the target then fails
test: pytest layout pending
	@rc=0; $(MAKE) --no-print-directory signoff-cells || rc=1; \
	  $(MAKE) --no-print-directory signoff || rc=1; \
	  $(MAKE) --no-print-directory signoff-cross || rc=1; \
	  $(MAKE) --no-print-directory cputime || rc=1; exit $$rc

pytest:
	$(PYTHON) -m pytest -q -rxX tests

layout:
	$(MAKE) -C layout

png: layout
	$(MAKE) -C layout png

pending:
	@echo "---- signoff/pending: every figure not yet met, every part not yet built ----"
	@cat signoff/pending
	@echo "---- end of signoff/pending ----"

signoff-cells:
	@rc=0; for c in $(CELL_CONFIGS); do \
	  s=$$(date +%s); signoff run $$c || rc=1; \
	  echo "signoff run $$c wall time: $$(( $$(date +%s) - s )) s"; done; exit $$rc

signoff-cross:
	@s=$$(date +%s); signoff run $(CROSS_CI); rc=$$?; \
	  echo "signoff run $(CROSS_CI) wall time: $$(( $$(date +%s) - s )) s"; exit $$rc

signoff:
	@s=$$(date +%s); signoff run $(CONFIG); rc=$$?; \
	  echo "signoff run $(CONFIG) wall time: $$(( $$(date +%s) - s )) s"; exit $$rc

# the control logic alone, while designing: its bench (lint and Icarus) and its ORFS flow into build/flow/
logic:
	$(PYTHON) -m tunref.logicbench

flow:
	$(PYTHON) -m tunref.flowbench

# the electrical table of doc/datasheet.md and README.md from a whole signoff run's folder:
#   make datasheet RUN=build/signoff/tunref RUN_NAME="CI run of commit abc1234"
RUN ?= build/signoff/tunref
datasheet:
	@test -n "$(RUN_NAME)" || { echo "datasheet: give RUN_NAME, the run's name as the table cites it" >&2; exit 1; }
	$(PYTHON) -m tunref.datasheet $(RUN) --run "$(RUN_NAME)"

# the datasheet's curves (doc/plot_*.png) from a whole signoff run's folder, the run named on each plot:
#   make plots RUN=build/signoff/tunref RUN_NAME="CI run of commit abc1234"   (needs matplotlib: make setup)
plots:
	@test -n "$(RUN_NAME)" || { echo "plots: give RUN_NAME, the run's name as the plots cite it" >&2; exit 1; }
	$(PYTHON) doc/plots.py $(RUN) --run-name "$(RUN_NAME)"

# The crossings run costs about 40 transients (an hour of CPU on two cores): it is not part of make test. The table
# names the commit it ran on; the target fails when signoff failed a row, after writing the table.
CROSS_CONFIG := crossings/tunref_crossings.toml
CROSS_JOBS ?= $(shell nproc)
crossings: layout
	@s=$$(date +%s); signoff run $(CROSS_CONFIG) --only spec -j $(CROSS_JOBS); rc=$$?; \
	  echo "signoff run $(CROSS_CONFIG) wall time: $$(( $$(date +%s) - s )) s"; \
	  run="run of commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc/crossings.md' || echo ' with uncommitted changes')"; \
	  $(PYTHON) -m tunref.crosstable build/signoff/tunref_crossings --config $(CROSS_CONFIG) \
	    --run "$$run" --out doc/crossings.md || rc=1; exit $$rc

cputime:
	$(PYTHON) -m tunref.cputime build/signoff/tunref $(patsubst signoff/%.toml,build/signoff/%,$(CELL_CONFIGS) $(CROSS_CI))

clean:
	rm -rf build .pytest_cache
