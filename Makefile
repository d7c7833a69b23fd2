# AEGLE make targets
CONFIG := signoff/aegle.toml
CORNERS := typical slow slow_hot fast
PYTHON ?= python3
comma := ,
space := $(empty) $(empty)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup test signoff layout layout-png tune tanks doubler clean

all: setup test signoff

setup:
	$(PYTHON) -m pip install -q numpy

test:
	$(PYTHON) -m unittest discover -s tests -t .

# The core's GDS, built from its script and never committed
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout:
	$(KLAYOUT) -r layout/aegle_core.py -rd output=build/gds/aegle_core.gds

layout-png: layout
	$(KLAYOUT) -r layout/plot.py -rd gds=build/gds/aegle_core.gds -rd png=doc/aegle_core.png

# Every configuration whole; the last line of each run is its verdict.
signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Trim search at every corner and mode, in parallel; rewrites circuit/tuning.csv.
# A missed tuning_table row is expected here, since the table is what this target renews.
tune:
	-signoff sim $(CONFIG) tune --corner $(subst $(space),$(comma),$(CORNERS)) --at lp=0,1
	$(PYTHON) tools/tuning_table.py build/signoff/aegle.sim.tune/spec/tune/* > build/tuning.csv
	mv build/tuning.csv circuit/tuning.csv

# Records outside CI: tank resonances over the pins, and the doubler pair over gate swing.
tanks doubler:
	signoff sim $(CONFIG) $@ --corner $(subst $(space),$(comma),$(CORNERS))

clean:
	rm -rf build
