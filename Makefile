# ---------------------------------------------------------------------------
# Makefile    Vensig build, tests and sign-off
# ---------------------------------------------------------------------------

CONFIG  := signoff/vensig.toml
XIN     ?= 0.25
CORNER  ?= tt
VENV    := build/venv
PYTHON  := $(VENV)/bin/python

# Benches start their scripts as python3, so the environment's comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all env test modulator bench signoff time-modulator check-step check-codes input-cm crossed fault-state layout layout-image datasheet clean

all: test

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------

env: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Tests of the project's own measurement code
# ---------------------------------------------------------------------------

test: env
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

# Whole modulator on transistors at one corner and input
modulator: env layout
	signoff sim $(CONFIG) modulator --corner $(CORNER) --at xin=$(XIN)

# Any other bench at one corner: make bench BENCH=ota_loop CORNER=ss_cold
bench: env layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CPU time of a 20-period modulator run at tt and ff_cold, one thread each
time-modulator: env layout
	-VENSIG_PERIODS=20 signoff sim $(CONFIG) modulator --corner tt --at xin=$(XIN) --out build/sim/time_tt
	-VENSIG_PERIODS=20 signoff sim $(CONFIG) modulator --corner ff_cold --at xin=$(XIN) --out build/sim/time_ff_cold

# The bench's time-step settings against trtol=1 and a 0.2 ns step, 20 periods
STEP_RUN := build/sim/step_check_$(CORNER)
check-step: env layout
	-VENSIG_PERIODS=20 signoff sim $(CONFIG) modulator --corner $(CORNER) --at xin=$(XIN) --out $(STEP_RUN)/run
	-VENSIG_PERIODS=20 VENSIG_REFERENCE=1 signoff sim $(CONFIG) modulator --corner $(CORNER) --at xin=$(XIN) --out $(STEP_RUN)/reference
	$(PYTHON) -m vensig.step_check $(STEP_RUN)/run/spec/modulator/$(CORNER)_xin_$(XIN)/codes.txt $(STEP_RUN)/reference/spec/modulator/$(CORNER)_xin_$(XIN)/codes.txt

# The whole run's codes with the bench's time steps against trtol=1, both
# runs at once on one thread each; at ss_cold the pair took 40 minutes
CODES_RUN := build/sim/check_codes_$(CORNER)
check-codes: env layout
	mkdir -p build/sim
	-VENSIG_CODES=1 signoff sim $(CONFIG) modulator --corner $(CORNER) --at xin=$(XIN) --samples 0 --out $(CODES_RUN)/run > $(CODES_RUN).run.log 2>&1 & \
	VENSIG_TRTOL=1 signoff sim $(CONFIG) modulator --corner $(CORNER) --at xin=$(XIN) --samples 0 --out $(CODES_RUN)/reference > $(CODES_RUN).reference.log 2>&1; \
	wait
	$(PYTHON) -m vensig.step_check --codes $(CODES_RUN)/run/spec/modulator/$(CORNER)_xin_$(XIN)/codes.txt $(CODES_RUN)/reference/spec/modulator/$(CORNER)_xin_$(XIN)/codes.txt

# Whole modulator at both ends of the input common-mode range, ss_cold
input-cm: env layout
	signoff sim $(CONFIG) modulator --corner ss_cold --at xin=$(XIN) --at input_cm_mv=-100,100 -j 2 --out build/sim/input_cm

# Each block's shortest bench at the crossed corners, outside sign-off
CROSSED := ss_cold_high,ff_hot_low,ss_cold_rc_low,ff_cold_rc_high,sf_cold_low,fs_hot_low
crossed: env layout
	signoff sim benches/crossed_corners.toml ota_loop ota2_loop tgate_ron integrator_step integrator_release quantizer_threshold clock_phases power_down --corner $(CROSSED) --samples 0 --out build/sim/crossed

# Integrator 1 with Ci1 10% high against the state agreement, on a copy of
# the committed tree, schematic, tt. A modulator row costs a whole run a
# corner, so this fault stays out of sign-off.
FAULT_COPY := build/fault_state
fault-state: env
	rm -rf $(FAULT_COPY)
	mkdir -p $(FAULT_COPY)
	git archive HEAD | tar -x -C $(FAULT_COPY)
	patch -d $(FAULT_COPY) -p1 < tests/faults/ci1_ten_percent_high.patch
	cd $(FAULT_COPY) && signoff sim signoff/vensig.toml modulator --corner tt --at xin=$(XIN) --samples 0 --schematic --out $(CURDIR)/build/sim/fault_state

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := build/layout

# The OTA is written by a run of its own (see layout/ota.tcl). Magic goes on
# after a script error, so old GDS files are removed first and their absence
# fails the target.
layout:
	mkdir -p $(LAYOUT)
	rm -f $(LAYOUT)/ota.gds $(LAYOUT)/integrator1.gds
	LAYOUT_OUT=$(LAYOUT) $(MAGIC) layout/ota.tcl > $(LAYOUT)/ota.log 2>&1
	LAYOUT_OUT=$(LAYOUT) $(MAGIC) layout/integrator1.tcl > $(LAYOUT)/integrator1.log 2>&1
	test -s $(LAYOUT)/ota.gds -a -s $(LAYOUT)/integrator1.gds

layout-image: layout
	$(PYTHON_EXE) layout/image.py $(LAYOUT)/integrator1.gds doc/integrator1_layout.png

# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------

# Spectrum and SNDR against level from the sndr bench of a sign-off run
RUN ?= build/signoff/vensig
datasheet: env
	$(PYTHON) -m vensig.datasheet $(RUN) doc

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------

signoff: env layout
	signoff run $(CONFIG)
	signoff run signoff/integrator1.toml

clean:
	rm -rf build spec
