PYTHON ?= python3
SIGNOFF_CONFIG = signoff/da.toml

.PHONY: all install spirals signoff test doc fixtures clean

all: signoff

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p build && touch $@

install: build/.installed

spirals: build/.installed
	$(PYTHON) -m railda.cli spirals --library designs/spirals.yaml --out build/spirals

signoff: spirals
	signoff run $(SIGNOFF_CONFIG)

test: build/.installed
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

RUN_NAME ?= the local run of signoff run signoff/da.toml on $(shell date -u +%Y-%m-%d)

doc: build/.installed
	$(PYTHON) -m railda.cli spiral-table --report build/signoff/da/report.json \
	    --run "$(RUN_NAME)" --out doc/spiral_table.rst

fixtures: build/.installed
	$(PYTHON) -m railda.cli spiral-fixture --report build/signoff/da/report.json \
	    --out tests/fixtures/spiral_pex.json
