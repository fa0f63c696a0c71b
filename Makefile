# ---------------------------------------------------------------------------
# Makefile    Vensig build, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/vensig.toml
XIN     ?= 0.25
CORNER  ?= tt

.PHONY: all test modulator bench signoff time-modulator clean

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
# Sign-off
# ---------------------------------------------------------------------------

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build spec
