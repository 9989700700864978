PYTHON ?= python3
CONFIG = signoff/ilitra.toml

.PHONY: deps lock test signoff pending clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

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
