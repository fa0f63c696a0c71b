# Vensig

Vensig is a second-order, three-level, discrete-time delta-sigma modulator on
SKY130 for the sensor and housekeeping ADC of a microcontroller. It converts a
fully differential 1.6 Vpp input at 5.12 MHz with an oversampling ratio of 128
(20 kHz band) from a 1.62 V to 1.98 V supply, over -40 C to 85 C. Two
switched-capacitor integrators with delaying timing, every loop coefficient
1/2 and an input feedforward into the second integrator feed a 1.5-bit
quantizer, and a three-level switched-capacitor DAC closes both loops. Each
comparator of the quantizer subtracts its ladder tap from v2 on a
switched-capacitor front end and hands a single-pair latch a fixed common
mode. Integrator 1 and its OTA are drawn in Magic. A sinc3 decimator by 128
will turn the bits into a 16-bit word at 40 kS/s; it is not built yet
(signoff/pending lists it with every other part still to come). The project
is judged by the sign-off command `signoff`, and only a run that ends with
SIGNOFF PASS is signed off.

```
             +----------------+      +----------------+      +--------------+
 inp/inn --->| integrator1    |--v1->| integrator2    |--v2->| quantizer    |--> q_high, q_low
       |     | Cs1 = DAC cap  |      | Cs2, Ci2, Cff  |      | SC front end |
       |     | (drawn)        |      |                |      | 2 latches    |
       |     +----------------+      +----------------+      +--------------+
       |             ^                   ^     ^                   |
       +-------------|-------------------+     |                   v
                     |        dacp/dacn/dacz   |             +-------------+
                     +-------------------------+-------------| dac_decoder |
                                                             +-------------+
   clk, rst_n, en --> clock_generator --> p1, p1d, p2, p2d, strobe, rst, clk_bit
   ibias ----------> bias ------------> ib1, ib2, vcmi       refp/refn --> ladder, vcm
```

## Results

The table gives each row of the specification and each row of the
project's own with its worst figure and the view it was judged on. Every
figure comes from one run of `.ci/run` on a clean clone of the commit before
this table was written (`signoff run signoff/vensig.toml` and `signoff run
signoff/integrator1.toml`, reports in build/signoff/NAME/report.json).
Integrator 1 (with its own OTA) and the OTA of integrator 2 are simulated
from their Magic extractions (capacitance only), every other block from its
schematic with junction areas and estimated wire loads. Rows that are not
met, and parts not built yet, stand in signoff/pending.

VENSIG_ROWS

The drawn block passes its own configuration, signoff/integrator1.toml,
with the figures below.

| Check or row | Limit | Figure | Status |
|---|---|---|---|
| DRC (KLayout deck and Magic) | no violation | none in integrator1 and ota | met |
| LVS | match | integrator1 64 devices and 28 ports, ota 36 devices and 9 ports | met |
| Extraction (capacitance) | | integrator1 4179 fF, ota 2966 fF of wiring | done |
| settling, extracted, 30 samples at ss_cold | at most 85 ns | 82.88 ns (sample 4; 30 values from 76.08 to 82.88) | met |
| Planted fault array_unit_as_dummy | caught | caught by LVS | met |

The modulator runs 288 periods from a supply ramp with en and rst_n low,
then the start-up sequence, and takes the mean of codes 32 to 287. The CPU
time of that run and of the whole sign-off is recorded in doc/cpu_time.rst.


## Use

Two commands on a fresh machine with the tools below: the first makes the
Python environment and the layout, then runs the whole modulator on
transistors at typical with +0.25 FS in and prints the mean code and the
power; the second makes the environment if needed and runs the tests of the
project's own measurement code.

```
make modulator
make test
```

`make bench BENCH=ota_loop CORNER=ss_cold` runs one bench at one corner,
`make layout` writes the GDS of integrator 1 and its OTA into build/layout,
and `make signoff` runs both sign-off configurations as CI does. Runs that
are kept out of CI because of their length have targets of their own:
`make time-modulator` (20-period CPU timing at tt and ff_cold), `make
check-step CORNER=...` (the modulator's time-step settings against trtol=1
and a 0.2 ns step) and `make crossed` (each block's shortest bench at the
crossed corners of doc/crossed_corners.rst).

## Tools

The project needs ngspice, Magic, netgen, KLayout with its Python module
($PYTHON_EXE), Python 3 with numpy, scipy and pytest (installed by the
Makefile into build/venv from requirements.txt), and the sign-off command
`signoff`, which judges every row of the specification over corners and
mismatch, and DRC, LVS and extraction of the drawn block. Only a run that
ends with `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item stands in signoff/pending, which CI prints. `.ci/run` installs
the system packages, runs `make test` and `make layout`, then `signoff run`
on signoff/vensig.toml and signoff/integrator1.toml.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| benches/ | ngspice decks, one a bench, and the crossed-corner configuration |
| layout/ | Magic Tcl scripts of integrator 1 and its OTA, and the picture script |
| vensig/ | measurement code and the command benches (Python) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurement code, planted faults (tests/faults) |
| doc/ | design review, design notes, layout, CPU time, crossed corners, architecture changes |

The planted faults of tests/faults are patches that the sign-off runs apply
to a copy of the project. The transmission gate drawn with the standard
PMOS is caught by tgate_on_resistance, the drawn OTA without the capacitors
across its CMFB sensing resistors by phase_margin_cm, and integrator 1 with
one integrating unit drawn as a dummy by LVS.
