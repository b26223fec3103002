# saiph-octave user commands
PYTHON ?= python3
FREQ ?= 470e6,860e6
VIN ?= 0.4
CORNERS ?= tt,ss_hot,ss_cold,ff_cold,sf_low,sf_high,fs_low,fs_high
SAMPLES ?= 20
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIM = signoff sim signoff/octave.toml

.PHONY: setup typ corners mc check test signoff layout drc lvs pex model sweep datasheet

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH: the project needs the signoff sign-off tool"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT does not hold ihp-sg13g2"; exit 1; }
	@touch $@

# SIMULATION

typ: setup
	$(SIM) lo --corner tt --samples 0 --at fin=$(FREQ) --at vin=$(VIN) --out build/typ

corners: setup
	$(SIM) lo --corner $(CORNERS) --samples 0 --at fin=$(FREQ) --at vin=$(VIN) --out build/corners

mc: setup
	$(SIM) lo --corner tt --samples $(SAMPLES) --at fin=860e6 --at vin=$(VIN) --out build/mc

# TESTS AND SIGN-OFF

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# NOT BUILT YET

layout drc lvs pex:
	@echo "make $@: the drawn cascade is not built yet (signoff/pending, key layout)"; exit 1

model:
	@echo "make model: the Verilog-A model is not built yet (signoff/pending, key model)"; exit 1

sweep:
	@echo "make sweep: the model sweep is not built yet (signoff/pending, key sweep)"; exit 1

datasheet:
	@echo "make datasheet: the datasheet is not built yet (signoff/pending, key datasheet)"; exit 1
