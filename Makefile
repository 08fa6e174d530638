# kamber-loop
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt_027C_1v80
RECORD ?= 4096
CYCLES ?= 5

.PHONY: all deps convert spectrum test unit signoff sim clean

all: unit

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the whole modulator converting +10 uA at typical
convert: deps
	signoff sim signoff/kamber_loop.toml dc_density --corner $(CORNER)

# a -6 dBFS sine through the whole modulator, 4,150 clocks at tt (about four hours on one thread);
# shorter attempts: make spectrum RECORD=2048 CYCLES=4
spectrum: deps
	signoff sim signoff/long/long_runs.toml spectrum --corner $(CORNER) \
		--at record=$(RECORD) --at cycles=$(CYCLES) --out build/spectrum

# one bench at one corner while working: make sim BENCH=dc_offset CORNER=ss_n40C_1v62
sim:
	signoff sim signoff/kamber_loop.toml $(BENCH) --corner $(CORNER)

unit: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
