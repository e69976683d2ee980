# weyrbl make targets

BENCH ?= checkerboard
CORNER ?= typical
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: main test unit signoff bench tables generated check-generated clean

# checkerboard through the whole array at typical
main:
	signoff sim signoff/weyrbl.toml checkerboard --corner typical

# what CI runs
test: check-generated unit signoff

unit:
	python3 -m pytest -v tests

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# one bench at one corner
bench:
	signoff sim signoff/weyrbl.toml $(BENCH) --corner $(CORNER)

# gm/ID and delay tables
tables:
	python3 design/gmid.py
	python3 design/delay.py

# netlists and stimulus typed out by scripts
generated:
	python3 cells/make_netlists.py
	python3 benches/make_stimulus.py

check-generated: generated
	git diff --exit-code -- cells benches/stimulus

clean:
	rm -rf build
