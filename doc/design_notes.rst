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
with trtol=1 or a 0.2 ns step, none. The modulator bench ran with trtol=1
until the quantizer's front end took the decision off the regenerating
latch (notes 1.40 and 1.44); it now runs at the default trtol.

1.20 Output common mode of the integrators in the loop (modulator)
------------------------------------------------------------------

In the 20-period runs the common mode of v2 sat 15 to 50 mV above vdd/2 at
tt and -4 to 34 mV at ff_cold, beyond the +-20 mV at which the threshold
row is taken. The summing nodes have no DC path while the loop runs, so
their common mode is set by charge, and the OTA passes an input common-mode
shift to its outputs through the tail's output conductance (note 1.3). The
thresholds moved by about 0.55 to 0.95 mV per mV of v2 common mode. The
cause was the OTA's own output common-mode error, mended at the CMFB (notes
1.22 to 1.29), and the quantizer's front end no longer passes v2's common
mode to its thresholds (note 1.35).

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

1.22 Mirror ratio of unequal widths (ota_loop, tt)
--------------------------------------------------

The first version of the new OTA fed 8/2 loads from a 3.2/2 CMFB diode.
The loads carried 2.83 times the diode current instead of 2.5, and the
error pair had to run 1 uA against 3 uA to make up the difference, which
put the output common mode 65 mV above vcm. An 8/2 device carries about 8%
more than two 4/2 devices at the same bias (nf = 2 does not help), because
the kit bins its models by width. Every load is now two separate devices of
the diode's size.

1.23 Positive common-mode loop through the cascoded tail (ota_loop, ss_cold)
----------------------------------------------------------------------------

With a cascoded tail and the local common-mode loads (xmlocal, xrfcm,
xcfcm) removed, the common-mode loop gain by injection was negative at
100 Hz in the integrate, level-0 and hold networks (-2223 at tt) and
positive only in reset. The summing nodes float, so the input common mode
follows the outputs through Ci (0.64 of the output common mode reaches the
tail). The tail's remaining output conductance turns that into first-stage
current, and without local loads the first stage's common-mode impedance is
about 0.5 MOhm, so this inner loop had a gain of 2.1 at tt and 5.7 at
ss_cold with tail devices at L = 2 um. Tail devices at L = 4 um and loads at
L = 1 um brought it to 0.6 at tt but left 2.2 at ss_cold, where the cascode
has only 0.1 V above Vdsat. A diode and a
cross-coupled device of 2/8 on each side now lower the first stage's
common-mode impedance and cancel for differential signals. Their 0.9 uA
each depends on the drivers' gate voltage and not on the bias, so they are
kept small. The loop gain at 100 Hz is now positive in every network (569
to 864 at ss_cold). Judged against the reset network, whose summing nodes
are held, the inner loop is now at most about 0.35.

1.24 Tail headroom with a cascode (ota_loop, ss_cold and ff_cold)
-----------------------------------------------------------------

The 48/1.5 input pair needs 0.79 V of Vsg at ss_cold, which left the tail
cascode 73 mV above Vdsat. A 64/1 pair (64 um^2, so still above the 40 um^2
of finding 4) needs 58 mV less and has 30% less gate capacitance. The
cascode gate sits one resistor drop (30 kOhm at 10 uA) below the sources'
gate. The resistor is high at ss_cold and low at ff_cold, which squeezes the
cascode at ss_cold and the source device at ff_cold; 30 kOhm leaves 99 mV
and 93 mV. tail_margin_mv is now the smaller margin of the two tail devices.

1.25 Error amplifier starved at ss_cold (ota_loop, ss_cold)
-----------------------------------------------------------

The first error pair (10/0.5 at 10 uA) needed 0.71 V of Vsg at vcm and left
its tail 13 mV below Vdsat. The pair is now 80/0.5 at 3.2 uA a side, in weak
inversion, and needs 0.55 V, which leaves the tail 161 mV above Vdsat at
ss_cold (156 mV in the worst of 30 mismatch samples).

1.26 Error tail ratio in the balance (ota_loop, every corner)
-------------------------------------------------------------

With the reference side of the error pair dumped into its own diode, the
pair was balanced only while the error tail gave exactly twice the diode
current the loads needed. The error tail cannot be cascoded at ss_cold, and
its Vds changes by about 0.3 V between ss_cold and tt, so its ratio to the
bias moved by 5% even at L = 8 um. The output common-mode error spread
from -4.1 to +4.5 mV over the corners, and 30 samples at ss_cold reached
10.5 mV (sigma 3.2 mV). xmesub now copies the reference side's current out
of the diode node, so the diode carries a fixed, cascoded 9 uA plus the
pair's difference current and the error tail no longer enters the balance.
The error is now 0.9 to 2.4 mV over the corners and at most 6.95 mV in 30
samples at ss_cold.

1.27 Settling with a full-range CMFB (integrator_step, ss_cold)
---------------------------------------------------------------

With an error amplifier able to swing the loads from zero to twice their
current, integrator 1 settled in 87.4 ns at ss_cold (61 ns with the first
OTA). The driver pulls one output down at once while the other rises at the
source current, so the output common mode fell 120 mV at the step. The
CMFB answered within the slew by pulling both first-stage nodes down,
firstn fell to 0.2 V, and the output overshot by half the step while firstn
recovered. The error tail (6.4 uA against the 9 uA diode) now limits the
loads to +-70%, and the second-stage sources are 400/4, the bias length,
which gives 51 uA at ss_cold instead of 46 uA. Settling is 73.8 ns.

1.28 Sense-capacitor fault now caught (ota_loop)
------------------------------------------------

Without the capacitors across the sensing resistors the new OTA's
common-mode margin falls to 17.6 to 22.6 deg over the four corners, so the
planted fault (tests/faults/cmfb_without_sense_cap.patch, brought to the new
netlist) now fails phase_margin_cm. The first OTA's loop crossed over at
5 MHz, well below the sense pole, and missed it.

1.29 Integrator common mode in the running loop (modulator, tt, ss_hot and ff_cold)
-----------------------------------------------------------------------------------

In 20-period modulator runs (VENSIG_PERIODS=20, xin = 0.25), the common
mode of v1 and of v2, 2 ns before the last clk_bit edge, sat 10.7 mV (tt),
10.5 mV (ss_hot) and 7.2 mV (ff_cold) below the middle of the references.
The first OTA gave +51.9 mV at tt in the same run. The operating-point
error on ota_loop is under 2.5 mV, so most of the shift comes from the
switching itself; its cause was not looked into. These runs took 201 s
(tt), 154 s (ss_hot) and 166 s (ff_cold) of CPU, against 157 s (tt) and
154 s (ff_cold) for the first OTA on the same, shared machine.

1.30 Mirror dummies kept by LVS (signoff extract, ota)
------------------------------------------------------

In the first drawing of the OTA, the two dummy units of the PMOS source
block had drain and source on vdd but their gate on ib, like the other
units. LVS does not drop such a device, so it found ten pfet_01v8_lvt
against nine. The dummies were given every terminal on vdd, which LVS drops
as shorted devices. The source block of the current OTA has 15 units and no
dummies.

1.31 Snake resistors extracted short (signoff extract, ota)
-----------------------------------------------------------

Magic extracts a generator snake shorter than the sum of its segments. The
sensing halves of four 63.75 um segments came out at 251.23 um (502.46 um a
resistor against 510 um, beyond the 1% that LVS allows), and the zero
resistor, drawn as two 1.5 um segments, at 0.71 um against 3 um. The
sensing segments are now 64.69 um, which extract to 255 um a half, and the
zero resistor is one straight 3 um segment.

1.32 Resistor implant lost in a second GDS (signoff extract, integrator1)
-------------------------------------------------------------------------

When the OTA and integrator 1 were written by one Magic session, the second
GDS lacked the poly resistor implant (86/20), so its resistors extracted as
res_generic_po and LVS failed. Each cell is now written by a Magic run of
its own (`make layout`).

1.33 First DRC of the drawn cells (drc)
---------------------------------------

Four rules failed on the first drawing, and each was fixed in the script:

- mcon spacing (ct.2, mcon.2): an mcon was painted over the straight
  resistor's own contacts. The script now adds contacts only on snakes.
- met1 area (m1.6): the generator's lower gate pads of short devices were
  islands of 0.07 um2. A met1 bar now joins them, as on the upper side.
- met3 area (m3.6): the via2 and via3 stacks at the array's spines left
  met3 islands of 0.16 um2. Each stack now has a 0.6 um met3 pad.
- MIM to unrelated met3 (capm.11): the array's met3 stubs ended 1.2 um from
  the plates of the row below. The met2 tracks now start 2 um above those
  plates, and the lowest gap is 8 um.

1.34 Settling judged on the schematic (integrator_step, ss_cold)
----------------------------------------------------------------

The transmission gate and the bias were listed as cells with no layout in
the configuration of integrator 1, so that integrator 2 and the bias in the
bench found their subcircuits. A listed cell with no layout makes a row that
uses it count as met on the schematic only, and the settling row failed for
that reason although every sample held. Neither is listed now: LVS takes
the gate from integrator 1's own files and the bench includes both
schematics.

1.35 Thresholds that followed v2's common mode (quantizer_threshold, ss_cold)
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

1.36 Kickback of the other comparator through v2 (quantizer_threshold, tt)
--------------------------------------------------------------------------

With the bottom plates left on v2 through the decision, both thresholds sat
about 25 mV outside +-VREF/4 (+225.7 mV, and below -223 mV). The comparator
far from its threshold has gates about 0.36 V apart, so when its tail fires
the higher gate draws more channel charge, and v2 fell by about 12 mV for
longer than the other comparator's decision. The bottom plates now stop
tracking when the strobe rises and are held on 150 fF capacitors of their
own, and the tail and precharge devices take the strobe four gate delays
later. The thresholds at tt are now +192 to +198 mV and -192 to -199 mV.

1.37 Thresholds inside +-VREF/4 (quantizer_threshold, all corners)
------------------------------------------------------------------

With no mismatch, both thresholds sit 1 to 8 mV inside +-VREF/4, the same
for the high and the low comparator. The largest errors are 7.3 mV at tt,
3.2 mV at ss_cold, 6.2 mV at ff_cold and 3.9 mV at ss_hot. The charge that the tracking switches release onto the held bottom
plates depends on the level of each input, which fits this pattern, but
the cause has not been confirmed by a simulation.

1.38 Search moves lost to rounding (quantizer_threshold bench)
--------------------------------------------------------------

The bench's plan functions took floor(7/7) of a product of step functions,
which came out just under 1, so the first move of every low search was
1.4 mV instead of 24 mV. Each floor now takes a half count.

1.39 Nested functions with conditionals (ngspice)
-------------------------------------------------

A .func whose body used the conditional operator and called another .func
stopped ngspice with "no such function" when a B source used it. The
bench's functions use u() in place of conditionals.

1.40 Decisions near a threshold and the time step (quantizer_threshold, ff_cold)
--------------------------------------------------------------------------------

The bench at ff_cold, with the five-decision searches of the time and its
own settings (default trtol, 5 ns maximum step), and the same deck with trtol=1 and a 1 ns step gave the same 40 of 44
decisions, with v2 before each strobe within 0.3 mV between the two runs.
The four that differed were the last decisions of four searches, with v2
0.1 to 0.4 mV from the threshold, and the threshold error read 5.28 and
5.18 mV. Every decision farther than 0.5 mV from a threshold, including
the full-range ones after 0.45 V jumps, was the same in both runs, so the
bench keeps the default trtol.

1.41 A threshold bench that was not the loop (quantizer_threshold)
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

1.42 Searches that lost the threshold (quantizer_threshold, ss_cold samples)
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

1.43 A search stalled by integrator drift (quantizer_threshold, ss_cold sample 17)
----------------------------------------------------------------------------------

In sample 17 integrator 2 drifted by about 4.2 mV a period, so the low
search's downward moves of 6.6 and 4.3 mV moved v2 by only 2.5 and 0.1 mV,
and the search ended with no decision between -195.6 and -187.4 mV, wider
than the 8 mV that the post-processing accepted. The post-processing then
accepted a bracket of up to 12 mV, which did not hold for sample 22
(note 1.56).

The search now runs on v2 as measured. Sample-and-hold capacitors in the
bench keep, for each threshold, a bracket of the highest v2 decided 0 and
the lowest decided 1, and keep how far v2 landed from the aim of the last
search move. Each decision aims v2 at the middle of the bracket less that
drift, so the drift enters only as its change from one period to the next.
The first block searches about the nominal thresholds with a reach of
48 mV in five decisions, and the later blocks search about the same
threshold's last bracket with a reach of 16 mV in four decisions. The
post-processing reads the threshold from v2 2 ns before each strobe and
the decision that followed, and accepts a bracket of up to 8 mV.

In the model of the post-processing's tests, with drifts of up to 6 mV a
period, and thresholds up to 40 mV from nominal and 4 mV apart between the
shifts, none of 300 cases at each integrator gain from 0.95 to 1.05 ended
without a bracket. The widest bracket was 4.1 mV at a gain of 1 and 7.0 mV
at 1.05, and at a gain of 0.9 most cases failed. In the bench, v2 lands
within about 1% of a 0.4 V jump. Three decisions in the later blocks with
a reach of 12 mV left 20 of 300 cases at a gain of 0.98 without a bracket,
so the later blocks keep four.

1.44 First decision after reset left undecided (modulator, ff_cold)
-------------------------------------------------------------------

With the switched-capacitor front end, a 20-period modulator run at ff_cold
stopped on q_high at 1.03 V at the first clk_bit edge, and a 12-period run
at tt on the same bits at 1.42 V. The release and the first strobe share one
clk edge, and the front ends had not sampled the taps in a phase 2 since
the supply came up, so that decision was taken on floating gates and the
latches flipped as the strobe fell, on the clk_bit edge itself. Which way
they went depended on the time step. A NOR latch in the quantizer, cleared
by rst and set by the first phase 2, now holds both set-reset latches at
level 0 until then, so the first code after a release is level 0 and the
first decision is taken in the first whole phase 1.

1.45 Time-step reference less exact than the run (modulator, ff_cold)
---------------------------------------------------------------------

Against a run at trtol=1 with a 0.2 ns step over seven periods at ff_cold,
the bench's own settings (default trtol, 5 ns) left v1 within 0.05 mV, while
trtol=1 with a 1 ns step was 0.29 mV off, and the difference grew by about
0.12 mV with each period at level +1. The time-step check therefore takes
its reference at 0.2 ns.

1.46 Largest in-loop step slews and overshoots (integrator_large, every corner)
-------------------------------------------------------------------------------

On the clock generator's phases, with the drawn integrator 1, the 0.78 V
step (input at +0.95 FS against level -1) first moves v1 0.39 V the wrong
way through Cs1, then slews at about 21 V/us, overshoots by 0.25 V and
settles to 0.1% in 115.6 ns at ss_cold, 113.2 ns at ss_hot, 97.8 ns at tt
and 86.1 ns at ff_cold, against 85 ns. The first OTA, whose CMFB could move
its loads over their whole range, gave 72 to 85 ns on the schematic. The
locked 0.4 V step settles in 52 to 77 ns. No fix has been simulated yet.

1.47 KLU several times slower on the threshold bench (quantizer_threshold, ss_cold)
-----------------------------------------------------------------------------------

With `.option klu` the threshold bench took more than 20 minutes of CPU a
run at ss_cold in the sign-off run, against about 4 minutes planned. The
first 1.5 us of one such run took 35 s on ngspice's own sparse solver and
had not finished after 110 s with KLU, with the OTA extracted or not (23 s
on the OTA's schematic without KLU). The bench runs on the default solver;
the modulator and integrator benches keep KLU, on which they were timed.

1.48 Operating points of an extracted cell (ota_loop, every corner)
-------------------------------------------------------------------

Once the OTA was simulated from its extraction, ota_loop stopped on
@m.xdut.xmtail...: the extracted devices carry none of the schematic's
names, and the split of the sensing net searched for xmerr1. The bench now
reads the tail, cascode, error-tail and input operating points from
replicas (kit devices of the schematic's size whose terminals copy the
original nodes), and the split moves the gate of every transistor on
`sense` to the injection node, by pattern, in either netlist.

1.49 Sense-capacitor fault on the drawn OTA (ota_loop, tt and ff_cold)
----------------------------------------------------------------------

With the planted fault moved into layout/ota.tcl, the drawn OTA without its
sensing capacitors gives no operating point at tt and ff_cold (the
transient operating point fails on a too-small time step), so
phase_margin_cm is not measured instead of failing, which is no catch. The
fault is listed as a miss in signoff/pending. A later run of the fault on
a copy with the resized OTA showed the cause: without the capacitors the
layout no longer matches its schematic, so the extraction keeps Magic's own
names for the inner nets, and the bench's operating-point probes of
xdut.tailmid and the other inner nets meet nodes with no connection
(singular matrix at xdut.tailmid at every corner).

1.50 Falling output held back by the CMFB (integrator_large, ss_hot)
---------------------------------------------------------------------

On the schematic the largest step settled in 89.5 ns (tt), 105.8 ns
(ss_cold), 106.0 ns (ss_hot) and 76.9 ns (ff_cold). At ss_hot the rising
output slewed at about 18 V/us, which is all that the 50 uA source gives
when it charges Cc and the load together, while the driver pulled the other
output down at once. The output common mode fell 180 mV below vcm, the
error amplifier ran to its +70% limit, and the loads on the falling side
took about 30 of the 40 uA of the tail, so that output slewed at only
8 V/us. The step ended 0.16 V past its final value.

Two changes were simulated and not kept. A Miller capacitor of 0.7 pF gave
81.2, 83.5, 94.4 and 58.3 ns (tt, ss_cold, ss_hot, ff_cold) but took
phase_margin_cm to 46.5 deg at ff_cold. Half the error tail on top of it
gave 71.2, 71.0, 82.3 and 60.9 ns but 11.6 mV of common-mode error in 30
mismatch samples at ss_cold. The second-stage sources are now 600/4
(75 uA), so the rising side is the faster one and the CMFB lowers the
loads during the slew instead of raising them. With the changes of note
1.51 the step settles in 57.8, 70.2, 69.6 and 48.7 ns, the locked 0.4 V
step in 43.7, 43.3, 56.1 and 30.7 ns, and each OTA draws 217 to 224 uA
instead of 166 to 171 uA. The drawn sources are 640/4 (80 uA), eight whole
units of 80/4 a side. On the extraction the largest step then settles in
61.5, 70.4, 70.6 and 52.6 ns and the 0.4 V step in 48.3, 53.7, 62.5 and
36.8 ns (tt, ss_cold, ss_hot, ff_cold; build/exp/ota_ext_corners).

1.51 Input pair in triode at a fast PMOS, 85 C and 1.62 V (ota_loop, fs_hot_low)
---------------------------------------------------------------------------------

The OTA's DC gain was 34.2 dB at fs_hot_low and 45.8 dB at ff_hot_low on
the schematic. At fs_hot_low the LVT PMOS threshold is 0.20 V, so the tail
sat only 0.38 V above vcmi (0.79 V), while the first-stage nodes sat at the
drivers' Vgs of 0.72 V. The input pair had 67 mV across it against a Vdsat
of 194 mV, and its output conductance exceeded its gm. The drivers are now
LVT devices of 60/1 at 78 uA, which hold the first-stage nodes near 0.56 V
(with the earlier 50 uA sources, LVT drivers of 20/1 gave 44.0 dB and
40/1 gave 52.0 dB, and 90/1 at 78 uA gave 56.0 dB). The common-mode loads
follow the drivers to LVT, at 3.5/8 so that each still carries 0.9 uA and
the output common mode stays within 2 mV of vcm. The input pair's well now
sits on tailmid. Its body effect raises the pair's threshold by the
cascode's Vds, which is large only where the pair itself has little room,
and at fs_hot_low it puts the tail at 0.83 V and 0.27 V across the pair.
The gain is now 64.6 dB at fs_hot_low and 68.4 dB at ff_hot_low. The cost
is tail headroom at the cold corners, where the cascode gives up the same
voltage: tail_margin_mv falls from 102 to 62 mV at ss_cold and to 43 mV at
sf_cold_low, a crossed corner.

1.52 Error pair offset in the output common mode (ota_loop, ss_cold samples)
----------------------------------------------------------------------------

After the changes of notes 1.50 and 1.51, 30 mismatch samples at ss_cold
read up to 11.96 mV of output common-mode error (sample 6). The spread
(sigma 3.9 mV) was that of the earlier OTA, but the LVT devices change the
mismatch draws, so each sample is a new one. In sample 6 the two 80/0.5
error-pair devices differed by 6.4 mV in threshold. The pair is now 160/1,
four times the area at the same W/L, which gives sigma 3.4 mV and at most
8.35 mV, and leaves the error tail 116 mV above Vdsat at ss_cold (162 mV
before). Reference mirrors of 4/8 in place of 2/4 took sigma to 3.3 mV but
cost 8 degrees of phase_margin_cm and were not kept.

1.53 The extracted OTA doubled the modulator's CPU time (modulator, tt and ff_cold)
-----------------------------------------------------------------------------------

A 20-period modulator run took 171.1 s of CPU at tt and 335.2 s at ff_cold
with both OTAs from the extraction, against 87.1 s and 169.6 s with their
schematics, run side by side. The time points and Newton iterations were
the same, but each finger of the drawn OTA is a transistor of its own, so
the extracted OTA held 148 transistors to the schematic's 27, and device
evaluation is four fifths of the run. The units of layout/ota.tcl are now
drawn in two fingers (four to six before), which leaves 79 transistors, and
the same runs took 121.5 s and 235.2 s. DRC, LVS and the extraction pass
with the new units.

1.54 Device bypass drifted the integrators (modulator, tt)
----------------------------------------------------------

`.option bypass=1` reuses a transistor's last evaluation while its terminal
voltages move less than the Newton tolerances. It took 45% off the run at
tt and ff_cold, and the short benches at ss_cold gave the same figures
within 0.1%. In the 20-period time-step check, however, v1 drifted from the
reference by 0.04 mV and v2 by 0.4 mV each period (0.79 mV and 8.0 mV after
20 periods, the codes still alike), because the OTAs' input devices at the
virtual ground move by less than the tolerance and their charge is not
brought up to date. With bypass and reltol = 5e-4 the drift was gone but
the run was no faster than without bypass. No bench uses bypass.

1.55 DAC lines past the gap (clock_phases, ff_cold)
---------------------------------------------------

The DAC lines switch the sampling capacitors' bottom plates to the
references in phase 2, and p1d switches the same plates to the inputs, so
they belong to the phase-2 family of the gap check. The bench now counts
them, on both decoders, in the periods where their code selects them. The
truth-table decoder's codes change a quarter clk period before a phase 2,
as the quantizer's latches do, so that each of the three levels is in the
check; they used to change inside phase 2. With the DAC lines counted, the
gap was 1.754 ns at ff_cold (build/sim/gap_dac_before).

The decoder gates p2d through a three-input NAND and two inverters, so the
complement lines end 0.3 ns (ff_cold) to 0.6 ns (ss_hot) after p2d in the
waveforms of build/sim/gap_probe, while phase 1 was timed from p2d alone. A
longer resistor could not make up for it: the charging RC read by a standard
inverter spread by 2.4 between ff_cold and ss_hot, and the gap already kept
only 40 ps at ff_cold and 140 ps at ss_hot (note 1.21).

Each gap delay now starts from p1d_b or p2d_b, the last line of its
family, discharges its RC from vdd, and is read by an inverter of
nfet_01v8_lvt and pfet_01v8_lvt. Read this way the gap spreads by about 1.8
between those corners. The resistors are 17.0 kOhm after phase 1 and
19.3 kOhm after phase 2, where the DAC lines end later. The table gives the
gap and the clock supply from the run build/sim/gap_dac, and the supply
before the change from build/sim/gap_base. The clock generator's supply
rises by about 1.5 uA.

=========  =============  ============  ==============
Corner     Gap            Clock supply  Supply before
=========  =============  ============  ==============
tt         3.49-3.55 ns   15.9 uA       14.7 uA
ss_cold    4.12-4.24 ns   13.4 uA       not run
ss_hot     4.40-4.52 ns   14.4 uA       not run
ff_cold    2.51-2.72 ns   17.7 uA       16.0 uA
=========  =============  ============  ==============

fault is listed as a miss in signoff/pending.

1.56 A search stalled by drift in sample 22 (quantizer_threshold, ss_cold sample 22)
------------------------------------------------------------------------------------

In the sign-off run, the high search at the -20 mV shift of sample 22
ended with no decision between 186.2 and 201.0 mV. The sample rerun alone
(build/sim/base_s22) shows integrator 2 drifting up by about 5.3 mV a
period, so the search's downward moves of 10.1, 6.6 and 4.3 mV moved v2 by
-4.8, -1.2 and +1.0 mV. No shrinking of relative moves holds against a
drift larger than its last moves. A bisection on targets for v2, with each
move set from the target and not from v2, was tried first in the model of
the post-processing's tests: at an integrator gain of 0.98 the first
decision of a search lands 8 mV from its target after the 0.4 V jump, a
decision on the wrong side of its target then steers the rest of the search
away, and 64 of 300 cases ended without a bracket of 12 mV or less. The search is now the
bisection on measured v2 of note 1.43. On the same sample, the bench
measured a drift of 5.2 to 5.6 mV on every search move (build/sim/new3_s22).
In the 30-sample run of the final bench every threshold of sample 22 ended
in a bracket of at most 2.7 mV, and the threshold error read 4.9 mV
(build/sim/threshold_samples).

1.57 Search windows that added time points (quantizer_threshold, ss_cold)
-------------------------------------------------------------------------

The first build of the measured search opened its sample-and-hold windows
on pulse sources with edges of their own, 20 ns before and 30 ns after the
strobe. ngspice restarts with short steps after each breakpoint, so a
period took 244 time points instead of 206, and the run of 39 decisions
used as much CPU as the old one of 49 (336 s and 338 s at ss_cold,
build/sim/new1_ss_cold and build/sim/base_ss_cold). The windows are now
pulses whose corners fall on clk's own edges, and the run takes 207 time
points a period.

1.58 Drift taken while the aim moved (quantizer_threshold, ss_cold)
-------------------------------------------------------------------

With both windows on clk's falling edge, the drift window closed during
the same 1 ns ramp in which the aim window opened. The aim moved towards
the next search's start while the drift still followed v2 less the aim, so
the drift read 13.8 mV after a high search and -12.4 mV after the jump to
the next block, with about 0.1 mV of real drift, and the next search's
first move missed its aim by that much (build/sim/new2_ss_cold). The aim
window now opens 1 ns later, as the drift window has closed, and ramps up
over half its length, so it also moves little while the latch settles.

1.59 Behavioural plan sources dominating the CPU time (quantizer_threshold, ss_cold)
-------------------------------------------------------------------------------------

With the plan as behavioural sources of the decision number, the bench took
25% more CPU per simulated microsecond than the old bench, with the same
time points and iterations (first 1.5 us of sample 22, two runs each side
by side). Setting the plan sources to constants removed most of that, so
the nested step functions, evaluated at every iteration, were the cost.
The plan is now piecewise-linear sources with one step at each change, on
clk's own edges, and the difference is 8%, which is the search state's
own behavioural sources.

1.60 First decision after a large jump (quantizer_threshold, ss_cold samples 4 and 14)
--------------------------------------------------------------------------------------

With the measured search, the worst sample reads 22.5 mV (sample 14) and
the next 21.3 mV (sample 4), against 14.2 mV at most in the last sign-off
run. In both samples the low threshold reads about -186 mV at the -20 mV
shift and moves up by about 4.4 mV at each later shift
(build/sim/threshold_samples). In the later blocks the low search's first
decision follows the 0.38 V jump from the high search and lands near the
threshold, and in both samples it is the only decision below the threshold
that brackets it. At
the middle shift of sample 14, -182.6 mV was decided 0. The old bench on
the same sample (build/sim/base_s14) decided 1 at -187.6 mV at that shift,
after small moves, and read -188.7 mV at the middle and +20 mV shifts. In
these samples the low comparator's threshold in the first decision after a
0.4 V jump therefore lies at least 6 mV (middle shift) and 10 mV (+20 mV
shift) above its threshold after small moves. The cause has not been
simulated. The row is met either way, but the figure depends on which
decisions bracket the threshold.


1.61 OTA1 flicker noise from the first-stage loads (sndr, every corner)
-----------------------------------------------------------------------

The sndr bench's .noise of integrator 1's integrate network gives 3.50e-10
V^2 of flicker noise from 78 Hz to 20 kHz, referred to the OTA's input, at
tt (build/sim/sndr_tt), against 1e-10 V^2 for the flicker_noise row. The
other corners read 3.58e-10 V^2 (ss_hot), 3.13e-10 V^2 (ss_cold) and
3.12e-10 V^2 (ff_cold), in build/sim/sndr_CORNER. The PMOS input pair is
not the cause. The four largest sources at 1 kHz are the first-stage loads
(nfet_01v8, 4/2, 8 um^2 each), each 1.4e-14 V^2/Hz at the input, thirty
times the next largest sources, which are PMOS devices of the OTA. The
loads' gate area sets this line, so a fix needs at least four times their
area at the same W/L, with the CMFB diode that they copy. The OTA has not
been changed, and the row is unmet. The sndr row is met at every corner,
with 79.87 dB at ss_hot the lowest.

1.62 Noise source left on in the gain run (integrator_noise, tt)
-----------------------------------------------------------------

The first build of the .noise deck read a signal gain of 2.00 from the DAC
sources to the output, where Cs1/Ci1 gives 0.5. The series source at the
OTA input, which the noise analysis refers to, carried an AC magnitude of
1 during the gain run as well. Its AC magnitude is now zero for the gain
run and one for the noise runs, and the gain reads 0.500.

1.63 OTA1 thermal noise above its budget line (sndr, tt)
--------------------------------------------------------

The summing node of the integrate network carries 3.2e-8 V^2 of thermal
noise from 10 Hz to 1 GHz at tt once the bench's switch resistors are left
out, a third of it above 100 MHz. Referred to the input and spread over
the band this is 2.5e-10 V^2, against the budget's 1e-10 V^2
(build/sim/sndr_tt). The model carries it as white noise a period. The
figure is an estimate, since ngspice has no periodic noise analysis, and
the cause of the noise above 100 MHz has not been simulated.

1.64 Replay of the whole run drifts (modulator, tt)
---------------------------------------------------

The first state agreement replayed the model from v1 = v2 = 0 through all
401 codes of the 400-period run at tt (build/sim/full_tt) and gave an RMS
v2 difference of 1.14 FS, growing steadily through the run. A least-squares
fit of each period's change of v1 and v2 to the codes and states showed
coefficients within 1.6% of 1/2 and residuals of 2e-4 FS, so the circuit
was not at fault. An open-loop replay integrates any offset twice, and
about 1e-4 FS a period in integrator 1 moves v2 by about 4 FS in 400
periods. The replay now starts from the measured v1 and v2 at each code
and runs eight periods on the same input and codes, and the differences
after each of the eight periods count (a replay of exactly eight periods
cancels an error in Ci2, because the codes at +0.25 FS repeat every eight
periods).

1.65 Decimator registers unknown in the modulator run (modulator, tt)
---------------------------------------------------------------------

The first 400-period run with the decimator through d_cosim
(build/sim/full_tt) gave no valid word, so the row read one word missing.
Icarus takes the first value of each d_cosim input without an event, and
the decimator's clear is low from time zero while clk_bit is still, so the
asynchronous clear never fired and every register stayed unknown. A probe
module that prints its inputs' events showed rst_n starting at 0 with no
edge. The bench now holds the decimator's clear high for the first
nanosecond, so its assertion is an edge, and the decimator is cleared
before the first bit clock.

1.66 XSPICE devices drop the truncation bound (modulator, tt)
-------------------------------------------------------------

With the d_cosim decimator and its bridges in the deck, ngspice printed
"Reducing trtol to 1 for xspice 'A' devices". A bound of 1 cost the
modulator run two to three times the CPU of the default bound in the
timing runs of the CPU time note (section 3), and the run was stopped. The
bench sets the control variable xtrtol to its own trtol, so the analog
time-step control is the one that the time-step check was run with.

1.67 State agreement on the extraction (modulator, tt)
------------------------------------------------------

With the replay from the measured states, the 400-period run at tt on the
extracted OTAs (build/sim/full2_tt) gives 0.0057 FS, and the same run on
the schematic (build/sim/state_ci1_nominal) 0.00064 FS. A fit of each
period's change of v2 on an earlier extracted run (build/sim/full_tt)
gives integrator 2's coefficients 1.6% below 1/2. The model carries no
settling term for integrator 2, which the plan holds only to 1% in 85 ns,
and the cause of the 1.6% has not been simulated further. With
Ci1 10% high the schematic run gives 0.058 FS (build/sim/state_ci1).
Counting replays of one to eight periods (design review, row C13), the
same three runs read 0.0051, 0.00039 and 0.036 FS, and the sign-off run of
ef40cbe read 0.0042 to 0.0053 FS at tt and ss_hot. The state_agreement row
holds the figure to 0.015 FS, near the geometric middle of 0.0053 and
0.036 FS.

1.68 Quantizer bit lost in phase 2 (modulator, ss_cold)
-------------------------------------------------------

In the 400-period run at ss_cold of a sign-off run on a clean clone of
commit ef40cbe (folder spec/modulator/ss_cold_xin_0.25 of that run, which
was stopped before its end once this was seen), state_error_fs read
0.22 FS with the eight-period replay and 0.133 FS with replays of one to
eight periods, where tt and ss_hot read 0.004 to 0.006 FS. Every period's
change of v1 matches the loop equations within 0.003 FS except one, code
329, where v1 rose by 0.125 FS as for level 0 although the code read +1.
The traces show v2 at 0.2363 V differential, 39 mV above q_high's
threshold, q_high rising 6 ns after the strobe and still high at the
clk_bit edge, where the code and the decimator take it, and then falling
to 0 V 6.5 ns into phase 2, so that the DAC switched to level 0 for the
rest of the phase. q_low stayed high, so the quantizer read level 0 for
the rest of phase 2, which is also what a reset of both set-reset latches
gives. The bit is therefore lost after the decision, not at the
comparator's input. The hold latch that resets both comparators after a
release, or a pulse on rst, could do this, but neither node was saved in
the run. Each such event puts one code of
error into the output that the loop does not shape. The cause inside the
quantizer has not been simulated, and the row stands in signoff/pending.
The mean code, the mean-code agreement and the decimator's word all stay
exact, so only the state agreement shows it. In the sign-off run of
f4a1c3a the threshold bench's 30th mismatch sample at ss_cold also counted
one wrong decision, with v2 more than 40 mV from both thresholds, and a
spread of 58.5 mV between its decisions, where the other runs stay
at 25.7 mV or less. Both point to an intermittent fault of the quantizer at
ss_cold that has not been found.

1.70 A code taken beyond the case (decimator, tt)
-------------------------------------------------

In the first run of the cocotb bench the driver stopped after the last
code of a case but left clk_bit running, so the monitor took one more code
at the next rising clk_bit edge and en_glitch read 851 codes against the
file's 850. The bench judges no case whose codes taken between releases
differ from the file, so the run stopped with an error rather than a
figure. The driver now asserts rst_n 37 ns after the falling clk_bit edge
that follows the last code, which stops clk_bit before another code is
taken and still lets the last valid pulse be read.

1.71 Bench module not found by the simulator (decimator, tt)
------------------------------------------------------------

The first cocotb run ended at start-up with "No module named
'decimator_tb'", and no result file was written, so the bench exited with
an error. The cocotb runner passes its own sys.path to the simulator as
PYTHONPATH and drops a PYTHONPATH given in its environment. The bench now
puts the project root and benches/ on sys.path before it starts the run.

1.72 OTA2 bench driving phase sources that were removed (ota2_loop, tt)
-----------------------------------------------------------------------

Once the clock generator lost p1_b and p2_b (note 1.111), the ota2_loop
deck still set the levels of its vp1b and vp2b sources for the hold and
reset networks, which had been written beside that change, and ngspice
stopped with "no such device or model name vp1b" (build/sim/merged_tt).
The two alter lines of each network were removed. The bench then gave the
same margins as before at the four corners (build/sim/merged_ota2).

1.80 Longer loads at the same W/L (ota_loop, every corner)
----------------------------------------------------------

The first-stage loads give 91% of OTA1's flicker noise (note 1.61). Their
drain noise at a fixed current falls with the square of their length, so
the loads and the CMFB diode were first drawn at 12/6, the same W/L as
4/2 at nine times the gate area. The integrator_noise deck of the sndr
bench, run alone on the extracted OTA with the five devices' sizes changed
in its netlist, gave 7.72 uV at tt and 7.93 uV at ss_hot
(build/sim/flk_x_tt_12_6 and build/sim/flk_x_ss_hot_12_6). On the
schematic, however, phase_margin_cm fell from 66.5 deg to 31.5 deg at tt,
38.1 deg at ss_cold, 32.6 deg at ss_hot and 30.7 deg at ff_cold
(build/sim/flk_s_12_6 against build/sim/flk_s_4_2). The cmfb node carries
the gates of all five devices, and its pole, the diode's gm over that
gate capacitance, fell nine times to about the CM loop's crossing of 8 MHz.
The size was not kept.

1.81 Long, narrow loads on one diode unit (ota_loop, every corner)
------------------------------------------------------------------

At a fixed length the loads' noise hardly depends on their width, so the
gate area on cmfb can be kept down with narrow devices. The noise deck run
as in note 1.80 gave the figures below (build/sim/flk_x_CORNER_W_L, and
build/sim/flk_x_base_tt for 4/2).

=======  ===========  ===========
Size     tt           ss_hot
=======  ===========  ===========
4/2      18.70 uV     not run
4/4      11.00 uV     11.14 uV
8/4      10.37 uV     10.57 uV
4/5      9.37 uV      9.48 uV
10/5     8.74 uV      8.95 uV
4/6      8.28 uV      8.38 uV
3/6      8.29 uV      8.32 uV
4/8      6.97 uV      7.06 uV
=======  ===========  ===========

With one diode unit, 4/6 gave phase_margin_cm of 40.2, 47.7, 40.8 and
40.6 deg and 4/5 gave 45.7, 53.1, 46.2 and 46.0 deg at tt, ss_cold, ss_hot
and ff_cold on the schematic (build/sim/flk_s_4_6 and build/sim/flk_s_4_5),
against the 50 deg of the row. Neither was kept.

1.82 Half the error tail with 4/6 loads (ota_loop, every corner)
----------------------------------------------------------------

With the error tail at 57/8 (3.2 uA) the CM loop crosses at half the
frequency, below the cmfb pole. On the schematic phase_margin_cm read
51.4, 58.6, 52.0 and 52.3 deg (tt, ss_cold, ss_hot, ff_cold), and the
output common-mode error rose to 7.45 mV at ss_hot (build/sim/flk_v_A).
This leaves 1.4 deg of margin at tt, and half the error tail has already
given 11.6 mV in the mismatch samples at ss_cold (note 1.50). It was not
kept.

1.83 CMFB diode of two units (ota_loop, integrator_step, sndr, every corner)
----------------------------------------------------------------------------

The loads are now 4/6 and the CMFB diode is two such units, fed 18 uA by
xmfix and xmfixc at 145/4. The diode's gm doubles while the gate area on
cmfb grows by a fifth, so the cmfb pole rises 1.7 times over the single
unit. Each load now takes half the error pair's difference current, which
halves the CM crossing (ugf_cm 4.8 MHz at tt, 9.3 MHz before) and the
loads' range to +-35%. The loads' Vgs rises by 0.1 to 0.15 V, and they stay
0.21 V or more above Vdsat at ss_hot (schematic operating point,
build/sim/flk_op_B_ss_hot). Each OTA draws 9 uA more, 240.0 uA at tt
against 230.9 uA. DRC, LVS and the
extraction of integrator 1 pass (build/sim/flk_checks), and the drawn OTA
measures 73,900 um^2.

The table gives the figures of the extracted OTA. The flicker noise and
the SNDR come from build/sim/flk_b_sndr_CORNER, the rest from
build/sim/flk_b_blocks, and the figures before the change from
build/sim/flk_base_loops and the sndr runs of note 1.61.

=========  ==========  ==========  =========  ==========  ==========  ==========
Corner     Flicker     SNDR        pm_cm      CM error    Step        Large step
=========  ==========  ==========  =========  ==========  ==========  ==========
tt         8.28 uV     82.34 dB    63.4 deg   3.25 mV     50.8 ns     42.2 ns
ss_cold    7.87 uV     82.96 dB    69.1 deg   0.13 mV     58.6 ns     52.6 ns
ss_hot     8.38 uV     81.67 dB    64.0 deg   4.47 mV     66.1 ns     70.9 ns
ff_cold    7.81 uV     83.05 dB    63.3 deg   1.58 mV     38.6 ns     45.2 ns
before     18.93 uV    79.87 dB    65.6 deg   0.85 mV     not run     not run
=========  ==========  ==========  =========  ==========  ==========  ==========

The last line gives the worst corner of each figure before the change. The
output common-mode error grows because the CM loop's gain halves, and it
is largest at the hot corners. In the 30 mismatch samples at ss_cold
(build/sim/flk_b_mismatch) it reaches 6.71 mV, against 8.35 mV on the
schematic of note 1.52, the gain is 71.7 dB or more, the error tail
stays 110.6 mV above Vdsat, and the step settles in 59.6 ns or less.
ota2_loop holds 97.3 deg and 63.8 deg of differential and CM phase margin
at worst (build/sim/flk_b_blocks).

1.84 Common-mode range at fs_hot_low after the load change (ota_loop, quantizer_threshold, crossed)
---------------------------------------------------------------------------------------------------

The crossed-corner run of ota_loop and integrator_large on the drawn OTA
with the 4/6 loads (build/sim/crossed_flicker) gives an output
common-mode error of 46.6 mV at fs_hot_low (fast PMOS, slow NMOS, 85 C,
1.62 V), where the OTA of note 1.51 gave 9.34 mV. The error amplifier's
tail keeps 516 mV above Vdsat there, so the amplifier is not starved. The
loads' range of +-35% (note 1.83) is too narrow for the slow NMOS loads
against the fast PMOS sources, and the error pair runs out of current. The
quantizer_threshold bench at that corner (build/sim/crossed_flicker_thr)
then finds no q_low transition at the low common mode, because OTA2's
output common mode lies outside the search. Every other figure of those
runs holds its row except the two misses of the crossed-corner note,
section 3 (tail margin 42.1 mV at sf_cold_low, hold margin 54.71 deg at
ff_cold_rc_high). A wider range needs a larger error-amplifier current
(about twice the tail, 6.4 uA more an OTA) and a new check of the
common-mode margins at the locked corners. It has not been tried, and
the crossed figure stands in signoff/pending.

1.90 First code after the release judged as a decision (quantizer_threshold, ss_cold, sample 30)
------------------------------------------------------------------------------------------------

In the sign-off run of f4a1c3a the threshold bench's 30th mismatch sample
at ss_cold gave the thresholds row its worst figure, 29.97 mV against
18.6 mV or less in the other samples, with one wrong decision and a spread
of 58.5 mV (note 1.68). The sample was rerun on the circuit of c3663ac
from the bench's own deck with that sample's seed and the quantizer's
inner nodes saved (build/sim/old_sample30), and it gave the same figures
(29.965 mV, 58.497 mV, one wrong decision).

The wrong decision is decision 0, taken at the strobe that shares its clk
edge with the release. Up to that edge integrator 2 is in reset, with its
inputs on vcmi and its outputs shorted by a 2/4 transmission gate. OTA2's
open-loop gain acts on its mismatch offset and drives its output stage
against that gate, so v2 stood at +259.2 mV differential through the
reset (-130.4 mV in sample 2) rather than at 0 V. The quantizer holds
that code at level 0 by design: hold stayed high until the first phase 2
rose, 6.3 ns after the strobe's fall, and q_high read 0 with v2 59 mV
above the high threshold. The post-processing judged that code as a
decision. It counted as the wrong decision, and it entered the high
threshold's search at the low common mode as the highest v2 decided 0,
so that threshold came out at the midpoint of 259.2 mV and 200.7 mV, with
the spread of 58.5 mV. Every later decision of the run matches the ideal
code, and no bit changed between a strobe's fall and the end of the next
phase 2 in the 38 decisions whose phase 2 the run holds (counted on the
saved p2). The comparators are therefore not at
fault in this sample, and a late flip did not steer its search.

The post-processing now takes the first code after the release as a
check of the release alone: it counts as a wrong decision unless it is
level 0, and it takes no part in the threshold searches. The same run
then reads 13.52 mV with no wrong decision, and sample 2 reads 10.48 mV.
The bit register and the search window closed at the strobe's fall, of
note 1.91, leave this code as it was, at level 0. v2's offset through the
reset is integrator 2's and only sets the loop's first state, since the
first code of every release is level 0. On the circuit with the register
and the gate reset of note 1.92, sample 30 reads 2.47 mV with no wrong
decision and no late flip, and its first code is level 0 with v2 again at
259.2 mV (build/sim/rst2_ss_cold_samples, folder
spec/quantizer_threshold/ss_cold_sample_30).

1.91 Bits registered once a period (quantizer_threshold, every corner)
----------------------------------------------------------------------

The quantizer's bits came straight from the comparators' set-reset
latches, and the DAC decoder reads them through phase 2, so the upset of
note 1.68 reached the DAC but not the code taken at the clk_bit edge. Each
bit now passes a latch in the quantizer that is open while the strobe is
high and closed from its fall through phase 2, and the DAC decoder, the
pins and the decimator all read the latches. The hold that clears the
comparators after a release also clears the latches, so the first code
after a release stays level 0. No port was added, since the strobe is
already one of the block's. At tt every change of a bit falls 2.0 to
3.6 ns after the strobe's rise, about 45 ns before the latches close
(build/sim/new_tt).

The threshold bench's search formed its brackets from the bits from the
strobe's rise to the middle of phase 2, so a bit that changed after the
strobe's fall could steer the search while the code of that period was
already taken. The strobe now closes that window, and the bench runs
through the phase 2 that follows the last decision. The new figure
quantizer_threshold.late_flips counts the decisions whose bits change
between the strobe's fall and the end of the next phase 2, and the rows
quantizer_late_flips (every corner), quantizer_late_flips_mismatch and
quantizer_decisions_mismatch (30 samples at ss_cold) hold it and the wrong
decisions to 0. The whole-modulator run was not repeated with the
register, so state_agreement at ss_cold is not measured here.

The table gives the bench's figures with the register, the closed window
and the gate reset of note 1.92, from build/sim/rst2_corners and
build/sim/rst2_ss_cold_samples.

=====================  ===============  ===============  ==========
Corner                 Threshold error  Wrong decisions  Late flips
=====================  ===============  ===============  ==========
tt                     7.25 mV          0                0
ss_cold                3.08 mV          0                0
ss_hot                 4.25 mV          0                0
ff_cold                6.02 mV          0                0
ss_cold, 30 samples    13.42 mV         0                0
=====================  ===============  ===============  ==========

The clock_phases bench, which holds the quantizer on the real strobe and
reset, keeps its rows at the four corners with the register (sleep_errors
and decode_errors 0, gaps 2.53 to 4.52 ns, build/sim/rst2_clock_phases).
Its decoder truth table runs on its own code sources, which change after
the strobe as the registered bits do, so it needed no change.

The worst sample is now sample 17. Without the gate reset of note 1.92
the same 30 samples gave 20.65 mV at worst, and again no wrong decision
and no late flip (build/sim/new_ss_cold_samples).

1.92 Last decision left on the comparator gates (quantizer_threshold, ss_cold)
------------------------------------------------------------------------------

With the bit register in place, samples 5 and 28 of the threshold bench at
ss_cold rose to 20.65 mV and 19.59 mV (build/sim/new_ss_cold_samples),
where the circuit of c3663ac gives 13.86 mV and 13.41 mV for the same
seeds with the post-processing of note 1.90 (build/sim/old_sample5 and build/sim/old_sample28). In sample 5 the
difference is one decision, the first of the high search at the middle
common mode, taken after v2 jumped from -191.7 mV to +179.9 mV. The
register's circuit decided 1 there, 6.6 mV below the high threshold that
the other common modes give. The inner nodes (build/sim/old_sample5_inner
and build/sim/new_sample5_inner) show the high comparator's gates 6.72 mV
and 5.98 mV apart before the firing, on either side of that comparator's
switching point, and still 8.8 mV and 9.5 mV apart at the end of the
phase 2 before, when the gate reset should have left none. Over the run
the high comparator's gates kept up to 45 mV (median 5 mV) at the end of
phase 2, and the low comparator's up to 6.8 mV.

The gate reset switches were nfet_01v8_lvt of 0.5/0.15. They pass vcm,
0.81 V above their body at ss_cold, so they conduct barely above
threshold, and the gates settled with a time constant of about 50 ns
against a phase 2 of about 95 ns. What is left adds to the next
decision's input, so each decision carried part of the last one's, most
after a large jump of v2. The register and the closed window moved that
remainder by under 1 mV, which was enough to turn that one decision.
Switches of 2/0.15 leave 0.08 mV or less in sample 5 (build/sim/exp_rst2_s5),
and that sample then reads 10.30 mV. The 30 samples with the wider
switches read 13.42 mV at worst, where they read 20.65 mV before, and the
sigma of the high and low thresholds falls from 5.87 mV and 5.26 mV to
4.19 mV and 4.09 mV (build/sim/rst2_ss_cold_samples).

1.100 CMFB error device in triode at fs_hot_low (ota_loop, fs_hot_low)
----------------------------------------------------------------------

The CMFB change of notes 1.100, 1.101 and 1.104 was built, drawn and
run, and then not kept, because it drives the outputs to the supply
before every release (notes 1.103 and 1.108). The OTA stays as in note
1.83.

The sensing device of the error pair had its drain on cmfb, which sits at
the Vgs of the standard 4/6 load diode (0.88 to 0.91 V at fs, 85 C,
1.62 V), while its source sits at vcm plus the Vsg of a fast LVT PMOS
(about 0.97 V). With less than 0.1 V across it the device left weak
saturation and the output common mode settled 46.9 mV low on the
schematic (build/sim/cmfb_base_fs). Both error drains now go to LVT diodes
of 4/4 (0.66 to 0.69 V): the sensing side's current is dumped, and the
reference side's current is copied out of cmfb. Because one side now sets
the loads, the error tail is 12.8 uA and the pair 320/1, which keeps the
loop's gain and the tail's headroom (118 mV above Vdsat at ss_cold, 71 mV
at sf_cold_low). On the extraction at fs_hot_low the two error devices
stand 184.8 and 187.0 mV above Vdsat and the output common mode is
0.96 mV from vcm (build/sim/cmfb_lxc_fs_hot_low).

1.101 Common-mode error of a one-sided error current (ota_loop, every corner and ss_cold samples)
-------------------------------------------------------------------------------------------------

With the reference side alone in the balance, the fixed source must carry
18 uA plus exactly the reference side's share of the error tail, and any
error in that share moves the output common mode by the error over half
the pair's gm. A copy of the error tail on fixmid worked at about 0.2 V of
Vds against the error tail's 0.2 to 0.65 V, and the output common mode
read -6.7 mV at tt, +0.6 mV at ss_cold and -9.3 mV at fs_hot_low on the
schematic (build/sim/cmfb_d_CORNER), and -10.8 mV at ff_hot_low on the
extraction (build/sim/cmfb_ixc_ff_hot_low). The copy's drain is now held
near etail by xmfixr, a device like an error device with its gate on vcm,
and every corner, crossed ones included, reads within 3.6 mV on the
extraction (build/sim/cmfb_lx_CORNER and build/sim/cmfb_lxc_CORNER).

Thirty mismatch samples at ss_cold on the extraction then read up to
10.14 mV and 11.59 mV in two layouts that differed only in the fixed
source's width (build/sim/cmfb_x_mc and build/sim/cmfb_y_mc), against the
10 mV of cm_error_mismatch. The spread comes from the currents of the
loads, the diode, the tail and the fixed sources, so it falls with the
loop's DC gain. A mirror of twice the current outright took phase_margin_cm
to 40.4 deg at tt (build/sim/cmfb_f_tt), and mirror devices of 8/8 in place
of 4/4 changed the spread by nothing and cost 12 deg (build/sim/var88_mc).
The copy out of cmfb is now split into a direct part of 0.75 and a part of
1.25 behind 1.2 MOhm and 1 pF. The loop's DC gain is 2.7 times its gain at
the crossing, the spread on the schematic fell from sigma 2.07 mV to
1.46 mV (build/sim/var44_mc and build/sim/var_h_mc). On the extraction
of the final layout the 30 samples read 5.83 mV at most, with 71.7 dB of
gain and 113.8 mV of error-tail margin or more (build/sim/cmfb_q_mc).

The table gives the extracted OTA at the locked corners with the zero
resistors of note 1.104 (build/sim/cmfb_qx_CORNER). Each OTA draws about
19 uA more than before.

=========  ========  =========  =========  =========  ==========  ==========  =========
Corner     CM error  pm_cm      pm_dm      Hold       Error tail  Error pair  Supply
=========  ========  =========  =========  =========  ==========  ==========  =========
tt         1.34 mV   58.7 deg   83.9 deg   83.9 deg   397 mV      557 mV      259 uA
ss_cold    0.82 mV   65.1 deg   90.8 deg   74.0 deg   118 mV      672 mV      253 uA
ss_hot     1.40 mV   59.7 deg   85.8 deg   87.3 deg   318 mV      423 mV      256 uA
ff_cold    0.96 mV   58.1 deg   81.9 deg   78.5 deg   453 mV      717 mV      263 uA
=========  ========  =========  =========  =========  ==========  ==========  =========

The error pair column is the smaller of the two devices' margins, and
Hold is OTA1's differential margin in the hold phase. The drawn
integrator 1 passes DRC and LVS, and its step settles in 54.2 ns in 30
samples at ss_cold (build/sim/int1_signoff_q).

1.102 Input common-mode range of OTA1 (ota_loop, every corner)
--------------------------------------------------------------

The modulator's input common mode reaches OTA1 only through the charge
that Cs1 carries. In phase 1 Cs1 holds vcmi - Vin,cm. In phase 2 at DAC
level +-1 its bottom plates move to the references, whose common mode is
VCM, and the summing node settles where Cs1 holds V - VCM, so each such
period pulls the summing node's common mode a share Cs1/(Cs1 + Ci1 + Cp)
of the way towards vcmi + (VCM - Vin,cm). At level 0 the bottom plates are
shorted and keep the input's common mode, which pulls it towards vcmi. The
summing node therefore settles at vcmi + p (VCM - Vin,cm), where p is the
share of +-1 codes, and OTA1's inputs move by up to the full input offset
from VCM, in the opposite sense. Integrator 2 samples v1, whose common
mode is vcm, and its Cff plates are shorted in phase 2, so OTA2's inputs
stay at vcmi.

ota_loop now moves OTA1's inputs 100 mV above and below vcmi and prints the
smaller of the tail's and the input pair's margins at each end (rows
input_cm_low and input_cm_high, for the modulator input at VCM - 100 mV
and VCM + 100 mV). On the extraction the low end reads 108.9, -18.5, 94.3
and 92.2 mV and the high end 109.6, 142.2, 128.7 and 92.8 mV at tt,
ss_cold, ss_hot and ff_cold (build/sim/cmfb_lx_CORNER). At the crossed
corners the low end reads -37.3 mV at sf_cold_low and 33.3 mV at
ss_cold_rc_low, and the high end 45.3 mV at fs_hot_low
(build/sim/cmfb_lxc_CORNER). The low end is limited by the tail's cascode,
which keeps only 61 mV at ss_cold with the inputs on vcmi, because the
input pair's well on tailmid raises its Vsg at the cold corners (note
1.51). The high end at fs_hot_low is limited by the input pair itself.
The range is not met at ss_cold; no fix has been tried. The OTA of note
1.83, which is the one kept, gives the same figures at the locked corners
within 0.1 mV (build/sim/merge_ota).

1.103 Output common mode at the supply after power-up (integrator_release, every corner)
----------------------------------------------------------------------------------------

integrator_release follows the modulator's start-up: the supply ramps
over 1 us, en rises at 1.5 us and rst_n 2.06 us later. With the CMFB of
notes 1.100 and 1.101 the largest output common-mode excursion from the
release through 20 periods reads 904.9, 818.1, 810.8 and 996.7 mV at tt,
ss_cold, ss_hot and ff_cold on the extraction (build/sim/rel_l_CORNER),
against the 100 mV of release_cm. Both integrators' outputs reach the
supply while still in reset and stay there for about 2.5 us. The OTA of
note 1.83 gives 84.2 mV at tt on the schematic, where the new one gives
904.3 mV (build/sim/rel_base_tt and build/sim/rel_ls_tt).

Two of the trial runs below were repeated with the inner nodes saved
(build/probe/pn and build/probe/po, tt, schematic). From power-down the
10 uA at ib alone slews ib and sourcegate from vdd into about 20 pF and
90 pF of PMOS gates, so one microsecond after en sourcegate is still at
1.51 V and the OTA is unbiased. While the CMFB is not yet working the
output common mode moves, Ci carries the move into the summing nodes,
and in reset those are tied to vcmi, whose divider has about 90 kOhm:
vcmi rose to 0.70 V at 3.0 us instead of 0.45 V, and the outputs went to
the supply before the release.

Five changes were simulated on the schematic at tt and none is kept. A
switch across the first stage's outputs in reset, for the differential
mode that reset leaves free, gave 904.3 mV (build/sim/rel_n_tt). A
0.25 pF start-up kick on en's rising edge, pulling ib and sourcegate down
for about 0.3 us, brought the bias up 0.5 us sooner and gave 905.6 mV
(build/sim/rel_o_tt). A vcmi divider of a tenth the resistance gave
904.3 mV (build/sim/rel_r_tt), so vcmi's impedance alone is not the
cause. The delayed part of the CMFB mirror does take part: with its
resistor shorted the figure is 503.6 mV (build/sim/rel_s_tt), and a
reset switch across it gave 511.1 mV but left 17.4 deg of common-mode
phase margin in the reset network (build/sim/rel_p_tt and
build/sim/cmfb_p_tt). The run without the delay, repeated with the inner
nodes saved (build/probe/ps), shows the rest. As the bias comes up, the
copy of the error tail starts to flow into cmfb through xmfixr as soon as
fixe clears vcm, about 0.4 us before the reference side's mirror has
charged edump, so for that time the diode carries close to 31 uA, the
loads pull the first stage down and the outputs run up to the supply
(3.0 to 3.5 us at tt). The OTA of note 1.83 has no such copy. The release
is not fixed. The copy and the mirror must start together, for example by
taking the copy through a node that charges with edump.

1.104 OTA1 hold margin at ff_cold_rc_high (ota_loop, crossed)
-------------------------------------------------------------

The resistors of this note went with the CMFB change, which was not kept
(note 1.108), and were not tried on the OTA of note 1.83.

OTA1's differential margin in the hold phase read 53.36 deg on the
extraction at ff_cold_rc_high (fast devices, high resistors and
capacitors, -40 C, 1.98 V; build/sim/cmfb_lxc_ff_cold_rc_high), 54.71 deg
before the CMFB change, against the 55 deg that phase_margin_hold asks at
the locked corners. In hold the feedback factor is near 1 and the loop
crosses near 100 MHz, and there the margin falls fast as the Miller zero
resistor grows, which it does at that corner. On the schematic the
margin there read 57.1 deg with 3 um resistors, 71.3 deg with 2.5 um
and 40.8 deg with 4 um (build/sim/rz_L_ff_cold_rc_high). The resistors
are now 2.5 um. On the extraction the hold margin reads 65.3 deg at
ff_cold_rc_high and 74.0 deg or more at the locked corners, the
integrate-phase margin 77.6 deg or more at every corner, and the steps
settle faster: the largest step in 36.9, 44.9, 58.3 and 34.1 ns and the
0.4 V step in 42.7, 52.6, 57.5 and 30.2 ns at tt, ss_cold, ss_hot and
ff_cold (build/sim/cmfb_qx_CORNER, build/sim/cmfb_qxc_CORNER and
build/sim/large_q_CORNER). DRC, LVS and the 30-sample settling of
integrator 1 pass (build/sim/int1_signoff_q).

1.105 Start-up of the CMFB's copy and delayed mirror (integrator_release, every corner)
---------------------------------------------------------------------------------------

The runs behind this note were made on the schematic, from the deck of
build/sim/rel_t150_tt with the OTA's netlist edited, and most of them
saved the inner nodes of OTA1 or OTA2 (build/probe/NAME). They show two
causes of the excursion of note 1.103.

The copy of the error tail and the reference side start at different
times. etail carries the sources and wells of both error devices and fixe
those of xmfixr alone, so with equal tail currents fixe rises about twice
as fast as etail. The copy also starts only when fixe clears vcm, while the
error tail's current flows to the sensing side as soon as etail clears the
sense node. Either one can lead, and while the other lags the diode
carries too much or too little current and the outputs run to a rail.

The delayed part of the mirror starts late. After power-down eslow starts
from 0 V, and the delayed part carries next to nothing until eslow is
within about 0.1 V of edump, which takes 1.5 to 2.5 us at tt. Until then
only the direct part, 0.75 of the reference side's current, takes current
out of cmfb. With the whole 12.8 uA error tail on the reference side it
takes out 9.6 uA against the copy's 12.8 uA, so the loop stays at its
limit and the outputs stay at vdd. The direct part must be the larger one,
whatever the start-up order.

The table gives release_cm at tt for each trial. The copy's gate resistor
works against the gate of xmfixe, about 10 pF. A mirror split of 1.25 and
0.75 means the direct and the delayed part, as a share of the reference
side's current.

=============================================================  ===========  ======================
Change                                                         release_cm   Run
=============================================================  ===========  ======================
Copy's gate through 150 kOhm from sourcegate                   439.8 mV     build/sim/rel_t150_tt
Copy's gate through 250 kOhm                                   507.2 mV     build/sim/rel_t250_tt
Copy's gate through 400 kOhm                                   575.6 mV     build/sim/rel_t400_tt
150 kOhm, mirror split 1.0 and 1.0                             506.8 mV     build/sim/rel_ta_tt
150 kOhm, mirror split 1.25 and 0.75                           562.4 mV     build/sim/rel_tb_tt
LVT 1/1 from edump to eslow, gate on cmfb                      898.3 mV     build/probe/clamp
Delay capacitor to cmfb in place of vss                        661.3 mV     build/probe/capc
Same, with the 150 kOhm gate resistor                          943.0 mV     build/probe/capc150
Delay capacitor half to cmfb, half to vss                      867.0 mV     build/probe/capsplit
Delay resistor 400 kOhm                                        899.9 mV     build/probe/s400
Same, with the 150 kOhm gate resistor                          424.5 mV     build/probe/s400f
Mirror split 1.25 and 0.75                                     271.4 mV     build/probe/f1
xmfixr two error devices wide                                  904.1 mV     build/probe/r2
Two wide, mirror split 1.0 and 1.0                             383.4 mV     build/probe/r2e
Two wide, split 1.0 and 1.0, delay resistor 400 kOhm           433.4 mV     build/probe/r2e4
Two wide, mirror split 1.25 and 0.75                           187.0 mV     build/probe/r2f
Two wide, split 1.25 and 0.75, delay resistor 400 kOhm         242.5 mV     build/probe/r2f400
Two wide, split 1.25 and 0.75, delay resistor 600 kOhm         216.4 mV     build/probe/r2f600
One and a half wide, mirror split 1.25 and 0.75                105.6 mV     build/probe/r15f
=============================================================  ===========  ======================

The last change, xmfixr at 480/1 with the mirror split 1.25 and 0.75, was
run through the sign-off command on the schematic at the four locked
corners (build/sim/rel_u_CORNER). release_cm reads 107.9, 509.5, 102.9 and
139.9 mV at tt, ss_cold, ss_hot and ff_cold, against 904.3 mV at tt before.
The split raises the CM loop's gain at its crossing by 1.67 times, and
pm_cm reads 59.2 and 52.9 deg at ss_cold and ss_hot with that change
(build/sim/ol_u_CORNER), and to 52.5 and 53.2 deg at tt and ff_cold with
xmfixr at 640/1 (build/sim/ol_r2f_CORNER), all on the schematic. OTA2's CM
margin in the reset network reads 52.0 deg at tt (build/sim/o2_u_tt). At
ff_cold the extraction has read 2.4 deg less pm_cm than the schematic
(build/sim/ol_base_ff_cold and build/sim/cmfb_qx_ff_cold), which would
leave about 50 deg against the 50 deg of phase_margin_cm. The change meets
release_cm at no corner, so it was not kept, and the OTA is as in notes
1.100 to 1.104. The start-up order of the copy depends on the width of
xmfixr, and the width that suits tt does not suit ss_cold (note 1.106),
so a fix that rests on that order alone is not robust.

1.106 OTA bias not up at the release at ss_cold (integrator_release, ss_cold)
-----------------------------------------------------------------------------

At ss_cold the release of reset comes before the OTAs' bias is up. With
the change of note 1.105 and OTA1's inner nodes saved (build/probe/u_ss,
schematic), sourcegate is still falling at the release (0.93 V at 3.5 us,
0.84 V at 4.5 us), edump reads only 0.12 V at 3.5 us, and the error tail
carries its current from about 3.75 us on. At the release OTA1's outputs
sit 150 mV above vcm and OTA2's 470 mV below it, and the largest
excursion, 509.5 mV, comes about 0.5 us after the release
(build/sim/rel_u_ss_cold). The OTA of note 1.83, without the copy and the
delayed mirror, reads 263.7 mV at ss_cold and 80.4 mV at ff_cold in the
same bench on the schematic (build/sim/rel_main_CORNER). Its OTA1 outputs
swing from about 300 mV above vcm around the release to 264 mV below it
0.2 us later, so
release_cm is missed at ss_cold by the earlier CMFB as well. The 2.06 us
from en to the release do not cover the bias start-up of note 1.103 at
ss_cold, and a change to the CMFB alone is not expected to meet
release_cm there. As a diagnostic, and not as a bench, the same deck with
the release 1 us later reads 218.4 mV with the change of note 1.105 and
820.3 mV with the extracted OTA of notes 1.100 to 1.104
(build/probe/late_u_ss and build/probe/late_l_ss). With the change, OTA1's outputs then fall
218 mV below vcm 0.14 us after the release and stay about 65 mV above it
for the next microsecond, while eslow catches up. Meeting release_cm at
ss_cold therefore needs a bias that comes up sooner from power-down, or a
reset that the modulator holds until the bias is up, as well as a CMFB
that starts with it. None of these has been tried.

1.107 Cascode gate step against the input range at ss_cold (ota_loop, locked corners)
-------------------------------------------------------------------------------------

input_cm_low misses at ss_cold (note 1.102) because the tail's cascode
has too little Vds there, while the tail's source device keeps 153 mV
above Vdsat with the inputs on vcmi (build/sim/icm_r30_ss_cold,
schematic). A shorter cascode resistor xrcasc moves headroom from the
source device to the cascode. At ss_cold on the schematic the low end
reads 22.2 mV with 24 kOhm, 48.7 mV with 20 kOhm and 55.3 mV with 19 kOhm
(build/sim/icm_rR_ss_cold). With 19 kOhm the source device keeps only
21.6, 29.7 and 16.3 mV above Vdsat at tt, ss_hot and ff_cold
(build/sim/icm_r19_CORNER), against the 50 mV of tail_headroom, because
the IR step does not follow the PMOS threshold across corners. The change
was not kept. A cascode gate step that follows the threshold, for example
one taken from a diode-connected PMOS, or a lower Vsg of the input pair at
the cold corners may share the headroom better. Neither has been tried.

1.108 CMFB with its error drains off cmfb not kept (integrator_release, ota_loop, every corner)
-----------------------------------------------------------------------------------------------

The error pair with its drains on LVT diodes, the copy of the error tail
and the delayed mirror (notes 1.100 and 1.101), with the 2.5 um Miller
zero resistors of note 1.104, met every OTA row on the extraction at the
locked corners and mended the common-mode error at fs_hot_low (0.96 mV)
and the hold margin at ff_cold_rc_high (65.3 deg). Its start-up drove
both integrators' outputs to the supply in reset at every corner, and
release_cm read 810 to 997 mV against 84.2 mV at tt for the OTA of note
1.83 (note 1.103). The trials of note 1.105 brought tt to 105.6 mV at
best, with the CM margins near their 50 deg limit and ss_cold still at
509.5 mV. A start-up that is worse at every locked corner weighs more
than the crossed corners it mends, so the OTA of note 1.83 is kept, drawn
as before. The common-mode error at fs_hot_low, the hold margin at
ff_cold_rc_high and the release at ss_cold stand in signoff/pending. The
benches of these notes (the error devices' margins and the input range in
ota_loop, OTA2's hold and reset margins in ota2_loop, and
integrator_release) are kept and read the OTA of note 1.83. ota_loop's
replicas of the error devices now take the drains of that OTA, cmfb and
edump, and on it the sensing device stands 348, 480, 207 and 518 mV
above Vdsat at tt, ss_cold, ss_hot and ff_cold (build/sim/merge_ota).

1.110 A phase edge crossed in one time step (modulator, tt and ff_cold)
-----------------------------------------------------------------------

In the ss_cold run of design note 1.68 one accepted step of 1.15 ns
crossed p2's rising edge, and in that step the high comparator's set-reset
latch went to its other state with its set, reset and hold inputs at 0 V.
The step control (trtol = 7, a 5 ns maximum step) lets the step grow while
the gap RC discharges smoothly, and the reader, the phase NAND and the
phase driver then switch inside one step. The 20-period runs of the lean
clock generator at tt (build/exp/e_base_tt, a copy of the bench's deck
with the phase lines and the latches' nodes saved) show the same: the
longest accepted step across p2's mid-rail crossing is 1.150 ns, and
across p1's 0.988 ns. At ff_cold the longest is 0.395 ns
(build/exp/e_base_ff).

The bench now has a source of its own, on a node that drives nothing,
whose corners are breakpoints every nanosecond from 3.5 to 9.5 ns after
each rising clk edge, the window in which the phases start. Copies of the
committed deck with the same nodes saved (build/exp/m_tt, m_ff, m_ss_cold
and m_ss_hot) put the phase starts, p1d and p2d included, 4.1 to 5.5 ns
after the clk edge at ff_cold, 5.6 to 7.1 ns at tt, 6.9 to 8.9 ns at
ss_cold and 7.0 to 9.4 ns at ss_hot. The crossed corners were not run. The
longest step across a mid-rail crossing of any phase line is 0.337 ns at
tt, 0.339 ns at ff_cold, 0.316 ns at ss_cold and 0.331 ns at ss_hot, and
none of the four runs has a late flip. At ss_cold the comparators' own
decisions still take steps of up to 0.95 ns, 3 to 8 ns after the falling
clk edge, while their inputs act on them. Breakpoints cost about five time
points each, so the window is kept to the phase starts: the phases end,
the strobe rises and the comparators decide within a few nanoseconds of a
clk edge, which the pin source already marks. The settings measured, with
their cost, are in the CPU time note, section 10.

1.111 Shorter cascades left the Newton failures at ff_cold (modulator, ff_cold)
-------------------------------------------------------------------------------

The lean clock generator (148 MOSFETs, each phase a three-input NAND on
its gap reader, two-stage delays to p1d and p2d, no p1_b or p2_b) did not
remove the extra Newton iterations at ff_cold. In 20-period runs side by
side it took 66239 iterations at ff_cold against 29588 at tt
(build/sim/t_lean_ff_cold and t_lean_tt), where the previous generator
took 61548 and 30135 (build/sim/t_base_ff and t_base_tt, run from a copy
of the previous commit). Breakpoints every 0.5 ns over the phase windows
and after the strobe (build/exp/e1_tt and e1_ff) brought the rejected
points at ff_cold down to those of tt (1292 against 1259), so the failed
solves are gone there, but ff_cold still took 4.4 iterations a point
against 3.5, and at tt the marks took 1.8 times the iterations of the
bench's settings (54382 against 29588). The aim of ff_cold within 1.25
times tt is not met. With the stepping kept (note 1.110) ff_cold takes
1.65 times the iterations of tt and 1.39 times its CPU (CPU time note,
section 10).

1.112 A breakpoint's time written twice (modulator, ff_cold)
------------------------------------------------------------

The first late-flip count stopped on the traces of build/exp/e1_ff with
"time is not a strictly increasing trace". Right after a breakpoint the
step is cut to a tenth and can be under 0.1 ps, and wrdata writes the time
to eight significant digits, 0.1 ps at 4 us, so two points carry one time.
The count now accepts equal times and fails only where time runs
backwards.

1.113 Codes of the whole run part from the trtol = 1 run (modulator, ss_cold)
-----------------------------------------------------------------------------

`make check-codes CORNER=ss_cold` (build/sim/check_codes_ss_cold) ran the
400-period modulator with the bench's steps and with trtol = 1. The codes
agree up to code 81 and differ at 94 of the 401 codes from code 82 on.
Up to there v1 of the two runs parts steadily, by about 0.01 mV a period
and 1.17 mV at code 82, and v2, which integrates it, by 14.6 mV. At code
82 v2 before the strobe read 0.1818 V in the bench's run and 0.1964 V in
the reference, on either side of q_high's threshold, so the two runs took
different decisions from then on. No bit changed after its code edge in
the bench's run (late_flips 0 over 401 codes), so the first difference
comes from the integrators' step error and not from a latch. The check
as written asks for equal codes over the whole run, which a loop whose
states part by a millivolt cannot give, and it stays failed. Comparing
only the codes before the first decision that falls within the two runs'
difference of v2 would test the latches alone; it has not been written.
The bench's run took 1084 s of CPU and the reference 2374 s, side by side.

The same check on the merged circuit of ccb7031, with the bit register and
383 periods (build/sim/check_codes_ss_cold, rerun), gave the same picture.
v1 of the two runs differs by 0.2 to 0.8 mV from code 8 on, integrator 2
integrates that difference, and v2 before the strobe is 0.2 mV apart at
code 12, 3.0 mV at code 40 and 12.2 mV at code 82, where it read
187.0 mV in the bench's run and 199.2 mV in the reference, either side of
q_high's threshold. The codes agree up to code 81 and 104 of the 384
differ. Neither run has a late flip (0 in each, counted from both runs'
traces with vensig.codes.late_flips). The bench's run took 1276 s of CPU
and the reference 2688 s, beside other simulations.
