.. ---------------------------------------------------------------------------
.. cpu_time.rst    CPU time of the sign-off runs
.. ---------------------------------------------------------------------------

================================
Vensig sign-off runs: CPU time
================================

1. Modulator run
================

The modulator bench simulates the whole modulator on transistors from a
supply ramp: 1 us of ramp, en at 1.5 us, rst_n released 2 us later, then
288 modulator periods, 60.1 us in all. Integrator 1 and the OTA of
integrator 2 are their extractions, every other block its schematic. The
run uses KLU, the default truncation-error bound (trtol = 7) and a 5 ns
maximum step, and saves only the nodes that the measurements read.

The first circuit ran with trtol = 1, because one accepted step could span
the strobe edge and the regeneration of its four-input latch, and the latch
then landed either way (design note 1.19). The quantizer now hands its
latch the sampled difference from a switched-capacitor front end, and the
first decision after a release is held at level 0 (notes 1.35 and 1.44), so
the default bound serves again.

2. Time-step check
==================

`make check-step CORNER=...` runs 20 periods with the bench's settings and
again with trtol = 1 and a 0.2 ns step, and compares the codes and v1 and v2
1 ns before each strobe (vensig/step_check.py). Both integrators are still
there; at the clk_bit edge phase 2 has begun and both move, so values read
at the edge depend on where the time points fall (at ff_cold v1 read there
differed by 0.36 mV at two edges and by under 0.1 mV at the rest). The table
gives the comparison for the circuit with the OTA in two fingers, from the
runs in build/sim/step_check_tt and, at ff_cold, the bench's run in
build/exp/run_ff_cold_fingers against build/sim/step_check_ff_cold/reference.

=========  ======================  ======================  ======================
Corner     Codes that differ (21)  v1 before the strobe    v2 before the strobe
=========  ======================  ======================  ======================
tt         0                       0.103 mV                0.410 mV
ff_cold    0                       0.101 mV                0.380 mV
=========  ======================  ======================  ======================

The codes agree. Both differences grow steadily through the run, v1 by
about 0.005 mV and v2 by about 0.02 mV a period, so the 0.1 mV that the
check asks for is missed after 20 periods; this stands in signoff/pending.
With the OTA in four fingers the same check gave 0.06 mV and 0.28 mV at tt
and 0.11 mV and 0.73 mV at ff_cold, v1 then read at the edge. A reference at
trtol = 1 with a 1 ns step was no better than the bench's own settings:
over seven periods at ff_cold it was 0.29 mV off the 0.2 ns run in v1, where
the bench's settings were 0.05 mV off (design note 1.45).

3. Timing runs
==============

Each figure below is the CPU time of one ngspice run on one thread, on a
machine that other simulations shared, so runs are compared only with runs
made beside them. The first pair of rows was run side by side on the first
circuit, for six periods at tt; the others are 20-period runs
(`make time-modulator`, VENSIG_PERIODS=20) with the extrapolation to 288
periods that the bench prints.

=========================================  =========  =====  ===========  ===========
Circuit and settings                       Corner     Runs   CPU (s)      288 periods
=========================================  =========  =====  ===========  ===========
first circuit, trtol 1, 5 ns               tt         6 p    64.7
first circuit, trtol 7, 5 ns               tt         6 p    32.2
first circuit, trtol 1, 5 ns               tt         20 p   154.8        20.0 min
first circuit, trtol 7, 5 ns               tt         20 p   60.1         7.8 min
first circuit, trtol 7, 5 ns               ff_cold    20 p   116.4        15.0 min
drawn OTA, trtol 7, 5 ns                   tt         20 p   71.5         9.2 min
drawn OTA, trtol 7, 5 ns                   ff_cold    20 p   130.4        16.8 min
drawn OTA, trtol 1, 0.2 ns                 tt         20 p   372.1        48.0 min
=========================================  =========  =====  ===========  ===========

The default bound halves the CPU time of the same circuit. The machine was
about 2.5 times slower under this load than in the runs of the first
circuit recorded earlier (59.6 s at tt for 20 periods with trtol = 1), so
the absolute figures above hold for a loaded machine of this kind.

A second set was run side by side on the present circuit, four runs at a
time on an otherwise idle machine: both OTAs from their schematics, both
from the extraction with the OTA in four fingers, and, a little later and
beside other work, with the OTA in two fingers (design note 1.53).

=========================================  =========  =====  ===========  ===========
Circuit and settings                       Corner     Runs   CPU (s)      288 periods
=========================================  =========  =====  ===========  ===========
OTAs from the schematic                    tt         20 p   87.1         11.2 min
OTAs from the schematic                    ff_cold    20 p   169.6        21.9 min
OTAs extracted, four fingers               tt         20 p   171.1        22.1 min
OTAs extracted, four fingers               ff_cold    20 p   335.2        43.3 min
OTAs extracted, two fingers                tt         20 p   121.5        15.7 min
OTAs extracted, two fingers                ff_cold    20 p   235.2        30.3 min
=========================================  =========  =====  ===========  ===========

The OTA was then resized for the largest step (design notes 1.50 to 1.52,
91 transistors drawn) and the clock generator's gap delays changed (note
1.55). The same pair of runs on that circuit, side by side beside other
simulations, took 140.2 s at tt and 267.2 s at ff_cold (34.5 minutes
extrapolated to 288 periods).

Three more settings were timed on six-period runs with the OTAs from their
schematics (ngspice's own analysis time, start-up included) and none is
used. Gear integration took 65.5 s at tt and 93.4 s at ff_cold against 56.7
s and 85.3 s, with twice the rejected time points. reltol = 2e-3 took 38.1 s
and 69.0 s but doubles the tolerance to which the integrators' charge is
kept. Device bypass took 31.0 s and 45.3 s, but the integrators drifted
from the reference by up to 8 mV in 20 periods (design note 1.54).

At ff_cold each period takes about twice the time points and Newton
iterations of tt (7 iterations a time point against 5). The extra points
fall 3 to 6 ns after each rising clk edge, where the clock generator's
delay chains and non-overlap gates switch with faster edges. Section 7
gives the cause.

4. Sign-off runs and time-outs
==============================

The figures below come from the run of `.ci/run` on a clean clone of
commit cb20be0 with an empty HOME, started at 14:34 UTC, which ran
signoff/vensig.toml on all eight cores and signoff/integrator1.toml on two
beside it. The modulator runs are the CPU times that the bench prints, the
others are read from the run folders' times.

====================  ======================================  ========
Bench                 CPU time a run under that load          Time-out
====================  ======================================  ========
modulator             25.0 to 27.6 min, ff_cold 57.8 min      180 min
quantizer_threshold   about 4 to 6.5 min                      40 min
clock_phases          about 5 min                             30 min
every other bench     under 2 min                             30 min
====================  ======================================  ========

Each time-out is at least three times the longest run measured under that
load, since a machine of the same kind ran the same modulator run 2.5
times slower. The modulator's 180 minutes lie beyond the 120 minutes that
a CI run is given, so on such a machine the CI run itself would end first.

5. Whole CI run
===============

That run gave SIGNOFF PASS for signoff/integrator1.toml after about 15
minutes and SIGNOFF OPEN for signoff/vensig.toml, every failing item in
signoff/pending, and `.ci/run` ended after 62 minutes. The ff_cold
modulator run lasted about 61 of them, and the other benches, which filled
the remaining cores, ended a few minutes before it. The CI time
asked for, 25 minutes, is missed by a factor of 2.5, and a machine 2.5
times slower would not finish within the 120 minutes of a CI run. This
stands in signoff/pending.

The attempts so far, each recorded above or in the design notes: the
default truncation-error bound (half the CPU of trtol = 1), the OTA drawn
in two fingers (30% off the modulator run), a threshold search of 39
decisions instead of 49 (21% off that bench), and three simulator settings
that were not kept (Gear integration was slower, device bypass and a
looser reltol lost the integrators' accuracy). The OTA's larger second
stage and the clock generator's new gap delays then added about 15% to
the modulator run. The ff_cold run costs twice the others because the
clock generator's edges there need twice the Newton iterations, and it
holds the CI run's length.

6. Threshold bench
==================

The threshold bench simulates 39 decisions in 7.86 us, where it simulated
49 in 10.1 us, and its search keeps its state on behavioural
sample-and-hold capacitors (design notes 1.43 and 1.59). The table gives
one run of each bench at ss_cold with no mismatch, side by side on a
lightly loaded machine, from the decks of build/sim/base_ss_cold and
build/sim/thr_corners (runs build/sim/cpu_old and build/sim/cpu_new). CPU
is ngspice's own analysis time.

==========================  =========  =========  ===========  ========
Bench                       Decisions  Simulated  Time points  CPU (s)
==========================  =========  =========  ===========  ========
relative search             49         10.1 us    13962        271.6
measured search             39         7.86 us    10866        215.2
==========================  =========  =========  ===========  ========

The run is 21% shorter in CPU. Per simulated microsecond the new bench
costs about 8% more, which is the search state's behavioural sources. The
30 samples at ss_cold and the run with no mismatch took 6783 s of CPU in
all, about 219 s a run, two at a time (build/sim/threshold_samples).

The bit register (design note 1.91) adds 30 transistors and 154 circuit
equations to the threshold bench, and the run now lasts 7.95 us, through
the phase 2 after the last decision. The decks of commit c3663ac and of
the registered circuit with the wider gate reset (design note 1.92), both
at ss_cold with no mismatch, were run side by side twice on a machine
that other jobs kept loaded (build/sim/cpu_old2 and build/sim/cpu_new2,
then the same decks in build/sim/cpu_old2b and build/sim/cpu_new2b).

==========================  =========  =========  ===========  ============
Deck                        Equations  Simulated  Time points  CPU (s)
==========================  =========  =========  ===========  ============
c3663ac                     2937       7.86 us    10940        119.7, 108.6
bit register                3091       7.95 us    11172        145.4, 128.4
==========================  =========  =========  ===========  ============

The time points and the Newton iterations (50265 and 51307) grow by about
2%, and the CPU by 18% to 21%. Each iteration costs more than the 5% of
added equations accounts for, and that cost was not split further. The
bench is therefore slower than before, and no shorter run that measures
the same has been found yet.


7. Newton failures at ff_cold
=============================

The clock generator alone costs twice as much at ff_cold as at the other
corners, as the modulator does. Its schematic was run with the loads of the
clock_phases bench and 150 fF on strobe, clk at 10.24 MHz, en high and
rst_n released as in the modulator bench, for 41 clk periods after the
release, with the bench's settings (trtol = 7, a 5 ns maximum step, KLU).
The decks take their headers from the modulator runs and lie in
build/sim/clock_cpu, one folder a run. The ss_cold header was written in
the same form from the kit's ss, res_high and cap_high sections. The table
gives ngspice's own statistics.

============  ======================  ============  ==========  ========  ========
Run folder    Models and conditions   Analysis (s)  Iterations  Accepted  Rejected
============  ======================  ============  ==========  ========  ========
cg_tt         tt, 1.8 V, 27 C         30.8          25160       5187      1150
cg_ss_cold    ss, 1.62 V, -40 C       28.5          26073       5293      1083
cg_ff_cold    ff, 1.98 V, -40 C       58.2          49375       6240      1342
e_ff27        ff, 1.98 V, 27 C        28.4          26883       5346      1173
e_ttcold      tt, 1.8 V, -40 C        38.8          36852       5648      1238
============  ======================  ============  ==========  ========  ========

Only fast devices at -40 C need the extra iterations. The ff models at 27 C
cost no more than tt, and the tt models at -40 C take about half the
excess. The modulator behaves the same way. The 20-period timing runs of
the bench, side by side, printed 178.5 s at tt and 350.3 s at ff_cold
(build/sim/fft_base_tt and build/sim/fft_base_ff), and copies of their
decks rerun side by side with ngspice's statistics (mod_tt and mod_ff) took
30015 iterations over 5654 accepted points at tt and 62050 over 7078 at
ff_cold.

The iterations of each time point were read by stopping the clock
generator's run after every accepted point, for about 700 points after the
release (pp_tt and pp_ff_cold). At tt the points took 5.3 iterations on
average and none took more than 31. At ff_cold all points but six in each
modulator period took the same 5.3 on average, while those six took 113 to
224 iterations each, about 1000 a period and 46% of the iterations over
those points. On each of them the Newton solve of a longer step failed once
or twice and the step was cut by eight. ngspice raises any transient
iteration limit below 100 to 100, so itl4 = 10 and itl4 = 30 gave identical
runs, and every failure costs 100 iterations. The table lists the six
points by their time after the rising clk edge.

=================  ==================  ===============  ==========================================
Rising clk edge    Point after (ns)    Iterations       Switching that the failed step reached
=================  ==================  ===============  ==========================================
div falls          0.62                224              strobe falls, phase 1 ends
div falls          3.44, 4.24          123, 211         gap1 reader fires, phase 2 starts
div rises          4.01, 4.42, 4.77    209, 113, 116    gap2 reader fires, phase 1 starts
=================  ==================  ===============  ==========================================

The modulator shows the same failures. Its 20-period decks, stopped in the
same way for about 500 points (ppmod_tt and ppmod_ff), took 5.8 iterations
a point at tt with none above 37. At ff_cold they took the same 5.8 except
at seven points a period, which took 106 to 214 iterations each, 43% of the
iterations over those points. Most of them fall where the clock generator
alone fails, at the strobe's fall and at the start of each phase. The
others fall 1.6 to 1.9 ns after the rising clk edge, as a phase family
ends, and 1 to 2.5 ns after the falling clk edge, where the strobe rises
and the comparators decide.

The failed steps are those that reach into one of the clock generator's
switching cascades. At tt the same cascade is crossed by one converged step
of 1 ns (cg_tt, 5.0 to 6.0 ns after the edge), after which the nodes held
at a rail alternate from point to point by up to some tens of millivolts,
as the trapezoidal rule does after a step over a fast edge. Gear
integration, which damps such alternation, shows the same excess, so the
alternation is not the cause. With breakpoints every 0.5 ns from 2.5 to 6
ns after each rising clk edge, set by a source outside the circuit, the
steps near the gap readers stay short and the five failures there
disappear, leaving only the one at the strobe's fall (e_bp_ff_cold,
wh_e_bp). Without the strobe generator and the reset synchronizer the
failure at the strobe's fall disappears, and four failures a period remain
near the gap readers (c_syncstrobe, wh_c_syncstrobe).

The excess remains when the parts of the gap delay are replaced one at a
time on the copy, so no single device of the delay causes it. The table
gives the iterations of each copy at ff_cold, against 49375 for the circuit
and 51221 for the copy without the strobe generator and the reset
synchronizer.

======================================================  ==============  ==========
Copy at ff_cold                                         Run folder      Iterations
======================================================  ==============  ==========
standard-threshold devices in the gap readers           e_nolvt         54047
ideal resistor and capacitor in the gap delays          e_idealrc       49879
behavioural gap readers                                 e_bread         57105
no strobe generator or reset synchronizer               c_syncstrobe    51221
as c_syncstrobe, behavioural drivers of the gap RC      c_gapa          50094
20 fF added at gap1_a and gap2_a                        e_capa          47553
======================================================  ==============  ==========

None of the simulator settings that were run on the copy removes them,
looser ones included. The next table gives them.

======================================================  ==============  ==========  ==========
Setting on the copy                                     Run folders     ff_cold     tt
======================================================  ==============  ==========  ==========
bench's settings                                        cg_*            49375       25160
Sparse 1.3 in place of KLU                              e_sparse*       49656       25088
gmin = 1e-11                                            e_gmin          49814
abstol = 1e-10                                          e_abstol        50055
itl4 = 10 or 30                                         e_itl4_*        49375
xmu = 0.45                                              e_xmu           62783
Gear integration                                        e_gear_*        68896       43125
1 ns maximum step                                       e_tmax1_*       62792       40171
rshunt = 1e12                                           e_rsh12         49602
rshunt = 1e8                                            e_rsh8          42898
cshunt = 1 fF                                           e_csh15         44998
breakpoints from 2.5 to 6 ns in 0.5 ns steps            e_bp_*          38995       32182
breakpoints at 3.2, 4.2, 53.0 and 54.0 ns               e_bp2_*         40531       27272
======================================================  ==============  ==========  ==========

The shunt settings add a resistor or capacitor at every node, which changes
the circuit, and they remove little. The breakpoints add time points in
every clk period at every corner, so they cost more at tt than they save at
ff_cold. In the modulator's 20-period runs, side by side, the first set
took ff_cold from 337.4 s to 285.9 s and tt from 168.1 s to 214.9 s
(mod_bp_ff and mod_bp_tt), so it was not kept and its time-step check was
not run. The ff_cold run still costs twice the others, and its cause lies
in the Newton solves at the clock generator's cascades rather than in any
setting of the bench.

8. Run of 400 periods with the decimator
========================================

The modulator run now lasts 400 periods, so that the decimator, which runs
in Icarus through d_cosim beside the transient, delivers its first full
word, and it runs the model's block simulations (ota_loop,
integrator_step, integrator_large, quantizer_threshold and the noise deck)
beside the transient in two more ngspice processes. ngspice drops trtol to
1 once XSPICE devices are present, and the bench keeps its own bound with
xtrtol (design note 1.66). The 20-period timing runs with the decimator,
side by side on a machine that other simulations shared
(build/sim/time_cosim_tt and build/sim/time_cosim_ff_cold), took the CPU
below.

=========  ===========  ==============================
Corner     CPU (s)      Extrapolated to 400 periods
=========  ===========  ==============================
tt         174.5        30.7 min
ff_cold    343.9        60.5 min
=========  ===========  ==============================

The whole 400-period runs at tt took 2480 s and 2307 s of transient CPU on
the extraction (build/sim/full_tt and build/sim/full2_tt), and 1652 s and
1673 s on the schematic (build/sim/state_ci1_nominal and
build/sim/state_ci1), each beside other simulations. The modulator bench's
time-out is 240 minutes, three times the 80 minutes that the ff_cold run
is expected to take under the load of a whole sign-off run (57.8 minutes
for 288 periods in the run of section 4).

9. Sign-off run of f4a1c3a
==========================

The figures below come from the run of `.ci/run` on a clean clone of
commit f4a1c3a with an empty HOME, started at 20:40 UTC, which ran
signoff/vensig.toml on all eight cores and signoff/integrator1.toml on two
beside it. The modulator runs are the transient's own CPU that the bench
prints, the flow the time that it prints, and the sndr runs the time
between a run folder's first and last file.

====================  ======================================  ========
Bench                 Time a run under that load              Time-out
====================  ======================================  ========
modulator             2416 to 2679 s of CPU, ff_cold 5008 s   300 min
                      (ff_cold 96 min from start to end)
sndr                  12 to 23 min (ff_cold the longest)      70 min
flow                  7.8 min on two cores                    60 min
====================  ======================================  ========

The time-outs of the modulator and sndr benches were raised after this run
to three times its longest runs. The whole run took 110 minutes, set by
the ff_cold modulator run, against the 30 minutes asked of it; this stands
in signoff/pending.

10. Time-step marks and the lean clock generator
================================================

The clock generator now holds 148 MOSFETs in place of 176 (design note
1.111), and the modulator bench marks the window in which the phases start
with breakpoints from a source outside the circuit (design note 1.110).
Each setting below was run for 20 periods at tt and ff_cold side by side,
one thread each, on a machine that other simulations shared. The first two
rows are the bench's own runs, the previous generator's from a copy of the
previous commit. The others are copies of the lean generator's decks in
build/exp, with the phase lines and the quantizer latches' nodes saved, and
the last row is the bench as committed, from the runs of its time-step
check. The figures are ngspice's own statistics of the transient.

==============================================  =======  ==========  ========  ========  ============
Circuit and settings                            Corner   Iterations  Accepted  Rejected  Analysis (s)
==============================================  =======  ==========  ========  ========  ============
previous generator, trtol 7, 5 ns               tt       30135       5675      1228      56.8
(t_base_tt, t_base_ff)                          ff_cold  61548       7085      1630      115.5
lean generator, trtol 7, 5 ns                   tt       29588       5593      1264      79.6
(t_lean_tt, t_lean_ff_cold)                     ff_cold  66239       6948      1568      135.1
Gear integration (x1)                           tt       47877       8617      2790      110.2
                                                ff_cold  81311       9824      3041      176.8
marks every 0.5 ns, 0.5-10 ns after each        tt       54382       15761     1259      107.0
rising clk edge and 0.2-7.2 ns after each       ff_cold  72281       16303     1292      131.9
falling one (e1)
marks every 1 ns, 2-9 ns after each rising      tt       39844       9680      1251      89.5
clk edge and 0.7-4.7 ns after each falling      ff_cold  61958       10218     1580      128.7
one (x2)
marks every 1 ns, 3.5-8.5 ns (x4)               tt       34932       7587      1353      69.1
                                                ff_cold  59491       8306      1428      122.2
as x4 with a 10 ns maximum step (x5)            tt       33525       6947      1302      67.2
                                                ff_cold  62485       7886      1552      126.6
marks every 1 ns, 3.5-9.5 ns, as committed      tt       35379       7841      1326      57.5
(step_check_tt, step_check_ff_cold)             ff_cold  58464       8533      1414      88.8
==============================================  =======  ==========  ========  ========  ============

A breakpoint costs about five time points, since ngspice cuts the step
after it to a tenth and starts again at first order. Marks every 0.5 ns
remove the failed Newton solves at ff_cold, whose rejected points fall to
those of tt, but nearly triple the points. Gear integration keeps every step
across a phase edge under 0.37 ns, but costs 35% more iterations than the
marks kept at tt and 39% more at ff_cold. A 10 ns maximum step saves 4%
at tt and costs 5% at ff_cold.

The bench as committed was then timed beside the previous commit's bench,
one corner at a time, two runs side by side (build/sim/s_base_tt and
s_marks_tt, then s_base_ff_cold and s_marks_ff_cold). The table gives the
CPU time that the bench prints.

=========  =====================  ==================  ======================
Corner     Previous commit (s)    As committed (s)    Iterations, committed
                                                      against previous
=========  =====================  ==================  ======================
tt         64.8                   72.9                35379 against 30135
ff_cold    112.0                  101.3               58464 against 61548
=========  =====================  ==================  ======================

The tt run costs 12% more CPU than before, so the whole tt run is dearer
than it was, and ff_cold costs 10% less. ff_cold takes 1.39 times the CPU
of tt and 1.65 times its iterations, against 1.73 and 2.04 before, so the
aim of 1.25 is missed.

The time-step check (`make check-step`) of the bench as committed found no
code differing from the reference at tt or ff_cold. v1 and v2 before the
strobe differ by 0.730 mV and 0.769 mV at tt (build/sim/step_check_tt) and
by 0.630 mV and 0.350 mV at ff_cold (build/sim/step_check_ff_cold). The
previous generator under the same check at tt, run from the copy of the
previous commit (build/sim/t_base_tt against build/sim/t_base_ref_tt),
gave 0.712 mV and 0.384 mV. v1 differs most in the period after each code
+1 and comes back within a few periods, while v2's difference grows by
about 0.04 mV a period, twice as fast as with the previous generator. The
0.1 mV of the check is missed, as it was before.

11. Sign-off run of ccb7031
===========================

The figures below come from the run of `.ci/run` on a clean clone of commit
ccb7031 with an empty HOME, started at 05:17 UTC on an 8-core machine,
which ran signoff/vensig.toml on all eight cores and
signoff/integrator1.toml on two beside it. It took 48 minutes, against 45
minutes asked of it and the 30 that the specification aims at, and the
ff_cold modulator run set its length. This stands in signoff/pending
(ci_time).

The machine's speed is stated by a 20-period tt timing run of commit
c3663ac made on it the same day (/work/timing/c3663ac_tt, outside the
project), which took 51.6 s of CPU with a few other simulations running
beside it. The same run took 84 s on the machine of the review of the
built design, so this machine is about 1.6 times faster.

The run's cost was cut in five ways since c3663ac. The modulator runs at
+0.25 FS last 383 periods, enough for the decimator's third word, in place
of 400. The transfer runs at -0.5 and 0 FS last 287 periods, enough for
codes 32 to 287, and run neither the model's block simulations nor its
comparison, which no row reads there. The model's threshold search ends
after its middle common-mode block, the only one that it reads (4.05 us in
place of 7.95 us), in the modulator bench and in the sndr bench alike.
The planted fault of the small loads is judged on flicker_noise, which the
integrator_noise bench prints in a few seconds a corner, where it reran the
sndr bench. The clock generator holds 148 MOSFETs in place of 176 (section
10). The sndr runs fell from 12 to 23 minutes to 4 to 6 minutes.

The modulator runs printed the transient CPU below. Each ran beside the
model's block simulations and the rest of the sign-off, with more
processes than cores for most of the run, so the CPU of a run is about
twice what the same run takes alone.

=========  ======  =======  =====================
Corner     xin     Periods  Transient CPU (s)
=========  ======  =======  =====================
tt         +0.25   383      1530
ss_cold    +0.25   383      1639
ss_hot     +0.25   383      1458
ff_cold    +0.25   383      2560
tt         0       287      1123
tt         -0.5    287      1144
=========  ======  =======  =====================

ff_cold cost 1.67 times tt in that run, against 1.39 in the 20-period runs
side by side of section 10, so the aim of 1.25 is missed
(signoff/pending, newton_ff_cold).

A second run of `.ci/run` on a clean clone of commit 1262d44, whose
circuits and benches are those of ccb7031, started at 06:50 UTC on the
same machine and took 37 minutes, with the same verdicts. Its modulator
runs took 1072, 1130, 1049 and 1979 s of transient CPU at tt, ss_cold,
ss_hot and ff_cold, and 815 and 803 s at 0 and -0.5 FS, so ff_cold cost
1.85 times tt there. The two runs show how much a run's time depends on
the machine's load.

The time-outs are three times the longest runs of this run: 145 minutes
for the modulator bench (47.4 minutes), 18 minutes for the sndr bench (5.8)
and for the threshold search (5.7). The flow keeps three times the 7.8
minutes of section 9, 24 minutes.

The table below lists every item of the run, read from its run folders
by `python -m vensig.run_times build/signoff/vensig build/signoff/integrator1`
and copied here unchanged. An item's time is the span from the first file
written in its folder to the last, in seconds, so it holds the item's wait
for the tool's own steps as well as its simulation. A fault's copy counts
through its runs only. The items add up to 21,294 s, about 5.9 hours of
run time, and the longest is the ff_cold modulator run, 2,842 s from start
to end. The 34 threshold searches took 5,936 s, the six modulator runs
10,542 s, and the four sndr runs 1,059 s.

::

    vensig/cells/integrator1                                                     6.7
    vensig/cells/ota                                                             6.0
    vensig/faults/cmfb_without_sense_cap/run/cells/ota                           5.4
    vensig/faults/cmfb_without_sense_cap/run/spec/ota_loop/ff_cold               4.3
    vensig/faults/cmfb_without_sense_cap/run/spec/ota_loop/ss_cold               4.0
    vensig/faults/cmfb_without_sense_cap/run/spec/ota_loop/ss_hot                3.0
    vensig/faults/cmfb_without_sense_cap/run/spec/ota_loop/tt                    2.9
    vensig/faults/decimator_22_bit_sum/run/spec/decimator/tt                     3.5
    vensig/faults/small_load_devices/run/cells/ota                               6.1
    vensig/faults/small_load_devices/run/spec/integrator_noise/ff_cold           2.4
    vensig/faults/small_load_devices/run/spec/integrator_noise/ss_cold           3.2
    vensig/faults/small_load_devices/run/spec/integrator_noise/ss_hot            1.5
    vensig/faults/small_load_devices/run/spec/integrator_noise/tt                3.4
    vensig/faults/tgate_standard_pmos/run/spec/tgate_ron/ff_cold                 0.6
    vensig/faults/tgate_standard_pmos/run/spec/tgate_ron/ss_cold                 0.5
    vensig/faults/tgate_standard_pmos/run/spec/tgate_ron/ss_hot                  0.4
    vensig/faults/tgate_standard_pmos/run/spec/tgate_ron/tt                      0.4
    vensig/spec/clock_phases/ff_cold                                           212.3
    vensig/spec/clock_phases/ss_cold                                           210.5
    vensig/spec/clock_phases/ss_hot                                            196.2
    vensig/spec/clock_phases/tt                                                196.1
    vensig/spec/decimator/tt                                                     3.1
    vensig/spec/flow/tt                                                        320.1
    vensig/spec/integrator_large/ff_cold                                        29.8
    vensig/spec/integrator_large/ss_cold                                        16.2
    vensig/spec/integrator_large/ss_hot                                         14.9
    vensig/spec/integrator_large/tt                                             15.7
    vensig/spec/integrator_noise/ff_cold                                         2.7
    vensig/spec/integrator_noise/ss_cold                                         2.0
    vensig/spec/integrator_noise/ss_hot                                          1.6
    vensig/spec/integrator_noise/tt                                              2.0
    vensig/spec/integrator_release/ff_cold                                     132.0
    vensig/spec/integrator_release/ss_cold                                      94.0
    vensig/spec/integrator_release/ss_hot                                       92.4
    vensig/spec/integrator_release/tt                                           86.7
    vensig/spec/integrator_step/ss_cold_sample_1                                26.8
    vensig/spec/integrator_step/ss_cold_sample_10                               26.6
    vensig/spec/integrator_step/ss_cold_sample_11                               23.5
    vensig/spec/integrator_step/ss_cold_sample_12                               22.7
    vensig/spec/integrator_step/ss_cold_sample_13                               22.0
    vensig/spec/integrator_step/ss_cold_sample_14                               20.3
    vensig/spec/integrator_step/ss_cold_sample_15                               14.8
    vensig/spec/integrator_step/ss_cold_sample_16                               19.8
    vensig/spec/integrator_step/ss_cold_sample_17                               20.1
    vensig/spec/integrator_step/ss_cold_sample_18                               20.9
    vensig/spec/integrator_step/ss_cold_sample_19                               21.6
    vensig/spec/integrator_step/ss_cold_sample_2                                19.9
    vensig/spec/integrator_step/ss_cold_sample_20                               16.8
    vensig/spec/integrator_step/ss_cold_sample_21                               20.4
    vensig/spec/integrator_step/ss_cold_sample_22                               20.2
    vensig/spec/integrator_step/ss_cold_sample_23                               19.5
    vensig/spec/integrator_step/ss_cold_sample_24                               19.2
    vensig/spec/integrator_step/ss_cold_sample_25                               21.6
    vensig/spec/integrator_step/ss_cold_sample_26                               20.7
    vensig/spec/integrator_step/ss_cold_sample_27                               25.0
    vensig/spec/integrator_step/ss_cold_sample_28                               24.1
    vensig/spec/integrator_step/ss_cold_sample_29                               24.0
    vensig/spec/integrator_step/ss_cold_sample_3                                18.4
    vensig/spec/integrator_step/ss_cold_sample_30                               23.7
    vensig/spec/integrator_step/ss_cold_sample_4                                21.2
    vensig/spec/integrator_step/ss_cold_sample_5                                27.2
    vensig/spec/integrator_step/ss_cold_sample_6                                37.1
    vensig/spec/integrator_step/ss_cold_sample_7                                25.5
    vensig/spec/integrator_step/ss_cold_sample_8                                19.3
    vensig/spec/integrator_step/ss_cold_sample_9                                32.6
    vensig/spec/modulator/ff_cold_xin_0.25                                    2841.6
    vensig/spec/modulator/ss_cold_xin_0.25                                    1858.2
    vensig/spec/modulator/ss_hot_xin_0.25                                     1669.7
    vensig/spec/modulator/tt_xin_-0.5                                         1221.0
    vensig/spec/modulator/tt_xin_0.0                                          1211.2
    vensig/spec/modulator/tt_xin_0.25                                         1739.9
    vensig/spec/ota2_loop/ff_cold                                               14.2
    vensig/spec/ota2_loop/ss_cold                                               12.0
    vensig/spec/ota2_loop/ss_hot                                                11.2
    vensig/spec/ota2_loop/tt                                                    12.0
    vensig/spec/ota_loop/ff_cold                                                 4.2
    vensig/spec/ota_loop/ss_cold                                                 3.7
    vensig/spec/ota_loop/ss_cold_sample_1                                        7.6
    vensig/spec/ota_loop/ss_cold_sample_10                                       7.9
    vensig/spec/ota_loop/ss_cold_sample_11                                       8.0
    vensig/spec/ota_loop/ss_cold_sample_12                                       6.7
    vensig/spec/ota_loop/ss_cold_sample_13                                       6.1
    vensig/spec/ota_loop/ss_cold_sample_14                                       3.8
    vensig/spec/ota_loop/ss_cold_sample_15                                       3.2
    vensig/spec/ota_loop/ss_cold_sample_16                                       4.8
    vensig/spec/ota_loop/ss_cold_sample_17                                       6.3
    vensig/spec/ota_loop/ss_cold_sample_18                                       4.1
    vensig/spec/ota_loop/ss_cold_sample_19                                       4.2
    vensig/spec/ota_loop/ss_cold_sample_2                                        7.4
    vensig/spec/ota_loop/ss_cold_sample_20                                       6.4
    vensig/spec/ota_loop/ss_cold_sample_21                                       3.2
    vensig/spec/ota_loop/ss_cold_sample_22                                       4.2
    vensig/spec/ota_loop/ss_cold_sample_23                                       4.1
    vensig/spec/ota_loop/ss_cold_sample_24                                       3.9
    vensig/spec/ota_loop/ss_cold_sample_25                                       3.5
    vensig/spec/ota_loop/ss_cold_sample_26                                       5.8
    vensig/spec/ota_loop/ss_cold_sample_27                                       3.3
    vensig/spec/ota_loop/ss_cold_sample_28                                       4.0
    vensig/spec/ota_loop/ss_cold_sample_29                                       5.2
    vensig/spec/ota_loop/ss_cold_sample_3                                        4.7
    vensig/spec/ota_loop/ss_cold_sample_30                                       5.0
    vensig/spec/ota_loop/ss_cold_sample_4                                        7.8
    vensig/spec/ota_loop/ss_cold_sample_5                                        4.7
    vensig/spec/ota_loop/ss_cold_sample_6                                        5.2
    vensig/spec/ota_loop/ss_cold_sample_7                                        4.9
    vensig/spec/ota_loop/ss_cold_sample_8                                        4.0
    vensig/spec/ota_loop/ss_cold_sample_9                                        4.8
    vensig/spec/ota_loop/ss_hot                                                  2.4
    vensig/spec/ota_loop/tt                                                      3.5
    vensig/spec/power_down/ff_cold                                              24.0
    vensig/spec/power_down/ss_cold                                              20.6
    vensig/spec/power_down/ss_hot                                               20.6
    vensig/spec/power_down/tt                                                   20.8
    vensig/spec/quantizer_threshold/ff_cold                                    339.7
    vensig/spec/quantizer_threshold/ss_cold                                    187.1
    vensig/spec/quantizer_threshold/ss_cold_sample_1                           145.3
    vensig/spec/quantizer_threshold/ss_cold_sample_10                          134.7
    vensig/spec/quantizer_threshold/ss_cold_sample_11                          161.3
    vensig/spec/quantizer_threshold/ss_cold_sample_12                          139.6
    vensig/spec/quantizer_threshold/ss_cold_sample_13                          134.9
    vensig/spec/quantizer_threshold/ss_cold_sample_14                          163.7
    vensig/spec/quantizer_threshold/ss_cold_sample_15                          172.3
    vensig/spec/quantizer_threshold/ss_cold_sample_16                          202.8
    vensig/spec/quantizer_threshold/ss_cold_sample_17                          209.8
    vensig/spec/quantizer_threshold/ss_cold_sample_18                          193.9
    vensig/spec/quantizer_threshold/ss_cold_sample_19                          186.4
    vensig/spec/quantizer_threshold/ss_cold_sample_2                           162.3
    vensig/spec/quantizer_threshold/ss_cold_sample_20                          191.9
    vensig/spec/quantizer_threshold/ss_cold_sample_21                          203.9
    vensig/spec/quantizer_threshold/ss_cold_sample_22                          167.5
    vensig/spec/quantizer_threshold/ss_cold_sample_23                          170.7
    vensig/spec/quantizer_threshold/ss_cold_sample_24                          158.8
    vensig/spec/quantizer_threshold/ss_cold_sample_25                          159.4
    vensig/spec/quantizer_threshold/ss_cold_sample_26                          155.4
    vensig/spec/quantizer_threshold/ss_cold_sample_27                          153.8
    vensig/spec/quantizer_threshold/ss_cold_sample_28                          165.2
    vensig/spec/quantizer_threshold/ss_cold_sample_29                          164.9
    vensig/spec/quantizer_threshold/ss_cold_sample_3                           174.0
    vensig/spec/quantizer_threshold/ss_cold_sample_30                          169.9
    vensig/spec/quantizer_threshold/ss_cold_sample_4                           197.3
    vensig/spec/quantizer_threshold/ss_cold_sample_5                           162.8
    vensig/spec/quantizer_threshold/ss_cold_sample_6                           163.6
    vensig/spec/quantizer_threshold/ss_cold_sample_7                           174.6
    vensig/spec/quantizer_threshold/ss_cold_sample_8                           170.9
    vensig/spec/quantizer_threshold/ss_cold_sample_9                           155.5
    vensig/spec/quantizer_threshold/ss_hot                                     171.3
    vensig/spec/quantizer_threshold/tt                                         170.6
    vensig/spec/sndr/ff_cold_amplitude_dbfs_-6_band_hz_20000_tone_hz_4700      346.8
    vensig/spec/sndr/ss_cold_amplitude_dbfs_-6_band_hz_20000_tone_hz_4700      250.2
    vensig/spec/sndr/ss_hot_amplitude_dbfs_-6_band_hz_20000_tone_hz_4700       230.8
    vensig/spec/sndr/tt_amplitude_dbfs_-6_band_hz_20000_tone_hz_4700           231.6
    vensig/spec/tgate_ron/ff_cold                                                0.3
    vensig/spec/tgate_ron/ss_cold                                                0.3
    vensig/spec/tgate_ron/ss_hot                                                 0.3
    vensig/spec/tgate_ron/tt                                                     0.4
    integrator1/cells/integrator1                                               49.1
    integrator1/cells/ota                                                       66.8
    integrator1/drc                                                             53.7
    integrator1/faults/array_unit_as_dummy/run/cells/integrator1                 7.8
    integrator1/faults/array_unit_as_dummy/run/cells/ota                         8.5
    integrator1/spec/integrator_step/ss_cold_sample_1                           73.0
    integrator1/spec/integrator_step/ss_cold_sample_10                          23.1
    integrator1/spec/integrator_step/ss_cold_sample_11                          32.4
    integrator1/spec/integrator_step/ss_cold_sample_12                          30.3
    integrator1/spec/integrator_step/ss_cold_sample_13                          19.8
    integrator1/spec/integrator_step/ss_cold_sample_14                          20.2
    integrator1/spec/integrator_step/ss_cold_sample_15                          16.9
    integrator1/spec/integrator_step/ss_cold_sample_16                          23.0
    integrator1/spec/integrator_step/ss_cold_sample_17                          16.8
    integrator1/spec/integrator_step/ss_cold_sample_18                          13.2
    integrator1/spec/integrator_step/ss_cold_sample_19                          19.7
    integrator1/spec/integrator_step/ss_cold_sample_2                           73.1
    integrator1/spec/integrator_step/ss_cold_sample_20                          18.0
    integrator1/spec/integrator_step/ss_cold_sample_21                          21.1
    integrator1/spec/integrator_step/ss_cold_sample_22                          25.1
    integrator1/spec/integrator_step/ss_cold_sample_23                          20.4
    integrator1/spec/integrator_step/ss_cold_sample_24                          21.3
    integrator1/spec/integrator_step/ss_cold_sample_25                          26.4
    integrator1/spec/integrator_step/ss_cold_sample_26                          26.8
    integrator1/spec/integrator_step/ss_cold_sample_27                          26.1
    integrator1/spec/integrator_step/ss_cold_sample_28                          26.5
    integrator1/spec/integrator_step/ss_cold_sample_29                          23.1
    integrator1/spec/integrator_step/ss_cold_sample_3                           59.5
    integrator1/spec/integrator_step/ss_cold_sample_30                          32.8
    integrator1/spec/integrator_step/ss_cold_sample_4                           57.5
    integrator1/spec/integrator_step/ss_cold_sample_5                           43.9
    integrator1/spec/integrator_step/ss_cold_sample_6                           41.1
    integrator1/spec/integrator_step/ss_cold_sample_7                           25.6
    integrator1/spec/integrator_step/ss_cold_sample_8                           27.2
    integrator1/spec/integrator_step/ss_cold_sample_9                           23.7
    sum                                                                      21293.8
    longest                                                                   2841.6  vensig/spec/modulator/ff_cold_xin_0.25
