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
mode, and both bits pass a latch that closes at the strobe's fall, so the
DAC, the pins and the decimator take one decision a period. Integrator 1 and its OTA are drawn in Magic. A sinc3 decimator by 128
in SystemVerilog (rtl/decimator.sv) turns the bits into a 16-bit word at 40
kS/s, and a Python model of the loop (vensig/model.py), fed by block
simulations at each corner, gives the SNDR. The project is judged by the
sign-off command `signoff`, and only a run that ends with SIGNOFF PASS is
signed off. The datasheet is doc/datasheet.rst.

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
   clk, rst_n, en --> clock_generator --> p1, p1d, p2, p2d, strobe, rst, clk_bit, clear_n
   ibias ----------> bias ------------> ib1, ib2, vcmi       refp/refn --> ladder, vcm

   q_high, q_low, clk_bit, clear_n --> decimator (sinc3 by 128) --> data[15:0], valid
```

## Results

The table gives each row of the specification and each row of the
project's own with its worst figure and the view it was judged on. Every
figure comes from one run of `.ci/run` on a clean clone of commit ccb7031
(`signoff run signoff/vensig.toml` and `signoff run
signoff/integrator1.toml`), read from the run folders of that run. That
run ended SIGNOFF OPEN for signoff/vensig.toml, with every failing item in
signoff/pending (release_cm and input_cm_low at ss_cold, and the listed
fault miss), and SIGNOFF PASS for signoff/integrator1.toml. Integrator 1
(with its own OTA) and the OTA of integrator 2 are simulated from their
Magic extractions (capacitance only), and every other block from its
schematic with junction areas and estimated wire loads. The sndr row comes
from the Python model fed by block simulations at the same corner, and the
decimator's rows from its RTL in Icarus and its layout from the OpenROAD
flow. Rows that are not met stand in signoff/pending.

| Row | Limit | Worst figure (run) | Bench, view | Status |
|---|---|---|---|---|
| sndr | at least 76 dB | 82.207 dB (tt, 4 runs) | sndr, model fed by the extracted OTA and integrator 1 and the schematic quantizer | met |
| mean_code | at most 0.02 FS | 0 FS (4 runs) | modulator, extracted integrator 1 and OTA | met |
| transfer | at most 0.02 FS | 0 FS (2 runs) | modulator, extracted integrator 1 and OTA | met |
| model_agreement | at most 0.01 FS | 0 FS (4 runs) | modulator, extracted integrator 1 and OTA, model | met |
| power | at most 2.5 mW | 0.9277 mW (tt) | modulator, extracted integrator 1 and OTA | met |
| ota_gain | at least 60 dB | 71.6955 dB (sample 4, 30 runs) | ota_loop, extracted OTA | met |
| settling | at most 85 ns | 60.269 ns (sample 13, 30 runs) | integrator_step, extracted integrator 1 | met |
| thresholds | at most 40 mV | 10.475 mV (sample 19, 30 runs) | quantizer_threshold, schematic quantizer, extracted OTA | met |
| phase_margin | at least 55 deg | 85.57 deg (ff_cold, 4 runs) | ota_loop, extracted OTA | met |
| phase_margin_cm | at least 50 deg | 63.29 deg (ff_cold, 4 runs) | ota_loop, extracted OTA | met |
| sndr_typical | at least 82 dB (stretch) | 82.207 dB (tt) | sndr, model | met |
| input_noise | printed (stretch) | 20.276 uV (ss_hot, 4 runs), an estimate from .noise | sndr, extracted OTA | printed |
| decimator_bench | at most 0 | 0 (tt) | decimator, RTL on Icarus (cocotb) | met |
| decimator_reset | at most 0 | 0 (tt) | decimator, RTL on Icarus | met |
| slack_slow | at least 0 ns | 0.913 ns | flow, routed decimator, sky130hd | met |
| slack_fast | at least 0 ns | 0.286 ns | flow, routed decimator, sky130hd | met |
| route_violations | at most 0 | 0 | flow, routed decimator, sky130hd | met |
| tgate_on_resistance (own) | at most 1 kOhm | 0.7535 kOhm (ss_cold, 4 runs) | tgate_ron, schematic | met |
| tail_headroom (own) | at least 50 mV | 61.3888 mV (ss_cold, 4 runs) | ota_loop, extracted OTA | met |
| phase_margin_cm_hold (own) | at least 50 deg | 63.25 deg (ff_cold, 4 runs) | ota_loop, extracted OTA | met |
| settling_largest (own) | at most 85 ns | 70.937 ns (ss_hot, 4 runs) | integrator_large, extracted integrator 1 | met |
| v2_common_mode (own) | at most 20 mV | 4.043 mV (ss_hot, 4 runs) | modulator, extracted integrator 1 and OTA | met |
| decimator_in_loop (own) | at most 0 | 0 (4 runs) | modulator, extracted integrator 1 and OTA, RTL through d_cosim | met |
| state_agreement (own) | at most 0.015 FS | 0.00673 FS (tt, 4 runs from 0.00362) | modulator, extracted integrator 1 and OTA, model | met |
| late_flips (own) | at most 0 | 0 (4 runs) | modulator, extracted integrator 1 and OTA | met |
| flicker_noise (own) | at most 10 uV | 8.382 uV (ss_hot, 4 runs) | integrator_noise, extracted OTA | met |
| supply_power_down (own) | printed | 0.972 uA (ff_cold, 4 runs) | power_down, extracted integrator 1 and OTA | printed |
| reference_power_down (own) | printed | 11.927 uA (ff_cold, 4 runs) | power_down, extracted integrator 1 and OTA | printed |
| cm_error (own) | at most 10 mV | 4.465 mV (ss_hot, 4 runs) | ota_loop, extracted OTA | met |
| cm_error_mismatch (own) | at most 10 mV | 6.7098 mV (sample 18, 30 runs) | ota_loop, extracted OTA | met |
| cmfb_tail_margin (own) | at least 50 mV | 113.887 mV (ss_cold, 4 runs) | ota_loop, extracted OTA | met |
| cmfb_tail_margin_mismatch (own) | at least 50 mV | 110.598 mV (sample 6, 30 runs) | ota_loop, extracted OTA | met |
| phase_margin_hold (own) | at least 55 deg | 62.65 deg (ss_cold, 4 runs) | ota_loop, extracted OTA | met |
| phase_margin_ota2 (own) | at least 55 deg | 97.3 deg (ff_cold, 4 runs) | ota2_loop, extracted OTA | met |
| phase_margin_cm_ota2 (own) | at least 50 deg | 63.8 deg (ff_cold, 4 runs) | ota2_loop, extracted OTA | met |
| phase_margin_hold_ota2 (own) | at least 55 deg | 90.08 deg (ff_cold, 4 runs) | ota2_loop, extracted OTA | met |
| phase_margin_cm_reset_ota2 (own) | at least 50 deg | 61.64 deg (ff_cold, 4 runs) | ota2_loop, extracted OTA | met |
| input_cm_low (own) | at least 50 mV | -18.5454 mV (ss_cold; 92 to 109 mV elsewhere) | ota_loop, extracted OTA | pending |
| input_cm_high (own) | at least 50 mV | 92.7505 mV (ff_cold, 4 runs) | ota_loop, extracted OTA | met |
| release_cm (own) | at most 100 mV | 317.749 mV (ss_cold; 74.4 to 81.3 mV elsewhere) | integrator_release, extracted integrator 1 and OTA | pending |
| quantizer_decisions (own) | at most 0 | 0 (4 runs) | quantizer_threshold, schematic quantizer, extracted OTA | met |
| quantizer_decisions_mismatch (own) | at most 0 | 0 (30 runs) | quantizer_threshold, schematic quantizer, extracted OTA | met |
| quantizer_late_flips (own) | at most 0 | 0 (4 runs) | quantizer_threshold, schematic quantizer, extracted OTA | met |
| quantizer_late_flips_mismatch (own) | at most 0 | 0 (30 runs) | quantizer_threshold, schematic quantizer, extracted OTA | met |
| threshold_corners (own) | at most 40 mV | 6.236 mV (ff_cold, 4 runs) | quantizer_threshold, schematic quantizer, extracted OTA | met |
| clock_gap_min (own) | at least 2 ns | 2.6948 ns (ff_cold, 4 runs) | clock_phases, schematic | met |
| clock_gap_max (own) | at most 5 ns | 4.518 ns (ss_hot, 4 runs) | clock_phases, schematic | met |
| sleep_sequence (own) | at most 0 | 0 (4 runs) | clock_phases, schematic | met |
| dac_decoding (own) | at most 0 | 0 (4 runs) | clock_phases, schematic | met |

The drawn block passes its own configuration, signoff/integrator1.toml,
with the figures below.

| Check or row | Limit | Figure | Status |
|---|---|---|---|
| DRC (KLayout deck and Magic) | no violation | none in integrator1 and ota | met |
| LVS | match | integrator1 65 devices and 26 ports, ota 37 devices and 9 ports | met |
| Extraction (capacitance) | | integrator1 4895 fF, ota 3682 fF of wiring | done |
| settling, extracted, 30 samples at ss_cold | at most 85 ns | 60.269 ns (sample 13; 30 values from 56.901 to 60.269) | met |
| Planted fault array_unit_as_dummy | caught | caught by LVS | met |

The modulator runs from a supply ramp with en and rst_n low, then the
start-up sequence, with the decimator in Icarus beside it. At +0.25 FS it
runs 383 periods, enough for the decimator's third word, with the model's
block simulations in two more ngspice processes, and at the transfer
inputs it runs 287 periods on transistors alone. Mean codes are taken over
codes 32 to 287. A source that drives nothing sets time-step breakpoints
in the window where the phases start, so that no step spans a phase edge.
The run above took 48 minutes on an 8-core machine, set by the ff_cold
modulator run (2560 s of CPU, 47 minutes from start to end), and a second
clean-clone run of commit 1262d44, with the same circuits and benches,
took 37 minutes, against 45 minutes asked of it and the 30 that the
specification aims at. This stands
in signoff/pending, and the CPU time note (section 11) lists every item of
the run.

## Use

Two commands on a fresh machine with the tools below: the first makes the
Python environment and the layout, then runs the whole modulator on
transistors at typical with +0.25 FS in, the decimator in Icarus beside it,
and prints the mean code, the power, the decimator's words against the
model's sinc3 and the model's agreement; the second makes the environment
if needed and runs the tests of the project's own measurement code.

```
make modulator
make test
```

`make bench BENCH=sndr CORNER=ss_hot` runs one bench at one corner, `make
layout` writes the GDS of integrator 1 and its OTA into build/layout, and
`make signoff` runs both sign-off configurations as CI does. `make
datasheet RUN=build/signoff/vensig` draws the datasheet's spectrum and SNDR
plots (doc/datasheet_spectrum.png, doc/datasheet_sndr_level.png) from the
sndr bench of a sign-off run, each titled with the run folder and its
verdict. Runs that are kept out of CI because of their length have targets
of their own: `make time-modulator` (20-period CPU timing at tt and
ff_cold), `make check-step CORNER=...` (the modulator's time-step settings
against trtol=1 and a 0.2 ns step), `make crossed` (each block's shortest
bench at the crossed corners of doc/crossed_corners.rst) and `make
fault-state` (integrator 1 with Ci1 10% high against the state agreement),
`make check-codes CORNER=...` (the whole run's codes with the bench's time
steps against trtol 1) and `make input-cm` (the whole modulator at ss_cold
with its input common mode 100 mV below and above VCM).

## Tools

The project needs ngspice with XSPICE and its Icarus bridge for d_cosim,
Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts ($FLOW_HOME, with
the sky130hd platform), Magic, netgen, KLayout with its Python module
($PYTHON_EXE), Python 3 with numpy, scipy, matplotlib, cocotb and pytest
(installed by the Makefile into build/venv from requirements.txt), and the
sign-off command `signoff`, which judges every row of the specification
over corners and mismatch, and DRC, LVS and extraction of the drawn block.
Only a run that ends with `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failing item stands in signoff/pending, which CI prints.
`.ci/run` installs the system packages, runs `make test` and `make layout`,
then `signoff run` on signoff/vensig.toml and signoff/integrator1.toml.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block |
| rtl/ | the sinc3 decimator (SystemVerilog) |
| benches/ | ngspice decks, one a bench, the decimator's cocotb and Icarus benches, and the crossed-corner configuration |
| flow/ | the decimator's OpenROAD flow settings, constraints and slack script |
| layout/ | Magic Tcl scripts of integrator 1 and its OTA, and the picture script |
| vensig/ | the loop model, measurement code and the command benches (Python) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurement code and the model, code streams (tests/cases), planted faults (tests/faults) |
| doc/ | datasheet, design review, design notes, layout, CPU time, crossed corners, architecture changes |

The planted faults of tests/faults are patches that the sign-off runs apply
to a copy of the project. The transmission gate drawn with the standard
PMOS is caught by tgate_on_resistance, integrator 1 with one integrating
unit drawn as a dummy by LVS, the decimator with 22-bit registers by
decimator_bench, and the OTA with its load devices drawn at an eighth of
their width and length by flicker_noise, the model's flicker term, on the
short integrator_noise bench. The drawn OTA without the
capacitors across its CMFB sensing resistors stops the operating point of
ota_loop instead of failing phase_margin_cm, which counts as no catch, so
it stands in signoff/pending as a listed miss. Integrator 1 with Ci1 10%
high (tests/faults/ci1_ten_percent_high.patch) is run outside sign-off by
`make fault-state`, since it is aimed at a row of the modulator run.
