# AEGLE make targets
CONFIG := signoff/aegle.toml
CORNERS := typical slow slow_hot fast
PYTHON ?= python3
JOBS ?= 2
comma := ,
space := $(empty) $(empty)
list = $(subst $(space),$(comma),$(strip $(1)))

# records outside CI
# the corners of the specification's ranges that CI leaves out (records/corners.toml)
EXTRA_CORNERS := ss_099_cold ss_099_hot tt_081_cold tt_081_hot tt_099_cold tt_099_hot ff_081_cold ff_081_hot ff_099_cold
CROSSINGS := slow_bcs fast_low_bcs fast_low_wcs fast_cold
CROSSING_BENCHES := startup tanks doubler
SOURCE_OHMS := 10 200 1000 1e12
SEED ?= 1
HOT_SAMPLES ?= 30
SLOW_SAMPLES ?= 200
LOW_SAMPLES ?= 30

# datasheet curves
CURVES := tanks tuning doubler spectrum drive band
RECORDS := tanks doubler spectrum drive band
DRIVES := -16 -14 -12 -10 -8 -6 -4
BAND_GHZ := 2.402 2.441 2.48
TUNE_RUNS ?= build/tune/spec/tune
TUNE_COMMIT ?= c8e53cc
CURVE_DRAW := $(PYTHON) tools/curves.py

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup test signoff layout layout-png tune corners tanks doubler varactor stability mismatch mismatch-bare yield crossings noise \
	clean curves rtl-test calibrate $(addprefix curve-,$(CURVES)) $(addprefix record-,$(RECORDS))

all: setup test signoff

setup:
	$(PYTHON) -m pip install -q numpy matplotlib

test:
	$(PYTHON) -m unittest discover -s tests -t .

# The calibration logic's Icarus benches outside signoff; fails on any failed check
rtl-test:
	mkdir -p build/rtl
	SIGNOFF_DIR=build/rtl $(PYTHON) benches/fsm.py check > build/rtl/check.txt
	SIGNOFF_DIR=build/rtl $(PYTHON) benches/fsm.py reset > build/rtl/reset.txt
	cat build/rtl/check.txt build/rtl/reset.txt
	grep -qx "failures = 0" build/rtl/check.txt
	grep -qx "failures = 0" build/rtl/reset.txt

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

# Trim search at the four CI corners and the nine others, in both modes, in parallel; rewrites
# circuit/tuning.csv. Missed table_* rows are expected here, since the table is what this target renews.
tune:
	-signoff sim records/corners.toml tune --corner $(call list,$(CORNERS) $(EXTRA_CORNERS)) --at lp=0,1 --samples 0 --out build/tune
	$(PYTHON) tools/tuning_table.py build/tune/spec/tune/* > build/tuning.csv
	mv build/tuning.csv circuit/tuning.csv

# The lo bench at the nine corners that CI leaves out, both modes, at the table's pins
corners:
	-signoff sim records/corners.toml lo --corner $(call list,$(EXTRA_CORNERS)) --at lp=0,1 --samples 0 -j $(JOBS) --out build/corners

# Records outside CI: tank resonances over the pins, and the doubler pair over gate swing.
tanks doubler:
	signoff sim $(CONFIG) $@ --corner $(call list,$(CORNERS))

# The lo2x varactor branch alone over vcd, small-signal and under a 4.8 GHz drive, in both modes
varactor:
	signoff sim $(CONFIG) varactor --corner $(call list,$(CORNERS)) --at lp=0,1 --samples 0 -j $(JOBS) --out build/varactor

# Stability with the idle source at other impedances; 1e12 ohm stands for an open input. The rows
# hold at 50 ohm, so a missed row here is part of the record, as in make mismatch.
stability:
	-signoff sim $(CONFIG) quiet --corner slow,fast --at source_ohm=$(call list,$(SOURCE_OHMS)) --samples 0 -j $(JOBS) --out build/stability

# Mismatch records: slow_hot in both modes, slow in low-power mode, and the balance at slow in full mode.
# A missed row is part of the record, so the tables are printed whatever signoff says.
MISMATCH_FIGURES := mismatch_phase_error mismatch_amplitude_error mismatch_out_amplitude
mismatch:
	-signoff sim records/mismatch.toml lo --corner slow_hot --samples $(HOT_SAMPLES) --seed $(SEED) -j $(JOBS) --out build/mismatch/full
	-signoff sim records/mismatch.toml lo --corner slow_hot --at lp=1 --samples $(HOT_SAMPLES) --seed $(SEED) -j $(JOBS) --out build/mismatch/low
	-signoff sim records/mismatch.toml lo --corner slow --at lp=1 --samples $(LOW_SAMPLES) --seed $(SEED) -j $(JOBS) --out build/mismatch/slow_low
	-signoff sim records/mismatch.toml lo --corner slow --samples $(SLOW_SAMPLES) --seed $(SEED) -j $(JOBS) --out build/mismatch/slow
	for run in full low slow_low slow; do \
		$(PYTHON) tools/sample_stats.py build/mismatch/$$run/spec/values.csv $(MISMATCH_FIGURES) || exit 1; done

# The first samples at slow again with the inductors matched, for the yield sweep's transistor and
# capacitor spread; the seed gives every other draw as in the run above.
BARE_SAMPLES ?= 50
mismatch-bare:
	-signoff sim records/mismatch.toml lo --corner slow --at inductor_sigma=0 --samples $(BARE_SAMPLES) --seed $(SEED) -j $(JOBS) --out build/mismatch/bare
	$(PYTHON) tools/sample_stats.py build/mismatch/bare/spec/values.csv mismatch_phase_error mismatch_amplitude_error mismatch_out_amplitude

# Yield against inductor matching at slow and slow_hot in both modes: each sample is the whole circuit's
# figures from the model bench's own run, moved by the model's inductor draws and a transistor draw.
# The transistor spread is make mismatch-bare's at slow in full mode, and elsewhere the records of make
# mismatch less the model's inductor part; those records are also the check at 0.1%.
YIELD_SAMPLES ?= 1000
YIELD_CORNERS := slow slow_hot
yield:
	signoff sim $(CONFIG) model --corner $(call list,$(YIELD_CORNERS)) --at lp=0,1 --samples 0 -j $(JOBS) --out build/yield
	$(PYTHON) tools/yield.py build/yield/spec/model/*/model.json \
		--record slow:full=build/mismatch/slow/spec/lo --record slow:low=build/mismatch/slow_low/spec/lo \
		--record slow_hot:full=build/mismatch/full/spec/lo --record slow_hot:low=build/mismatch/low/spec/lo \
		--bare slow:full=build/mismatch/bare/spec/lo \
		--samples $(YIELD_SAMPLES) --seed $(SEED) --png doc/curves/yield.png \
		--run "make yield at commit $$(git describe --always --dirty)"

# Each block's shortest bench at the crossings of the specification's ranges.
crossings:
	signoff sim records/crossings.toml $(CROSSING_BENCHES) --corner $(call list,$(CROSSINGS)) --samples 0 -j $(JOBS) --out build/crossings

# The doubler's added phase noise, estimated from .noise at the operating point, with the check that
# the kit's rppd makes thermal noise there.
noise:
	signoff sim records/noise.toml rppd_noise --corner $(call list,$(CORNERS)) --samples 0 -j $(JOBS) --out build/rppd_noise
	signoff sim records/noise.toml noise --corner $(call list,$(CORNERS)) --at lp=0,1 --samples 0 -j $(JOBS) --out build/noise

# Datasheet curves: each record runs into its own folder under build/curves, which also keeps the
# commit it ran at, and its plot goes to doc/curves. A run that fails is drawn as missing, so a
# failed run does not stop the target. The lo records other than drive hold lp at 0, since the
# configuration's low-power rows would add a low-power run at each point.
curves: $(addprefix curve-,$(CURVES))

# The commit is read before the run, since signoff empties the out folder first.
record = commit=$$(git describe --always --dirty); \
	signoff sim $(CONFIG) $(2) --samples 0 -j $(JOBS) --out build/curves/$(1); \
	echo $$commit > build/curves/$(1)/commit

record-tanks record-doubler:
	$(call record,$(@:record-%=%),$(@:record-%=%) --corner $(call list,$(CORNERS)))

record-spectrum:
	$(call record,spectrum,lo --corner typical --at lp=0)

record-drive:
	$(call record,drive,lo --corner typical --at drive_dbm=$(call list,$(DRIVES)) --at lp=0$(comma)1)

record-band:
	$(call record,band,lo --corner typical$(comma)slow_hot --at lo_ghz=$(call list,$(BAND_GHZ)) --at lp=0)

curve-tanks curve-doubler curve-spectrum curve-drive curve-band: curve-%: record-%
	$(CURVE_DRAW) $* build/curves/$* doc/curves/$*.png

# The tune record is make tune's own run; TUNE_RUNS can point at another tree's.
curve-tuning:
	$(CURVE_DRAW) tuning $(TUNE_RUNS) doc/curves/tuning.png --commit $(TUNE_COMMIT)

clean:
	rm -rf build

# A full calibration from reset at typical in ngspice: the product's logic, about 26 us of drive.
calibrate:
	signoff sim $(CONFIG) cal --corner typical --at full=1 --samples 0 --out build/calibrate
