# TUNREF: the two commands of the README.
#   make setup   installs what the tests use (pytest) and checks that the tools are on this machine
#   make test    the project's tests (pytest), then the project's sign-off run; the pending list is printed; then
#                the own check that stands in for the R10 goal signoff run cannot bind (see signoff/pending)
PYTHON ?= python3
CONFIG := signoff/tunref.toml

.PHONY: setup test pytest signoff goalcheck pending clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check 'pytest>=7,<9'
	@for t in ngspice signoff $(PYTHON); do \
	  command -v $$t >/dev/null || { echo "setup: $$t is not on PATH; TUNREF needs it" >&2; exit 1; }; done
	@echo "setup: pytest installed; ngspice, signoff and $(PYTHON) found"

test: pytest pending signoff goalcheck

pytest:
	$(PYTHON) -m pytest -q -rxX tests

pending:
	@echo "---- signoff/pending: every figure not yet met, every part not yet built ----"
	@cat signoff/pending
	@echo "---- end of signoff/pending ----"

signoff:
	@s=$$(date +%s); signoff run $(CONFIG); rc=$$?; \
	  echo "signoff run wall time: $$(( $$(date +%s) - s )) s"; exit $$rc

goalcheck:
	$(PYTHON) -m tunref.goalcheck build/signoff/tunref

clean:
	rm -rf build .pytest_cache
