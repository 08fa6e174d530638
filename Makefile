# kamber-loop
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt_027C_1v80
RECORD ?= 4096
CYCLES ?= 5
SAMPLES ?= 0
SEED ?= 0

# Python packages live in a virtual environment under build/, because a distribution's own python3
# refuses a system-wide pip install. Its bin/ comes first on PATH, so the benches' python3 is its own.
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all deps convert spectrum mismatch_sine loop_offset test unit signoff sim clean

all: unit

deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

# the whole modulator converting +10 uA at typical
convert: deps
	signoff sim signoff/kamber_loop.toml dc_density --corner $(CORNER)

# a -6 dBFS sine through the whole modulator, 4,150 clocks at tt (about four hours on one thread);
# shorter attempts: make spectrum RECORD=2048 CYCLES=4; mismatch samples: SAMPLES=2 (seeds 1 and 2)
spectrum: deps
	signoff sim signoff/long/long_runs.toml spectrum --corner $(CORNER) --samples $(SAMPLES) --seed $(SEED) \
		--at record=$(RECORD) --at cycles=$(CYCLES) --out build/spectrum$(if $(filter-out 0,$(SAMPLES)),_samples)

# a -6 dBFS 5 kHz sine for two periods, five mismatch samples at ss
mismatch_sine: deps
	signoff sim signoff/long/long_runs.toml mismatch_sine --corner ss_n40C_1v62 --samples 5 --out build/mismatch_sine

# the whole loop at 0 uA for 1,500 clocks from the states of its static null, beside that null;
# mismatch samples: make loop_offset SAMPLES=4
loop_offset: deps
	signoff sim signoff/long/long_runs.toml loop_offset --corner $(CORNER) --samples $(SAMPLES) --seed $(SEED) \
		--out build/loop_offset$(if $(filter-out 0,$(SAMPLES)),_samples)

# one bench at one corner while working: make sim BENCH=dc_offset CORNER=ss_n40C_1v62
sim: deps
	signoff sim signoff/kamber_loop.toml $(BENCH) --corner $(CORNER)

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
