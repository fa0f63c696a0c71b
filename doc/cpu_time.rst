.. ---------------------------------------------------------------------------
.. cpu_time.rst    CPU time of the whole-modulator transient
.. ---------------------------------------------------------------------------

================================
Vensig modulator run: CPU time
================================

1. Timing runs
==============

The modulator bench simulates the whole modulator on transistors from a
supply ramp: 1 us of ramp, en at 1.5 us, rst_n released 2 us later, then
288 modulator periods, 60.1 us in all. Before the first full run, a run of
20 periods (7.8 us) was timed on one thread at tt and at ff_cold with
`make time-modulator`, which sets VENSIG_PERIODS=20 and prints the CPU
seconds and the extrapolation by simulated time. The runs below used the
first cut of every block, with KLU and only the nodes that the
measurements read saved.

The table gives the CPU time of each 20-period run and its extrapolation
to 288 periods. The last two rows are the settings the bench uses.

=========  ============  ======  ==============  =================
Corner     Maximum step  trtol   20 periods (s)  288 periods (min)
=========  ============  ======  ==============  =================
tt         1 ns          7       43.4            5.6
ff_cold    1 ns          7       58.8            7.6
tt         5 ns          7       26.2            3.4
ff_cold    5 ns          7       49.5            6.4
tt         5 ns          1       59.6            7.7
ff_cold    5 ns          1       66.7            8.6
=========  ============  ======  ==============  =================

An earlier pair of runs, with the comparator and clock generator as they
stood while they were being designed, gave 73.0 s (9.4 min) at tt and
93.3 s (12.0 min) at ff_cold with a 1 ns step, at the plan's bound of 12
minutes. The cause of the difference from the later runs was not looked
into. One whole 288-period run at tt with a 1 ns step
took 402 s of CPU.

2. Maximum step
===============

The maximum time step is 5 ns. The simulator still shortens its steps at
every clock edge and settling transient through its truncation-error
control, so the step bound only acts while the circuit is quiet. Two
20-period runs at tt (trtol 7) that differed only in the bound (1 ns and
5 ns) gave the same 21 codes, clk_bit edges within 0.06 ns of each other, and v1 and v2 at
every edge within 0.03 mV and 0.3 mV.

The 5 ns bound first exposed a reset synchronizer that sat on a tipping
point at ff_cold (design note 1.18). The synchronizer was fixed; the bound
was kept.

3. Whole sign-off run
=====================

In the sign-off run of the first circuit (`signoff run signoff/vensig.toml`,
17.6 minutes on 8 cores), the six modulator runs of 288 periods took 638 to
750 s of CPU each (750 s at ff_cold), while the other benches ran beside
them. That is up to 12.5 minutes a run, somewhat more than the 20-period
runs extrapolate to and a little over the plan's 12 minutes at ff_cold. The
whole run stayed within the 30 minutes that CI aims at. In the later run
that `.ci/run` made after the phase-line loads were corrected (design note
1.21), the six modulator runs took 546 to 681 s of CPU each.
