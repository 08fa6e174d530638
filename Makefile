# kamber-loop
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt_027C_1v80
RECORD ?= 4096
CYCLES ?= 5
SAMPLES ?= 0
SEED ?= 0
# ngspice runs at a time in the crossing and recovery targets
JOBS ?= 2

# Python packages live in a virtual environment under build/, because a distribution's own python3
# refuses a system-wide pip install. Its bin/ comes first on PATH, so the benches' python3 is its own.
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all deps convert spectrum mismatch_sine loop_offset crossings recovery clamps test unit signoff sim clean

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

# each block's shortest bench once at the four crossings of process, temperature and supply;
# a crossing that fails does not stop the others
CROSSING_BENCHES := geometric_mean_sweep buffered_diode_loop squarer_divider_loop comparator_step comparator_loop \
	splitter_offset integrator_gain dc_density startup
CROSSINGS := ss_cold=ss_n40C_1v62 ff_hot_1v62=ff_085C_1v98,vdd=1.62 ss_hot_1v62=ss_n40C_1v62,temp=85 \
	ff_cold_1v98=ff_085C_1v98,temp=-40
crossings: deps
	@mkdir -p build/crossings; status=0; for crossing in $(CROSSINGS); do \
		name=$${crossing%%=*}; rest=$${crossing#*=}; corner=$${rest%%,*}; \
		at=$$(case $$rest in *,*) echo "--at $${rest#*,}";; esac); \
		echo "crossing $$name: --corner $$corner $$at"; \
		signoff sim signoff/kamber_loop.toml $(CROSSING_BENCHES) --corner $$corner $$at --samples 0 \
			-j $(JOBS) --out build/crossings/$$name >build/crossings/$$name.log 2>&1 || status=1; \
		cat build/crossings/$$name.log; \
	done; exit $$status

# the whole modulator after +-19 uA DC, a 20 us clock stop, a +25 uA step back to zero and a 20 us loss of
# the reference, at typical and slow hot at 1.62 V, then +19 uA with three mismatch samples at typical
RECOVERY_RUNS := tt=tt_027C_1v80,0,1,2,3,4,5 ss_hot_1v62=ss_n40C_1v62,0,1,2,3,4,5,temp=85 tt_samples=tt_027C_1v80,3,1
recovery: deps
	@mkdir -p build/recovery; status=0; for runs in $(RECOVERY_RUNS); do \
		name=$${runs%%=*}; set -- $$(echo $${runs#*=} | tr , ' '); corner=$$1; samples=$$2; shift 2; \
		cases=; at=; for word; do case $$word in *=*) at="--at $$word";; *) cases=$${cases:+$$cases,}$$word;; esac; done; \
		echo "recovery $$name: --corner $$corner --samples $$samples --at case=$$cases $$at"; \
		signoff sim signoff/long/long_runs.toml recovery --corner $$corner --samples $$samples --at case=$$cases $$at \
			-j $(JOBS) --out build/recovery/$$name >build/recovery/$$name.log 2>&1 || status=1; \
		cat build/recovery/$$name.log; \
	done; exit $$status

# the discharge clamps' limits against the squarer/divider's largest output, at the three corners and
# at every process corner with -40 and 85 C and 1.62 and 1.98 V (about a minute a point)
clamps: deps
	signoff sim signoff/long/long_runs.toml clamp_limits --schematic --corner tt_027C_1v80,ss_n40C_1v62,ff_085C_1v98 \
		-j $(JOBS) --out build/clamps/corners
	signoff sim signoff/long/long_runs.toml clamp_limits --schematic --corner tt_027C_1v80,ss_n40C_1v62,ff_085C_1v98 \
		--at temp=-40,85 --at vdd=1.62,1.98 -j $(JOBS) --out build/clamps/box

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
