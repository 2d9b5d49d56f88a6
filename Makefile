PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
BENCHES = function noise rise csa_loop booster_loop follower_loop shaper_loop inl supply startup refloop senseloop
CONFIGS = $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= 8

.PHONY: all channel sizing crossings inl-mismatch input-range lc-settle lc-train lc-loop lc-enc pulse layout extracted layout-png model model-agreement datasheet plots unit test signoff clean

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

# largest DC input current, and largest pulse rate held over a 20 us train, at every locked corner, outside CI;
# table in build/input_range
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

# long transients of the leakage compensator, outside CI; tables in build/leakage
LC_SETTLE_CORNERS ?= tt,slow_cold,fast_hot
LC_TRAIN_CORNERS ?= tt,slow_cold
LC_SETTLE_RUN = $(SIGNOFF) sim benches/leakage_range.toml leakage_powerup leakage_polarity leakage_sign leakage_overrange \
	leakage_tail -j 3 --corner $(LC_SETTLE_CORNERS) --out build/leakage/settle
LC_ENABLE_RUN = $(SIGNOFF) sim benches/leakage_range.toml leakage_enable -j 3 --corner $(LC_SETTLE_CORNERS) --at idc=0,1u \
	--out build/leakage/enable
LC_TRAIN_RUN = $(SIGNOFF) sim benches/leakage_range.toml leakage_train -j 3 --corner $(LC_TRAIN_CORNERS) --at rate=10k,100k \
	--at lcen=0,1 --out build/leakage/train
lc-settle: benches/csi_pulse.spice extracted
	@mkdir -p build/leakage
	$(LC_SETTLE_RUN) | tee build/leakage/settle.log
	$(LC_ENABLE_RUN) | tee build/leakage/enable.log
	$(PYTHON) -m measure.leakage settle build/leakage/settle.log build/leakage/enable.log --corners $(LC_SETTLE_CORNERS) \
		--command "$(LC_SETTLE_RUN)" --command "$(LC_ENABLE_RUN)" --out build/leakage/settle.md

# the compensator's loop gain by Tian's injection where ngspice finds an operating point with lc_en high,
# outside CI; the log keeps the corners where it finds none
LC_LOOP_RUN = $(SIGNOFF) sim benches/leakage_range.toml leakage_loop -j 3 --corner $(LOCKED) --at idc=0,50n,1u \
	--out build/leakage/loop
lc-loop: benches/csi_pulse.spice extracted
	@mkdir -p build/leakage
	-$(LC_LOOP_RUN) | tee build/leakage/loop.log

lc-train: benches/csi_pulse.spice extracted
	@mkdir -p build/leakage
	$(LC_TRAIN_RUN) | tee build/leakage/train.log
	$(PYTHON) -m measure.leakage train build/leakage/train.log --corners $(LC_TRAIN_CORNERS) \
		--command "$(LC_TRAIN_RUN)" --out build/leakage/train.md

# the model's ENC against the current that the compensator returns, at every locked corner, outside CI;
# table in build/model/leakage
LC_ENC_RUN = $(SIGNOFF) sim benches/leakage_range.toml model_leakage -j 2 --corner $(LOCKED) --out build/model/leakage/sim
lc-enc: benches/csi_pulse.spice extracted
	@mkdir -p build/model/leakage
	$(LC_ENC_RUN) | tee build/model/leakage/sim.log
	$(PYTHON) -m model.leakage build/model/leakage/sim --corners $(LOCKED) --command "$(LC_ENC_RUN)" \
		--out build/model/leakage/table.md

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
