.. ---------------------------------------------------------------------------
.. architecture_changes.rst    Changes to the reviewed architecture plan
.. ---------------------------------------------------------------------------

=====================================
Vensig architecture plan: changes
=====================================

The modulator follows the reviewed architecture plan. The changes below were
made while the first circuit was built, and each one was reviewed again
against the specification before the circuits took it up.

1. Enable acts as a reset
=========================

In the reviewed plan, en low only powers the bias, OTAs and comparators down.
If en is lowered while rst_n stays high, the SR latches keep their last code,
clk_bit keeps running or stops with stale state, and the integrators' charge
floats, so the words that follow mix codes from before the sleep with codes
from the bias start-up.

The clock generator now forms its internal reset from both pins and a sleep
latch, as shown in the table below. The sleep latch is set while en is low
and cleared only while rst_n is low with en high, so a rise of en alone never
restarts the loop.

======  ======  ======  ===================================================
rst_n   en      sleep   State
======  ======  ======  ===================================================
low     low     set     reset: divider held in phase 1, latches read level
                        0, OTA inputs at VCMI and outputs shorted, bias,
                        OTAs and comparators off, strobe low
high    low     set     the same
low     high    clear   reset with the bias on (the 2 us start-up wait)
high    high    set     reset held: en rose without a fresh rst_n pulse
high    high    clear   normal operation
======  ======  ======  ===================================================

The reset is asserted at once and released through two flip-flops on the
falling edge of clk, in the middle of the phase 1 that the reset holds. The
strobe is gated by the released reset and rises on that same edge, so the
first strobe and the first phase 2 are whole ones, and the sampling phase
before them has lasted the whole reset. The
start-up order is the one of the plan: rst_n must be low when en rises and
for 2 us after, while the bias settles. If en rises with rst_n high, the loop
stays in reset until rst_n has been low with en high, so no code is taken
from a bias that is still settling.

The internal reset is brought out of the clock generator and is the only
reset of the decimator when it is built, so both blocks clear on the same
event and valid stays low until the decimator's kernel holds only codes taken
after the release.

The clock_phases bench lowers en during conversion with rst_n high, raises it
again with and without a fresh rst_n pulse, and counts phases, strobes,
clk_bit edges and latch states that are wrong while the loop is meant to be
in reset, and a shortened first phase after the release.

2. Common-mode loop gain by injection
=====================================

The reviewed plan breaks the common-mode loop between the sensing node and
the error amplifier. A break with a large L and C removes the error
amplifier's gate capacitance from the sensing resistors, and that pole is the
reason for the capacitor across them. The ota_loop bench therefore keeps the
connection and measures the common-mode loop gain by injection at that point
(a series voltage source and a shunt current source, combined after Tian's
method), with the differential loop closed through the integrate-phase
network. Each summing node gets its DC level through a large L from its own
output, shifted down by VCM - VCMI, so the outputs sit at the common mode
that the CMFB sets, the input pair sits at VCMI, and the DC path is open
above a few hertz. The bench checks that operating point before it prints a
margin. The common-mode margin is taken at DAC level +1
and at level 0, where the sampling capacitors float for common mode, and the
smaller one is reported. The differential margin keeps its break at the OTA
input, with a DC path through a large L and C.

3. Quantizer with a switched-capacitor front end
================================================

In the reviewed plan each comparator is a dynamic latch with a second input
pair for the threshold. That latch moved its threshold by 0.43 to
0.95 mV per mV of v2's common mode, and its offset sigma was 7 to 8 mV, so
the thresholds row was missed. Each comparator now has a switched-capacitor
front end of 150 fF a side ahead of a single input pair (8/1, LVT).

In phase 2 the bottom plates sit on the ladder taps (through switches on
p2d) and the gates are reset to vcm (on p2). In phase 1 the bottom plates
follow v2 through small transmission gates, so each gate carries vcm plus
about 0.86 of its side's v2 less its tap (150 fF against about 25 fF of
gate). The difference of the gates is therefore v2 less the tap difference,
scaled by 0.86, and their common mode moves by only 0.86 of v2's
common-mode error, with both devices of the single pair seeing it alike.
When the strobe rises, the bottom plates stop following v2 and are held on
a 150 fF MIM capacitor to vss on each plate, beside the input capacitor,
and the tail and precharge devices fire four gate delays later, so the
other comparator's kickback through v2 does not enter the decision. The quantizer takes p1, p2, p2d and p2d_b from the clock
generator beside the strobe and rst, and the threshold bench drives v2
from integrator 2 on the clock generator's phases.

4. First code after a release
=============================

The release and the first strobe share one clk edge (section 1), and the
front ends have not sampled the taps in a phase 2 since the supply came up,
so that decision would be taken on floating gates. A latch in the
quantizer, cleared by rst and set by the first phase 2, holds both
set-reset latches at level 0 until then. The first code after a release is
therefore level 0, and the first decision is taken in the first whole
phase 1 after the release, as section 5 of the plan asks of the first
valid code.

5. OTA current and second stage
===============================

The plan budgets 180 uA for each OTA at typical. With a 50 uA class-A
second stage the largest step of integrator 1 (input at 0.95 FS against
the opposite DAC level, 0.78 V) settled in up to 116 ns at ss_cold against
the 85 ns that the project holds it to, because the rising output slewed on
the source current while the common-mode loop held the falling one back.
Each second-stage source now carries 80 uA, and the drivers are LVT
devices of 60/1 so that the first-stage nodes sit low enough for the input
pair at fast PMOS, 85 C and 1.62 V. The input pair's well is tied to the
tail cascode's source instead of the pair's sources, which keeps the pair
saturated at that corner. Each OTA draws about
231 uA at typical, so the two OTAs take about 460 uA instead of 360 uA,
and the modulator about 1.2 mW at typical instead of about 1 mW, against
2.5 mW allowed. The OTA's gain, bandwidth and phase margins remain within
the plan's figures.

The current alone would shorten the slew by only about 10 ns. The rest
comes from the common-mode loop. With the 50 uA source the rising output
was the slower one, the output common mode fell, and the CMFB raised the
first-stage loads, which starved the falling side. With the faster source
the rising side leads, and the CMFB lowers the loads during the slew. On
the extraction the largest step now settles to 0.1% in 52.6 to 70.6 ns
over the four sign-off corners, and the 0.4 V step in at most 56.4 ns in
30 mismatch samples at ss_cold.

The first-stage loads were later lengthened from 4/2 to 4/6 for OTA1's
flicker noise, and the CMFB diode that they copy became two units at 18
uA (design notes 1.80 to 1.83). Each OTA then draws about 240 uA at
typical. The OTA's rows hold at the four corners and in the 30 mismatch
samples at ss_cold.

6. Decimator clear
==================

The clock generator's internal reset leaves the modulator as the output
clear_n, low while the loop is held in reset, and drives the decimator's
asynchronous clear (section 1). It is the net that already resets the
integrators, so the decimator clears on exactly the event that clears the
loop, and it rises on the falling clk edge in the middle of phase 1, a
quarter of a bit period ahead of the first clk_bit edge. The benches load
it with 20 fF like the other outputs. The port table of the plan gains the
row below.

=========  =========  =====================================================
Port       Direction  Description
=========  =========  =====================================================
clear_n    output     low while the loop is in reset, the decimator's clear
=========  =========  =====================================================

7. State agreement from the measured states
===========================================

The plan compares the transistors' v2 at each strobe with the model's v2
replayed from the same input and codes. Replayed from v1 = v2 = 0 through
the whole run, the model integrates every small offset twice, and about
1e-4 FS a period in integrator 1 moves v2 by about 1 FS in 400 periods
(design note 1.64). The replay therefore starts from the transistors' v1
and v2 at each code from the 32nd on and runs eight periods on the
sampled input and the same codes, with the model's noise off. The figure
modulator.state_error_fs is the RMS of v2's difference after each period
of those replays. Every length counts, because at +0.25 FS the codes
repeat every eight periods and a replay of exactly eight periods cancels
an error in Ci2 (design review, row C13). It was 0.0051 FS on the
extraction at tt, 0.00039 FS on the schematic and 0.036 FS on the
schematic with Ci1 10% high, and the row state_agreement holds it to 0.015
FS (design note 1.67). The model's mean code for the locked agreement row
still runs free on the sampled input.

8. Quantizer bit register
=========================

In the plan the comparators' set-reset latches drive the DAC decoder and
the pins directly, and the decoder reads both bits through phase 2. A
latch upset in phase 2 then reaches the DAC but not the code that the pins
and the decimator took at the clk_bit edge (design note 1.68). Each bit
now passes a latch in the quantizer that is open while the strobe is high
and closed from the strobe's fall, at the end of phase 1, through phase 2
to the next strobe. The DAC decoder, the pins and the decimator therefore
take the one decision that stood at the strobe's fall. The latches are
cleared to level 0 by the same hold as the comparators (section 4), so
the first code after a release stays level 0 at the pins. The threshold
bench closes its search window at the strobe's fall and counts the
decisions whose bits change between the strobe's fall and the end of the
next phase 2 (quantizer_threshold.late_flips), at every corner and in the
30 mismatch samples at ss_cold (design note 1.91).

9. Clock generator without unused drivers
=========================================

The plan gives each phase its complement, and the first circuit drove
p1_b and p2_b to both integrators, where no device used them. Their
drivers and the two ports of each integrator are removed, and each phase
line is now a three-input NAND of the divider, en and the other family's
gap reader, followed by its drivers, so two gates stand between each gap
delay and its phase line in place of four. The clock generator holds 148
MOSFETs in place of 176, and its gaps stay within 2 to 5 ns at the locked
and the crossed corners (design note 1.111, crossed-corner note section
5).
