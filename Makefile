# kloslope build and test

PYTHON ?= python3
CONFIG := signoff/kloslope.toml
CONFIGS := signoff/kloslope_integrator.toml signoff/kloslope_comparator.toml signoff/kloslope_track_hold.toml \
	signoff/kloslope.toml

.PHONY: all build test unit signoff plots clean crossings design-figures mismatch-figures input-figures

# Convert three DC inputs on the transistor macro at tt
all: build
	signoff sim $(CONFIG) macro --corner tt --samples 0

build: build/ctrl/kloslope_ctrl.vvp model-build layout

include mk/ctrl.mk
include mk/model.mk
include mk/layout.mk
include mk/flow.mk

# Unit tests, controller tests, the schematic design figures, then both sign-off configurations
test: unit ctrl-test design-figures signoff

unit: build
	$(PYTHON) -m pytest -q tests

# Run every configuration, print the open items whatever the verdicts, then fail if any run failed
signoff: build
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# Datasheet plots from the last sign-off run (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py

# Corner crossings, outside CI: the block benches and design figures at all six, the macro at the first three
# Each step runs even if the one before failed, and the target fails if any did.
CROSSINGS := ss_cold_highrc,ss_hot_highrc,ff_hot_lowvdd,ff_cold_highvdd,sf_cold,fs_hot_highvdd_highrc
crossings: build
	status=0; \
	signoff sim benches/crossings.toml ramp stability noise powerdown --corner $(CROSSINGS) --samples 0 -j 6 \
		--out build/signoff/crossings/blocks || status=1; \
	signoff sim benches/crossings.toml ota_noise ota_margins preamp_margins bias_margins --corner $(CROSSINGS) --schematic \
		--samples 0 -j 6 --out build/signoff/crossings/design || status=1; \
	signoff sim benches/crossings.toml macro --corner ss_cold_highrc,ss_hot_highrc,ff_hot_lowvdd --samples 0 -j 3 \
		--out build/signoff/crossings/macro || status=1; \
	exit $$status

# OTA noise factor and the margins of the OTA, preamp and bias generator, whose device probes need the schematic
design-figures: build
	signoff sim benches/schematic.toml ota_noise ota_margins preamp_margins bias_margins --schematic --samples 0 \
		--out build/signoff/design-figures

# Spread of the comparator offset and of Cr/Cs over five mismatch samples at tt, outside CI
mismatch-figures: build
	signoff sim benches/mismatch.toml blocks --corner tt --samples 5 -j 5 --out build/signoff/mismatch

# Tracking error at three source impedances, and the memory of the previous code at 1 kOhm, at every corner, outside CI
input-figures: build
	status=0; \
	signoff sim benches/input.toml tracking --at rsrc=1k,2k,3k --samples 0 -j 4 --out build/signoff/input/tracking || status=1; \
	signoff sim benches/input.toml memory --samples 0 -j 4 --out build/signoff/input/memory || status=1; \
	exit $$status
