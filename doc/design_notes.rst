.. ---------------------------------------------------------------------------
.. design_notes.rst    Design failures met on the way, with cause and fix
.. ---------------------------------------------------------------------------

======================
Vensig design notes
======================

1. Failures and fixes
=====================

Each failure below was seen in a simulation of the first circuit. The
figures come from `signoff sim` runs of the named bench at the named corner,
on the schematic.

1.1 OTA tail in triode (ota_loop, tt)
-------------------------------------

The standard pfet_01v8 has a threshold of about 1.03 V at tt, so with the
inputs at VCMI the tail had no headroom and sat in triode. The input pair
and every PMOS current source are now pfet_01v8_lvt.

1.2 OTA gain of 62 dB (ota_loop, tt)
------------------------------------

The first sizes gave 62 dB of open-loop gain against a 70 dB budget. The
PMOS mirrors were lengthened to L = 2 um, the drivers to 20/1 and the input
pair to 48/1.5, which gives 68 dB at tt and 71 dB at ss_cold. The budget of
70 dB is still missed at tt and ss_hot (64.6 dB); the locked row (60 dB at
ss_cold) is met.

1.3 Positive common-mode loop through the input pair (ota_loop, ss_cold)
------------------------------------------------------------------------

With the summing nodes floating, the input common mode follows the output
common mode through Ci (by about 0.9 in the hold phase). The tail's output
conductance then turns an input common-mode rise into a first-stage
common-mode fall, which the second stage inverts back to the outputs: a
positive loop that does not pass through the CMFB. Its gain exceeded one at
ss_cold with a 160/2 tail, so the loop gain read at the CMFB break was
negative at low frequency (about -536) and no margin could be defined. Two
changes fix it: half of each first-stage load is biased from the first
stage's own common mode, which lowers that stage's common-mode gain, and the
tail is now 320/4, which halves its output conductance. The hold-network loop
gain is now +94 at low frequency at ss_cold.

1.4 Bench servo carried the output common mode (ota_loop)
---------------------------------------------------------

The first DC servo of the differential break fed the output common mode back
to the inputs and latched the OTA with the pair off. The servo now feeds back
only the differential part, centred on VCMI.

1.5 Ill-conditioned AC matrix (ota_loop, ss_hot, one mismatch sample)
---------------------------------------------------------------------

The DC paths of the loop break were 1e12 H inductors and the injection went
through 1 F capacitors. In one of 30 mismatch samples at ss_hot the AC
solution turned to noise above 10 kHz and the loop gain never crossed one.
The admittances spanned more than 1e20, beyond double precision. The
inductors are now 1 GH, the coupling capacitors 1 uF and the sweeps start at
100 Hz, where the inductors are still open.

1.6 A margin without a defined sign (ota_loop, ss_cold)
-------------------------------------------------------

An early version of the phase-margin code gave 88 degrees for the hold
network of failure 1.3, whose loop gain was negative at low frequency. The
crossover code now refuses a loop gain that is not positive at the lowest
frequency, and a test holds it to that.

1.7 Transmission gate over 1 kOhm (tgate_ron, ss_cold)
------------------------------------------------------

A gate of 8 um NMOS and 20 um PMOS, both low threshold, gave 1.32 kOhm at
ss_cold. Integrator 1's gates are now 10 um and 40 um, 0.75 kOhm worst case.
pfet_01v8_lvt has no model below L = 0.35 um, so the PMOS length never goes
below that.

1.8 Comments read as subcircuit names (ngspice)
-----------------------------------------------

A `*` comment after a device on the same line was read by ngspice as part of
the instance, and the run stopped on an unknown subcircuit. Comments beside
devices start with `$`.

1.9 Slow settling with a class-A output (integrator_step, ss_cold)
------------------------------------------------------------------

With the OTA's first sizes (a 50 uA pull-up and a slower CMFB) integrator 1
settled in 92.1 ns at ss_cold and 87.4 ns at ss_hot. The larger second stage
and the faster CMFB of the current OTA bring ss_cold to 61 ns.

1.10 Runs that share an output folder
-------------------------------------

Two `signoff sim` runs of the same bench started together overwrite each
other's folder. Corners are run from one command, and each bench from one
place at a time.

1.11 Comparator decisions inside the strobe edge (quantizer_threshold)
----------------------------------------------------------------------

The first comparator fired inside the 0.3 ns strobe edge and gave random
decisions up to 50 mV from a threshold. A 32 um tail and 40 fF integrating
capacitors on the regenerative nodes slow the first instant down.

1.12 Latch state on the regenerative nodes (quantizer_threshold)
----------------------------------------------------------------

The set-reset gates loaded the regenerative nodes directly, so the held
state unbalanced the next decision. Each node now drives one identical
inverter, which feeds a NOR3 and AOI21 latch.

1.13 Kickback offset (quantizer_threshold, tt)
----------------------------------------------

The pairs draw channel charge from their gates when the strobe rises, more
from the higher gate, so v2 and the taps both shrink at the decision. With
1 pF on the taps the offset was +17 to +25 mV. The tap capacitors are now
0.6 pF, matched to the capacitance of the v2 node, which leaves about
0.5 mV at tt. The thresholds therefore depend on OTA2's output capacitance
(about 8 mV for 0.3 pF).

1.14 Gap under 2 ns (clock_phases, ff_cold)
-------------------------------------------

The non-overlap gap was 1.96 ns at ff_cold. The RC delay's resistor went
from 15 kOhm to 16.6 kOhm, which gives 2.10 ns there and 4.80 ns at ss_hot.

1.15 Negative sentinels read as failed measures (clock_phases)
--------------------------------------------------------------

The decoder checks took small negative node voltages for the -1 sentinel of
a failed measure, so no figure was printed at ss_cold and ff_cold. The
sentinel is now -100.

1.16 Wrong decisions in the running loop (modulator, ff_cold)
-------------------------------------------------------------

A 20-period modulator run at ff_cold read code 0 with v2 held at +0.308 V
(111 mV beyond the +0.2 V threshold) and code +1 at +0.172 V, in 6 of 21
decisions; at tt one decision of 21 was wrong, by 18 mV. The strobe pulled
v2p down by about 120 mV and the taps by about 60 mV for a few hundred ps.
The threshold bench only stepped v2 within a few tens of mV of each
threshold, so it could not see decisions far from it. The bench now also
steps v2 over the whole range and counts wrong decisions away from the
thresholds (quantizer_threshold.decision_errors).

1.17 Reset released on the synchronizer's edge (modulator bench)
----------------------------------------------------------------

The bench released rst_n half a clk period after a rising edge, which is
the falling edge on which the reset synchronizer samples. Two runs that
differed only in the maximum time step started converting 1.5 periods
apart. rst_n is now released a quarter of a clk period after a rising
edge.

1.18 Reset synchronizer captured the wrong level (modulator, ff_cold)
---------------------------------------------------------------------

A 20-period modulator run at ff_cold with a 5 ns maximum time step never
left reset, while the same run with a 1 ns step did. At each falling clk
edge the slave's input gate opened while its keeper, driven by a
full-strength inverter, was still on (ck_b leads ck by one inverter). The
keeper pulled the master's weak NOR output below the master's own switching
point, the master flipped, and the flip-flop kept the reset level. The
circuit sat on that tipping point, so the time step decided it. Every keeper
inverter in the divider and both synchronizer flip-flops is now 0.42/1,
which holds a level against leakage but loses to any driving gate.

1.19 Latch decisions decided by the time step (modulator, ff_cold)
------------------------------------------------------------------

The wrong decisions of note 1.16 did not come from the comparator. In the
loop the strobe is made inside the clock generator, so the simulator gets no
time point at its edge, and at ff_cold one accepted 300 ps step covered the
strobe edge and the latch's whole decision; both sides of the four-input
latch can pull down hard, so the solution could land in either state. On
the threshold bench with the real clock generator and a 1 ns step, 9 of 42
decisions away from the thresholds were wrong (+0.5 V read as level 0);
with trtol=1 or a 0.2 ns step, none. The modulator bench now runs with
trtol=1 (CPU time note, section 2).

1.20 Output common mode of the integrators in the loop (modulator)
------------------------------------------------------------------

In the 20-period runs the common mode of v2 sat 15 to 50 mV above vdd/2 at
tt and -4 to 34 mV at ff_cold, beyond the +-20 mV at which the threshold
row is taken. The summing nodes have no DC path while the loop runs, so
their common mode is set by charge, and the OTA passes an input common-mode
shift to its outputs through the tail's output conductance (note 1.3). The
thresholds move by about 0.55 to 0.95 mV per mV of v2 common mode. This is
open: neither the cause nor a fix has been simulated yet.

1.21 Phase-line loads three to six times the estimate (clock_phases)
--------------------------------------------------------------------

The clock_phases bench loaded every phase line with 100 fF and every DAC line
with 50 fF. The kit's cgg at the operating point gives 103 fF for one
40/0.35 pfet_01v8_lvt, so p1d_b, which carries the PMOS of both
integrators' sampling gates, sees about 330 fF, dacp_b and dacn_b about
280 fF and dacz_b about 150 fF. With those loads the non-overlap gap fell to
1.64 ns at ff_cold. The p1d_b driver is now 6/12 with a 2/4 pre-driver, the
DAC complement drivers 4/8 (dacz_b 2/4) with 1/2 pre-drivers, and the gap
resistors 17.8 kOhm, which gives 2.04 ns at ff_cold and 4.86 ns at ss_hot.
The gap row is met with about 40 ps of margin at ff_cold and 140 ps at
ss_hot, because the RC gap spreads by a factor of 2.4 between those
corners; a gap that tracks process less would need another delay element.
The integrator_step bench still drives its switches from ideal phase
sources, so the DAC gates' slower edges in the loop are not in its settling
figure.

1.40 Thresholds that followed v2's common mode (quantizer_threshold, ss_cold)
-----------------------------------------------------------------------------

The four-input latch compared v2 with the tap difference at v2's own common
mode, so its thresholds moved by 0.43 mV/mV (tt) to 0.95 mV/mV (ss) of that
common mode, and its four 4 um^2 devices gave an offset sigma of 7 to 8 mV.
The locked threshold row read 53.1 mV at ss_cold (sample 28). Each
comparator now has a switched-capacitor front end. In phase 2 its 150 fF
input capacitors hold the tap difference with the gates on vcm, and in
phase 1 their bottom plates track v2, so one 8/1 pair sees v2 less the tap
difference about a common mode close to vcm. On the new bench, the
thresholds at the three shifts of OTA2's CMFB reference lie within the
search's 3 mV resolution of each other at ss_cold, and within 6 mV at tt,
where the shifts move v2's common mode from +44 to +82 mV above vcm. Over
30 mismatch samples at ss_cold the largest threshold error is 11.1 mV
(sample 16), and the thresholds have a sigma of 3.9 mV (high) and 3.1 mV
(low), which includes the search's own resolution.

1.41 Kickback of the other comparator through v2 (quantizer_threshold, tt)
--------------------------------------------------------------------------

With the bottom plates left on v2 through the decision, both thresholds sat
about 25 mV outside +-VREF/4 (+225.7 mV, and below -223 mV). The comparator
far from its threshold has gates about 0.36 V apart, so when its tail fires
the higher gate draws more channel charge, and v2 fell by about 12 mV for
longer than the other comparator's decision. The bottom plates now stop
tracking when the strobe rises and are held on 150 fF capacitors of their
own, and the tail and precharge devices take the strobe four gate delays
later. The thresholds at tt are now +192 to +198 mV and -192 to -199 mV.

1.42 Thresholds inside +-VREF/4 (quantizer_threshold, all corners)
------------------------------------------------------------------

With no mismatch, both thresholds sit 1 to 8 mV inside +-VREF/4, the same
for the high and the low comparator. The largest errors are 7.3 mV at tt,
3.2 mV at ss_cold, 6.2 mV at ff_cold and 3.9 mV at ss_hot. The charge that the tracking switches release onto the held bottom
plates depends on the level of each input, which fits this pattern, but
the cause has not been confirmed by a simulation.

1.43 Search moves lost to rounding (quantizer_threshold bench)
--------------------------------------------------------------

The bench's plan functions took floor(7/7) of a product of step functions,
which came out just under 1, so the first move of every low search was
1.4 mV instead of 24 mV. Each floor now takes a half count.

1.44 Nested functions with conditionals (ngspice)
-------------------------------------------------

A .func whose body used the conditional operator and called another .func
stopped ngspice with "no such function" when a B source used it. The
bench's functions use u() in place of conditionals.

1.45 Decisions near a threshold and the time step (quantizer_threshold, ff_cold)
--------------------------------------------------------------------------------

The bench at ff_cold, with the five-decision searches of the time and its
own settings (default trtol, 5 ns maximum step), and the same deck with trtol=1 and a 1 ns step gave the same 40 of 44
decisions, with v2 before each strobe within 0.3 mV between the two runs.
The four that differed were the last decisions of four searches, with v2
0.1 to 0.4 mV from the threshold, and the threshold error read 5.28 and
5.18 mV. Every decision farther than 0.5 mV from a threshold, including
the full-range ones after 0.45 V jumps, was the same in both runs, so the
bench keeps the default trtol.

1.46 A threshold bench that was not the loop (quantizer_threshold)
------------------------------------------------------------------

The bench drove v2 from a behavioural source behind 1 kOhm and 0.5 pF with
its common mode tied to the ladder, so it saw neither the kickback on
OTA2's output nor the common mode that OTA2's CMFB gives in the loop. v2
now comes from integrator 2 on the clock generator's phases, with the
quantizer's own decoder as its load, and the common mode is moved by
shifting OTA2's CMFB reference alone. A stepped sweep in 2.5 mV steps on
this bench took about 5 minutes of CPU at tt, so each threshold is found
by a search of six decisions instead. A run of 49 decisions took 192 s of
CPU at tt, 221 s at ss_cold, 439 s at ff_cold and 641 s at ss_hot, with
other simulations sharing the machine, against a plan of two minutes.

1.47 Searches that lost the threshold (quantizer_threshold, ss_cold samples)
----------------------------------------------------------------------------

The first searches halved their move each period. With mismatch,
integrator 2 drifted by about 1 mV a period, so the later moves no longer
added up to the first one, and in the first three samples the search ended
with no decision between 0.183 and 0.199 V. The moves now shrink to 0.65
of themselves each period over six decisions. In a model of the search
with 20000 random thresholds up to 45 mV away, drifts of up to 2 mV a
period and integrator gains of 0.85 to 1.05, every search ended in a
bracket of at most 6.4 mV, except 12 with thresholds beyond 43 mV, which
it did not reach.

1.48 A search stalled by integrator drift (quantizer_threshold, ss_cold sample 17)
---------------------------------------------------------------------------------

In sample 17 integrator 2 drifted by about 4.2 mV a period, so the low
search's downward moves of 6.6 and 4.3 mV moved v2 by only 2.5 and 0.1 mV,
and the search ended with no decision between -195.6 and -187.4 mV, wider
than the 8 mV that the post-processing accepted. It now accepts a bracket
of up to 12 mV, which reads 9.5 mV for that sample, with the threshold
known to within 4 mV. A search that measures the drift and corrects each
move for it would need a sample-and-hold in the bench and has not been
built.
