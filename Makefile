# weyrbl make targets

BENCH ?= checkerboard
CORNER ?= typical
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: main test unit layout layout-png layout-rules signoff bench tables generated check-generated crossings vref-sweep vref-range sae-phase retention energy-blocks setup-hold leakage-temp model-plots read-waveform clean

# checkerboard through the whole array at typical, with its phases shown from the run's log as they end
MAIN_RUN := build/main
main: layout
	rm -rf $(MAIN_RUN)
	signoff sim signoff/weyrbl.toml checkerboard --corner typical --out $(MAIN_RUN) & pid=$$!; \
	tail -F --pid=$$pid $(MAIN_RUN)/spec/checkerboard/typical/run.log 2>/dev/null | grep --line-buffered '^checkerboard:'; \
	wait $$pid

# what CI runs
test: check-generated unit layout-rules signoff

unit:
	python3 -m pytest -v tests

# drawn read column, GDS under build/layout
layout:
	python3 layout/weyrbl_column.py

# picture of the column for the documents
layout-png:
	python3 layout/weyrbl_column.py --png doc/img/weyrbl_column.png

# the project's own measure of LU.b and the wide-metal spacing rules
layout-rules: layout
	python3 layout/rules.py build/layout/weyrbl_column.gds weyrbl_column | tee build/layout/rules.log
	grep -qx 'rule_violations = 0' build/layout/rules.log

# The other configurations run beside the macro's, which takes the longest, and their logs are
# printed once it ends.
MAIN_CONFIG := signoff/weyrbl.toml
OTHER_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
signoff: layout
	mkdir -p build
	pids=""; for config in $(OTHER_CONFIGS); do \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; signoff run $(MAIN_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(OTHER_CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# one bench at one corner
bench: layout
	signoff sim signoff/weyrbl.toml $(BENCH) --corner $(CORNER)

# block benches at the crossings of the ranges, outside CI
CROSSING_BENCHES ?= pattern read snm offset leakage
CROSSING_CORES ?= 4
CROSSING_RUN = signoff sim -j $(CROSSING_CORES)
crossings:
	mkdir -p build/crossings
	$(CROSSING_RUN) signoff/weyrbl.toml $(CROSSING_BENCHES) --corner slow --at temp=-40 --out build/crossings/slow_cold > build/crossings/slow_cold.log 2>&1 || echo 'see build/crossings/slow_cold.log: a row missed or a run failed'
	$(CROSSING_RUN) signoff/weyrbl.toml $(CROSSING_BENCHES) --corner fast,fs,sf --at vdd=1.08 --at temp=105 --out build/crossings/low_hot > build/crossings/low_hot.log 2>&1 || echo 'see build/crossings/low_hot.log: a row missed or a run failed'
	$(CROSSING_RUN) signoff/weyrbl.toml $(CROSSING_BENCHES) --corner sf --at vdd=1.32 --at temp=105 --out build/crossings/sf_high_hot > build/crossings/sf_high_hot.log 2>&1 || echo 'see build/crossings/sf_high_hot.log: a row missed or a run failed'
	$(CROSSING_RUN) crossings/weyrbl_crossings.toml $(CROSSING_BENCHES) --corner ss_passives_fast,ff_passives_slow --out build/crossings/passives > build/crossings/passives.log 2>&1 || echo 'see build/crossings/passives.log: a row missed or a run failed'

# sense window against the Thevenin resistance of a VREF divider, outside CI
VREF_OHMS ?= 10k,20k,40k,80k
vref-sweep:
	signoff sim signoff/weyrbl.toml vref --corner typical,slow,fast,sf,fs --at reference_ohms=$(VREF_OHMS) --out build/vref_sweep

# sense window and read access against the VREF level at every corner, outside CI
# signoff sim exits non-zero once a step leaves less than 150 mV, which the sweep is meant to find.
# The table script stands in, and fails on any corner or step without a figure.
VREF_RANGE_CORNERS ?= typical,slow,fast,sf,fs
VREF_RANGE_STEPS ?= 450,400,350,300,250,200,150,100
VREF_RANGE_CORES ?= 2
VREF_RANGE_OUT ?= build/vref_range
VREF_RANGE_TABLE ?= doc/vref_range.md
# The commit is taken when the recipe is expanded, before the sweep starts.
VREF_RANGE_COMMIT = $(shell git describe --always --dirty)
VREF_RANGE_SIM = signoff sim -j $(VREF_RANGE_CORES) signoff/weyrbl.toml read --corner $(VREF_RANGE_CORNERS) --at vref_below_vdd_mv=$(VREF_RANGE_STEPS) --out $(VREF_RANGE_OUT)
vref-range: layout
	mkdir -p $(dir $(VREF_RANGE_OUT))
	$(VREF_RANGE_SIM) > $(VREF_RANGE_OUT).log 2>&1 || echo 'vref-range: see $(VREF_RANGE_OUT).log, a step missed the window or a run failed'
	python3 benches/vref_range.py $(VREF_RANGE_OUT)/spec/values.csv $(VREF_RANGE_TABLE) --corners $(VREF_RANGE_CORNERS) --steps $(VREF_RANGE_STEPS) --command '$(VREF_RANGE_SIM)' --commit "$(VREF_RANGE_COMMIT)"

# sense window and read access against SAE's phase after CLK at every corner, outside CI
# signoff sim exits non-zero once a phase leaves less than 150 mV, which the sweep is meant to find.
# The table script stands in, and fails on any corner or phase without a figure.
SAE_PHASE_CORNERS ?= typical,slow,fast,sf,fs
SAE_PHASE_STEPS ?= 2.0n,2.5n,3.0n,3.5n,4.0n
SAE_PHASE_CORES ?= 4
SAE_PHASE_OUT ?= build/sae_phase
SAE_PHASE_COMMIT = $(shell git describe --always --dirty)
SAE_PHASE_SIM = signoff sim -j $(SAE_PHASE_CORES) signoff/weyrbl.toml read --corner $(SAE_PHASE_CORNERS) --at sae_phase=$(SAE_PHASE_STEPS) --out $(SAE_PHASE_OUT)
sae-phase: layout
	mkdir -p $(dir $(SAE_PHASE_OUT))
	$(SAE_PHASE_SIM) > $(SAE_PHASE_OUT).log 2>&1 || echo 'sae-phase: see $(SAE_PHASE_OUT).log, a phase missed the window or a run failed'
	python3 benches/sae_phase.py $(SAE_PHASE_OUT)/spec/values.csv doc/sae_phase.md --corners $(SAE_PHASE_CORNERS) --phases $(SAE_PHASE_STEPS) --command '$(SAE_PHASE_SIM)' --commit "$(SAE_PHASE_COMMIT)"

# rows 0, 5, 10 and 15 through 2 us of retention at typical, outside CI, about 46 minutes
retention: layout
	signoff sim benches/weyrbl_retention.toml retention --corner typical --out build/retention

# read energy by supply branch at typical, outside CI, since the meters slow the run about twentyfold
energy-blocks: layout
	signoff sim benches/weyrbl_breakdown.toml energy_blocks --corner typical --out build/energy_blocks

# input register setup and hold at every corner, outside CI
setup-hold:
	signoff sim -j 3 signoff/weyrbl.toml setup_hold --corner typical,slow,fast,sf,fs --out build/setup_hold

# hold leakage against temperature, outside CI
# signoff sim exits non-zero here, because the sweep holds the 1.5 nA row of 25 C to every
# temperature. The plot script stands in, and fails on any corner or temperature without a figure.
leakage-temp: layout
	signoff sim signoff/weyrbl.toml leakage --corner typical,slow,fast,sf,fs --at temp=-40,0,25,55,85,105 -j 3 --out build/leakage_temp || echo 'leakage-temp: see build/leakage_temp/spec for the runs'
	python3 doc/plot_leakage.py build/leakage_temp/spec/values.csv doc/img/leakage_temp.png

# model at the five corners, its plots and table for the datasheet
MODEL_RUN ?= build/model
model-plots: layout
	signoff sim signoff/weyrbl.toml model --corner typical,slow,fast,sf,fs -j 2 --out $(MODEL_RUN)
	python3 model/plot_margin.py $(MODEL_RUN)/spec/model doc/img | tee $(MODEL_RUN)/table.md

# the macro's read at slow from the model's run in MODEL_RUN, outside CI
read-waveform:
	python3 model/plot_margin.py --read $(MODEL_RUN)/spec/model/slow doc/img/read_waveform.png

# gm/ID and delay tables
tables:
	python3 design/gmid.py
	python3 design/delay.py
	python3 design/header_length.py

# netlists and stimulus typed out by scripts
generated:
	python3 cells/make_netlists.py
	python3 benches/make_stimulus.py

check-generated: generated
	git diff --exit-code -- cells benches/stimulus benches/energy_harness.inc benches/retention_harness.inc

clean:
	rm -rf build
