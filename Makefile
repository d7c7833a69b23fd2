# AEGLE make targets
CONFIG := signoff/aegle.toml
CORNERS := typical slow slow_hot fast
PYTHON ?= python3
comma := ,
space := $(empty) $(empty)

.PHONY: all test signoff tune tanks doubler-sweep clean

all: test signoff

test:
	$(PYTHON) -m unittest discover -s tests -t .

signoff:
	signoff run $(CONFIG)
	cat signoff/pending

# Trim search at every corner and mode, in parallel; rewrites circuit/tuning.csv.
tune:
	signoff sim $(CONFIG) tune --corner $(subst $(space),$(comma),$(CORNERS)) --at lp=0,1
	$(PYTHON) tools/tuning_table.py build/signoff/aegle.sim.tune/spec/tune/* > build/tuning.csv
	mv build/tuning.csv circuit/tuning.csv

tanks:
	for corner in $(CORNERS); do signoff sim $(CONFIG) tanks --corner $$corner || exit 1; done

clean:
	rm -rf build
