PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG = signoff/ilitra.toml

.PHONY: deps layout lock test signoff pending clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

layout:
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/ilitra_core.py build/gds/ilitra_core.gds

lock: deps
	signoff sim $(CONFIG) lock --corner tt --samples 0 --at fin=5e9

test: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache
