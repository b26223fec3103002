# saiph-octave user commands
PYTHON ?= python3
FREQ ?= 470e6,860e6
VIN ?= 0.4
CORNERS ?= tt,ss_hot,ss_cold,ff_cold,sf_low,sf_high,fs_low,fs_high,ss_cold_mimlow,ss_hot_mimlow,ff_cold_mimhigh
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
	@command -v magic >/dev/null || { echo "magic is not on PATH"; exit 1; }
	@command -v openvaf >/dev/null || { echo "openvaf (OpenVAF) is not on PATH: the model's Verilog-A cells need it"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH: the project needs the signoff sign-off tool"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT does not hold ihp-sg13g2"; exit 1; }
	@touch $@

# SIMULATION

typ: setup pex
	$(SIM) lo --corner tt --samples 0 --at fin=$(FREQ) --at vin=$(VIN) --out build/typ

corners: setup pex
	$(SIM) lo --corner $(CORNERS) --samples 0 --at fin=$(FREQ) --at vin=$(VIN) --out build/corners

mc: setup pex
	$(SIM) lo --corner tt --samples $(SAMPLES) --at fin=860e6 --at vin=$(VIN) --out build/mc

# TESTS AND SIGN-OFF

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup pex
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# LAYOUT

LAYOUT_GDS = build/layout/octave_cascade.gds
MAGIC = magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout: setup
	@rm -f $(LAYOUT_GDS)
	@$(MAKE) --no-print-directory $(LAYOUT_GDS)
	$(KLAYOUT_PYTHON) layout/octave_cascade_png.py

$(LAYOUT_GDS): layout/octave_cascade.tcl | setup
	@rm -f $@
	$(MAGIC) layout/octave_cascade.tcl </dev/null
	@test -s $@ || { echo "make: Magic wrote no $@"; exit 1; }

drc: setup $(LAYOUT_GDS)
	signoff run signoff/octave_cascade.toml --only drc

lvs: setup $(LAYOUT_GDS)
	signoff run signoff/octave_cascade.toml --only lvs

# Magic extracts each finger as a device, and the whole-IP run then takes several times as long; the merged
# netlist is the one that signoff/octave_cascade.toml names as extracted. Its wiring capacitors are scaled by
# the kit's cap_cpara, as cparasitic is, so they follow the capacitance corner.
pex: setup $(LAYOUT_GDS)
	signoff extract -D merged= --to build/extracted signoff/octave_cascade.toml
	@mkdir -p build/pex
	$(PYTHON) -m octave.fingers build/extracted/octave_cascade.spice build/pex/octave_cascade.spice

# MODEL AND RECORDS

CORNER ?= tt

# The model bench compiles the Verilog-A cells, fits them at CORNER, and runs the transistor IP and the model at
# 860 MHz (both printed, with their agreement).
model: setup pex
	$(SIM) model --corner $(CORNER) --samples 0 --at fin=860e6 --at vin=$(VIN) --out build/model_bench

sweep: setup pex
	$(PYTHON) -m octave.sweep

datasheet: setup
	$(PYTHON) -m octave.datasheet
