# ---------------------------------------------------------------------------
# Makefile    Vensig build, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/vensig.toml
XIN     ?= 0.25
CORNER  ?= tt

.PHONY: all test modulator bench signoff time-modulator layout layout-image clean

all: test

# ---------------------------------------------------------------------------
# Tests of the project's own measurement code
# ---------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

# Whole modulator on transistors at one corner and input
modulator:
	signoff sim $(CONFIG) modulator --corner $(CORNER) --at xin=$(XIN)

# Any other bench at one corner: make bench BENCH=ota_loop CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CPU time of a 20-period modulator run at tt and ff_cold, one thread each
time-modulator:
	VENSIG_PERIODS=20 signoff sim $(CONFIG) modulator --corner tt --at xin=$(XIN)
	VENSIG_PERIODS=20 signoff sim $(CONFIG) modulator --corner ff_cold --at xin=$(XIN)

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
# Sign-off
# ---------------------------------------------------------------------------

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build spec
