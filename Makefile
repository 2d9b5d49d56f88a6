PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
BENCHES = function noise rise csa_loop booster_loop follower_loop shaper_loop inl supply startup
CONFIGS = $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all channel sizing crossings pulse layout layout-png model unit test signoff clean

all: channel

# the whole channel at one corner, every bench, results printed
channel: benches/csi_pulse.spice layout
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim signoff/channel.toml $$bench --corner $(CORNER) || exit 1; \
	done

# gm/ID tables, the follower's operating points, and the follower and Cc choice
sizing:
	$(PYTHON) sizing/gmid.py --out build/sizing
	$(PYTHON) sizing/follower_sweep.py --out build/sizing
	$(PYTHON) sizing/follower_noise.py --tables build/sizing

# every bench at the crossings of the ranges that no locked corner holds, outside CI; table in build/crossings
CROSSINGS = slow_hot_high_rc,slow_cold_high_vdd,fast_cold_low_vdd,fast_hot_high_rc,typical_cold_low_vdd,typical_cold_high_vdd,typical_hot_low_vdd,typical_hot_high_vdd
crossings: benches/csi_pulse.spice layout
	$(SIGNOFF) sim benches/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings

# the model's block runs and the transistors' figures at one corner, then its table over Cd in build/model
model: benches/csi_pulse.spice layout
	$(SIGNOFF) sim signoff/channel.toml model --corner $(CORNER) --out build/model/$(CORNER)/sim
	$(PYTHON) -m model.table build/model/$(CORNER)/sim/spec/model/$(CORNER)/parameters.json --out build/model/$(CORNER)

benches/csi_pulse.spice: benches/csi_pulse.py
	$(PYTHON) benches/csi_pulse.py

pulse: benches/csi_pulse.spice

# the drawn core, and its picture for the documents
layout:
	$(PYTHON) layout/core.py --out build/gds/core.gds

layout-png: layout
	$${PYTHON_EXE:-$(PYTHON)} layout/plot.py build/gds/core.gds doc/core_layout.png

unit:
	$(PYTHON) -m pytest -q tests

signoff: benches/csi_pulse.spice layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: unit signoff

clean:
	rm -rf build
