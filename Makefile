# kamber-loop
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt_027C_1v80

.PHONY: all convert test unit signoff sim clean

all: unit

# the whole modulator converting +10 uA at typical
convert:
	signoff sim signoff/kamber_loop.toml dc_density --corner $(CORNER)

# one bench at one corner while working: make sim BENCH=dc_offset CORNER=ss_n40C_1v62
sim:
	signoff sim signoff/kamber_loop.toml $(BENCH) --corner $(CORNER)

unit:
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
