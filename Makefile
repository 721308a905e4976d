# cuemix: tables, tests, benches and sign-off
PYTHON ?= python3
CONFIG := signoff/cuemix.toml
CORNER ?= tt

.PHONY: all deps tables test rx bench signoff crossed tia-spread clean

all: tables test

deps: build/.deps
build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tables: build/tables/gmid.csv
build/tables/gmid.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py build --out build/tables --jobs $$(nproc)

test: deps
	$(PYTHON) -m pytest -q tests

# the receiver at typical: gain and image rejection
rx: deps
	signoff sim $(CONFIG) rx --corner $(CORNER)

# one bench at one corner: make bench BENCH=s11 CORNER=ss_hot
bench: deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: deps
	signoff run $(CONFIG)

# the block benches and s11 at the crossed corners, outside CI
crossed: deps
	signoff run benches/crossed.toml

# one TIA's gain and input impedance over 30 mismatch samples at tt, outside CI
tia-spread: deps
	signoff run benches/tia_spread.toml --only spec -v -j 2

clean:
	rm -rf build
