# cuemix: tables, tests, benches and sign-off
PYTHON ?= python3
CONFIG := signoff/cuemix.toml
CORNER ?= tt

.PHONY: all deps tables layout layout-plot test rx bench signoff crossed tia-spread clean

all: tables layout test

deps: build/.deps
build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tables: build/tables/gmid.csv
build/tables/gmid.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py build --out build/tables --jobs $$(nproc)

# mixcore drawn, then Magic's extraction (signoff extract, with no own netlist named yet)
# and its fingers joined: the netlist that every bench simulates
layout: build/extracted/mixcore_joined.spice
build/gds/mixcore.gds: layout/mixcore.py build/.deps
	$(PYTHON) layout/mixcore.py $@
build/extracted/mixcore_joined.spice: build/gds/mixcore.gds cells/mixcore.spice tools/join_fingers.py
	rm -f build/extracted/mixcore.spice $@
	signoff extract signoff/mixcore.toml mixcore -D joined=
	$(PYTHON) -m tools.join_fingers build/extracted/mixcore.spice $@

# the layout picture in the README, drawn from the GDS that layout/mixcore.py writes
layout-plot: build/gds/mixcore.gds
	$(PYTHON) -m tools.plot_layout build/gds/mixcore.gds doc/plots/mixcore_layout.png

test: deps
	$(PYTHON) -m pytest -q tests

# the receiver at typical: gain and image rejection
rx: deps layout
	signoff sim $(CONFIG) rx --corner $(CORNER)

# one bench at one corner: make bench BENCH=s11 CORNER=ss_hot
bench: deps layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: deps layout
	signoff run $(CONFIG)

# the block benches and s11 at the crossed corners, outside CI
crossed: deps layout
	signoff run benches/crossed.toml

# one TIA's gain and input impedance over 30 mismatch samples at tt, outside CI
tia-spread: deps layout
	signoff run benches/tia_spread.toml --only spec -v -j 2

clean:
	rm -rf build
