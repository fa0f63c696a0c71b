# Vensig

Vensig is a second-order, three-level, discrete-time delta-sigma modulator on
SKY130 for the sensor and housekeeping ADC of a microcontroller. It converts a
fully differential 1.6 Vpp input at 5.12 MHz with an oversampling ratio of 128
(20 kHz band) from a 1.62 V to 1.98 V supply, over -40 C to 85 C. Two
switched-capacitor integrators with delaying timing, every loop coefficient
1/2 and an input feedforward into the second integrator feed a 1.5-bit
quantizer, and a three-level switched-capacitor DAC closes both loops. A sinc3
decimator by 128 will turn the bits into a 16-bit word at 40 kS/s; it is not
built yet (signoff/pending lists it with every other part still to come).
The project is judged by the sign-off command `signoff`, and only a run that
ends with SIGNOFF PASS is signed off.

```
             +----------------+      +----------------+      +-----------+
 inp/inn --->| integrator1    |--v1->| integrator2    |--v2->| quantizer |--> q_high, q_low
       |     | Cs1 = DAC cap  |      | Cs2, Ci2, Cff  |      | 2 latches |
       |     +----------------+      +----------------+      +-----------+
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
project's own with its worst figure. Every figure comes from the sign-off run
that `.ci/run` made of the first circuit after the phase-line loads were
corrected (`signoff run signoff/vensig.toml`, report in
build/signoff/vensig/report.json) on the schematic netlists of circuits/,
with junction areas and estimated wire loads; no block is laid out yet.
Rows that are not met, and parts not built yet, stand in signoff/pending.

| Row | Limit | Worst figure | Bench, corner | Status |
|---|---|---|---|---|
| mean_code, +0.25 FS | error at most 0.02 FS | 0.000 FS (mean 0.25000) | modulator, all four corners | met |
| transfer, -0.5 and 0 FS | error at most 0.02 FS | 0.000 FS | modulator, tt | met |
| power | at most 2.5 mW | 0.679 mW | modulator, tt | met |
| ota_gain | at least 60 dB | 70.97 dB | ota_loop, ss_cold, 30 samples | met |
| settling | at most 85 ns | 67.98 ns | integrator_step, ss_cold, 30 samples | met |
| thresholds | at most 40 mV | 53.1 mV | quantizer_threshold, ss_cold, 30 samples | not met |
| phase_margin | at least 55 deg | 77.05 deg | ota_loop, ff_cold | met |
| phase_margin_cm | at least 50 deg | 86.35 deg | ota_loop, ff_cold | met |
| sndr, model_agreement | 76 dB, 0.01 FS | none | model not built | pending |
| decimator_bench, decimator_reset, slack_slow, slack_fast, route_violations | | none | decimator not built | pending |
| tgate_on_resistance (own) | at most 1 kOhm | 0.754 kOhm | tgate_ron, ss_cold | met |
| tail_headroom (own) | at least 50 mV | 296.9 mV | ota_loop, ss_cold | met |
| phase_margin_cm_hold (own) | at least 50 deg | 86.84 deg | ota_loop, ff_cold | met |
| quantizer_decisions (own) | 0 | 0 | quantizer_threshold, all four corners | met |
| clock_gap_min, clock_gap_max (own) | 2 to 5 ns | 2.042 ns, 4.857 ns | clock_phases, ff_cold, ss_hot | met |
| sleep_sequence, dac_decoding (own) | 0 | 0, 0 | clock_phases, all four corners | met |

The modulator runs 288 periods from a supply ramp with en and rst_n low,
then the start-up sequence, and takes the mean of codes 32 to 287. The CPU
time of that run is recorded in doc/cpu_time.rst.

## Use

Two commands on a fresh machine with the tools below: the first runs the
whole modulator on transistors at typical with +0.25 FS in and prints the mean
code and the power, the second runs the tests of the project's own
measurement code.

```
make modulator
make test
```

`make bench BENCH=ota_loop CORNER=ss_cold` runs one bench at one corner, and
`make signoff` runs the whole sign-off as CI does.

## Tools

The project needs ngspice, Python 3 with numpy, scipy and pytest, and the
sign-off command `signoff`, which judges every row of the specification over
corners and mismatch. Only a run that ends with `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failing item stands in signoff/pending, which
CI prints. `.ci/run` installs the Python packages in a virtual environment,
runs `make test`, then `signoff run signoff/vensig.toml`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| benches/ | ngspice decks, one a bench |
| vensig/ | measurement code and the command benches (Python) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, planted faults (tests/faults) |
| doc/ | design review, design notes, CPU time, architecture changes |

The planted faults of tests/faults are patches that the sign-off run applies
to a copy of the project. The transmission gate drawn with the standard
PMOS is caught by tgate_on_resistance; the OTA without the capacitors across
its CMFB sensing resistors is not caught by phase_margin_cm and is listed as
a miss in signoff/pending.
