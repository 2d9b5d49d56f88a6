PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
BENCHES = function noise rise csa_loop booster_loop follower_loop shaper_loop inl supply startup refloop senseloop
CONFIGS = $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= 8

.PHONY: all channel sizing crossings inl-mismatch input-range pulse layout extracted layout-png model model-agreement datasheet plots unit test signoff clean

all: channel

# the whole channel at one corner, every bench, results printed
channel: benches/csi_pulse.spice extracted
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
# The second run repeats the start-up with a 1 ms supply ramp, and the third powers up ss, 1.08 V, 85 C with high
# passives from 0 V with both ramps. Each runs even when one before it misses a row.
crossings: benches/csi_pulse.spice extracted
	@status=0; \
	$(SIGNOFF) sim benches/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings || status=1; \
	$(SIGNOFF) sim benches/crossings.toml startup --corner $(CROSSINGS) --samples 0 --at tramp=1e-3 -j $(JOBS) --out build/crossings_ramp_1ms || status=1; \
	$(SIGNOFF) sim signoff/slow_hot_high_rc.toml powerup --at tramp=10e-6,1e-3 -j $(JOBS) --out build/crossings_powerup || status=1; \
	exit $$status

# the model's block runs and the transistors' figures at one corner, then its table over Cd in build/model
model: benches/csi_pulse.spice extracted
	$(SIGNOFF) sim signoff/channel.toml model --corner $(CORNER) --out build/model/$(CORNER)/sim
	$(PYTHON) -m model.table build/model/$(CORNER)/sim/spec/model/$(CORNER)/parameters.json --out build/model/$(CORNER)

# the model's ENC against the transistors' at every locked corner, outside CI (the row holds tt alone);
# table in build/model/agreement/spec, and in the datasheet through make datasheet
model-agreement: benches/csi_pulse.spice extracted
	$(SIGNOFF) sim signoff/channel.toml model --corner $(LOCKED) -j $(JOBS) --out build/model/agreement

# the datasheet's tables and the README's table of results from a run, with the agreement and core runs when
# they are there (the README's table needs the core run)
RUN ?= build/signoff/channel
RUNS ?= channel=$(RUN) \
	$(if $(wildcard build/model/agreement/spec/values.csv),agreement=build/model/agreement) \
	$(if $(wildcard build/signoff/core/spec/values.csv),core=build/signoff/core)
datasheet:
	$(PYTHON) doc/tables.py $(addprefix --run ,$(RUNS)) --config signoff/channel.toml --config signoff/core.toml --out doc/tables \
		--readme README.md

# largest DC input current and pulse rate at every locked corner, outside CI; table in build/input_range
LOCKED = tt,slow_cold,fast_hot,slow_hot_low_rc,fast_hot_low_vdd
CURRENTS = 0,10n,20n,30n,50n,-10n,-20n,-30n,-50n
RATES = 50k,100k,150k,200k
CURRENT_RUN = $(SIGNOFF) sim benches/input_range.toml input_current -j 1 --corner $(LOCKED) --at idc=$(CURRENTS) --out build/input_range/current
RATE_RUN = $(SIGNOFF) sim benches/input_range.toml input_rate -j 1 --corner $(LOCKED) --at rate=$(RATES) --out build/input_range/rate
input-range: benches/csi_pulse.spice extracted
	@mkdir -p build/input_range
	$(CURRENT_RUN) | tee build/input_range/current.log
	$(RATE_RUN) | tee build/input_range/rate.log
	$(PYTHON) -m measure.input_range --current-log build/input_range/current.log --rate-log build/input_range/rate.log \
		--corners $(LOCKED) --currents $(CURRENTS) --rates $(RATES) \
		--command "$(CURRENT_RUN)" --command "$(RATE_RUN)" --out build/input_range/table.md

# six mismatch samples of inl at every locked corner, outside CI; table in build/inl_mismatch
inl-mismatch: benches/csi_pulse.spice extracted
	$(SIGNOFF) sim signoff/channel.toml inl --corner $(LOCKED) --samples 6 -j $(JOBS) --out build/inl_mismatch

benches/csi_pulse.spice: benches/csi_pulse.py
	$(PYTHON) benches/csi_pulse.py

pulse: benches/csi_pulse.spice

# the drawn core, and its picture for the documents
layout:
	$(PYTHON) layout/core.py --out build/gds/core.gds

# The configurations simulate the extracted core as one instance per device, because the 680 single fingers that
# Magic writes fill the sparse solver's matrix. The extraction has a configuration of its own that names no
# merged netlist, since signoff extract reads the whole configuration.
extracted: layout
	$(SIGNOFF) extract layout/extract.toml core
	$(PYTHON) layout/merge.py build/extracted/core.spice --out build/extracted/core_merged.spice

layout-png: layout
	$${PYTHON_EXE:-$(PYTHON)} layout/plot.py build/gds/core.gds doc/core_layout.png

# the datasheet's plots from runs at tt, noise at every corner, a Cd sweep at tt and the model's table.
# The sweep reaches Cd values that no row is written for (1 nF misses the retention row), so its exit status
# is ignored, and doc/plots.py requires every point instead.
PLOTS = build/plots
MODEL_TABLE ?= build/model/tt/table.csv
CD_SWEEP = cdet=30e-12,100e-12,270e-12,330e-12,1e-9
plots: benches/csi_pulse.spice extracted
	$(SIGNOFF) sim signoff/channel.toml function --corner tt -j 1 --out $(PLOTS)/function
	$(SIGNOFF) sim signoff/channel.toml rise --corner tt -j 1 --out $(PLOTS)/rise
	$(SIGNOFF) sim signoff/channel.toml noise -j 1 --out $(PLOTS)/noise
	-$(SIGNOFF) sim signoff/channel.toml function --corner tt --at $(CD_SWEEP) -j 1 --out $(PLOTS)/function_cd
	-$(SIGNOFF) sim signoff/channel.toml noise --corner tt --at $(CD_SWEEP) -j 1 --out $(PLOTS)/noise_cd
	$(PYTHON) doc/plots.py --runs $(PLOTS) --model $(MODEL_TABLE) --out doc

unit:
	$(PYTHON) -m pytest -q tests

signoff: benches/csi_pulse.spice extracted
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: unit signoff

clean:
	rm -rf build
