.. ---------------------------------------------------------------------------
.. crossed_corners.rst    Blocks at the crossed corners, outside sign-off
.. ---------------------------------------------------------------------------

==========================
Vensig crossed corners
==========================

1. Corners
==========

The locked corners pair slow transistors with the low supply and high
passives, and fast transistors with the high supply, low passives and cold.
The corners below cross those ends within the specification's ranges. They
are defined in benches/crossed_corners.toml, which includes the sign-off
configuration, and `make crossed` runs each block's shortest bench at them
with no mismatch. They judge nothing in CI.

===================  =======  ======  =====  ================
Corner               Process  Supply  Temp   Resistors, MIMs
===================  =======  ======  =====  ================
ss_cold_high         ss       1.98 V  -40 C  high
ff_hot_low           ff       1.62 V  85 C   low
ss_cold_rc_low       ss       1.62 V  -40 C  low
ff_cold_rc_high      ff       1.98 V  -40 C  high
sf_cold_low          sf       1.62 V  -40 C  typical
fs_hot_low           fs       1.62 V  85 C   typical
===================  =======  ======  =====  ================

2. Results
==========

The figures below come from `signoff sim` runs of
benches/crossed_corners.toml with no mismatch samples, one bench at one
corner in each run folder under build/sim. They were run on the circuit
with the gap delays of design note 1.55 and the OTA of design note 1.51,
with integrator 1 and the OTA simulated from their extractions and every
other block from its schematic.

2.1 Clock phases
----------------

The gap check counts the DAC lines in the phase-2 family. The gap rows ask
for 2 to 5 ns, and the sleep and decoder rows for no error. The table gives
each corner's figures.

===============  =======  =======  ============  ======  ======  ========================================
Corner           Gap min  Gap max  Clock supply  Sleep   Decode  Run
                                                 errors  errors
===============  =======  =======  ============  ======  ======  ========================================
ss_cold_high     4.22 ns  4.40 ns  17.5 uA       0       0       crossed_clock_phases_ss_cold_high
ff_hot_low       2.76 ns  2.91 ns  16.0 uA       0       0       crossed_clock_phases_ff_hot_low
ss_cold_rc_low   2.48 ns  2.79 ns  12.3 uA       0       0       crossed_clock_phases_ss_cold_rc_low
ff_cold_rc_high  4.29 ns  4.68 ns  20.4 uA       0       0       crossed_clock_phases_ff_cold_rc_high
sf_cold_low      3.69 ns  3.81 ns  13.0 uA       0       0       crossed_clock_phases_sf_cold_low
fs_hot_low       3.17 ns  3.29 ns  16.0 uA       0       0       crossed_clock_phases_fs_hot_low
===============  =======  =======  ============  ======  ======  ========================================

2.2 Integrator 1 step
---------------------

The integrator_step bench steps integrator 1 by 0.4 V at DAC levels +1 and
-1 on the clock generator's phases. The settling row asks for 0.1% in 85 ns
and is judged at ss_cold. The table gives the slower of the two steps and
the larger step at each corner.

===============  ========  =======  ===========================================
Corner           Settling  Step     Run
===============  ========  =======  ===========================================
ss_cold_high     52.6 ns   0.400 V  crossed_integrator_step_ss_cold_high
ff_hot_low       41.3 ns   0.398 V  crossed_integrator_step_ff_hot_low
ss_cold_rc_low   36.8 ns   0.398 V  crossed_integrator_step_ss_cold_rc_low
ff_cold_rc_high  56.0 ns   0.401 V  crossed_integrator_step_ff_cold_rc_high
sf_cold_low      44.7 ns   0.399 V  crossed_integrator_step_sf_cold_low
fs_hot_low       56.8 ns   0.399 V  crossed_integrator_step_fs_hot_low
===============  ========  =======  ===========================================

2.3 Quantizer thresholds
------------------------

The quantizer_threshold bench is the one of commit ba80c5f. Its rows ask
for each threshold within 40 mV of +-VREF/4 and for no wrong decision away
from the thresholds. The table gives the worst threshold error over three
common modes of v2, both thresholds at the middle one, and the wrong
decisions, at each corner.

===============  ===============  ========  =========  ===============  ============================================
Corner           Threshold error  High      Low        Wrong decisions  Run
===============  ===============  ========  =========  ===============  ============================================
ss_cold_high     5.67 mV          195.9 mV  -200.8 mV  0                crossed_quantizer_threshold_ss_cold_high
ff_hot_low       6.05 mV          193.9 mV  -194.8 mV  0                crossed_quantizer_threshold_ff_hot_low
ss_cold_rc_low   5.06 mV          198.0 mV  -194.9 mV  0                crossed_quantizer_threshold_ss_cold_rc_low
ff_cold_rc_high  6.73 mV          193.2 mV  -193.6 mV  0                crossed_quantizer_threshold_ff_cold_rc_high
sf_cold_low      2.51 mV          199.0 mV  -199.8 mV  0                crossed_quantizer_threshold_sf_cold_low
fs_hot_low       6.28 mV          194.5 mV  -195.2 mV  0                crossed_quantizer_threshold_fs_hot_low
===============  ===============  ========  =========  ===============  ============================================

2.4 Earlier run
---------------

The figures below come from one `make crossed` run (build/sim/crossed) on
the circuit before the OTA of design note 1.51 and the gap delays of design
note 1.55. That run was stopped before it finished, to leave the machine to
the sign-off run. Its OTA bench still read the operating points from device
names that the extraction does not keep, so only its DC gain and
common-mode error are valid there.

=====================  =================  =============================================
Bench                  Corners run        Worst figure (corner)
=====================  =================  =============================================
tgate_ron              all six            0.754 kOhm (ss_cold_rc_low), limit 1
power_down             all six            2.76 uA from vdd (ff_hot_low), 12.2 uA from
                                          refp (ss_cold_rc_low)
ota_loop               all six            dc_gain 33.1 dB (fs_hot_low) and 44.8 dB
                                          (ff_hot_low); cm_error 9.34 mV (fs_hot_low)
=====================  =================  =============================================

3. Failures
===========

The OTA lost its gain at the hot, low-supply crossings: 33.1 dB with fast
PMOS and slow NMOS (fs_hot_low) and 44.8 dB with both fast (ff_hot_low),
against 64 to 72 dB at the locked corners. The input pair was in triode,
because the first-stage nodes sat at the drivers' Vgs, above the pair's
sources less a Vdsat (design note 1.51). With LVT drivers and the pair's
well on the tail cascode's source, the drawn OTA gives the figures below
(ota_loop and integrator_large on the extraction at the six crossed
corners, no mismatch, build/sim/crossed_ota_drawn).

===================  ===========  ===========  =========  =========  ===========
Corner               DC gain      Tail margin  CMFB tail  PM hold    Large step
===================  ===========  ===========  =========  =========  ===========
ss_cold_high         71.7 dB      158 mV       297 mV     59.8 deg   65.7 ns
ff_hot_low           68.3 dB      60 mV        467 mV     82.9 deg   57.2 ns
ss_cold_rc_low       71.0 dB      88 mV        113 mV     79.6 deg   54.2 ns
ff_cold_rc_high      71.6 dB      165 mV       452 mV     54.9 deg   67.1 ns
sf_cold_low          71.0 dB      42 mV        67 mV      70.2 deg   62.4 ns
fs_hot_low           64.3 dB      83 mV        516 mV     88.0 deg   57.3 ns
===================  ===========  ===========  =========  =========  ===========

Two figures miss the project rows that hold them at the locked corners.
The tail keeps 42 mV above Vdsat at sf_cold_low against the 50 mV of
tail_headroom, because the cascode gives up the voltage that the pair's
well takes at the cold corners (61 mV at ss_cold). OTA1's phase margin in
hold is 54.9 deg at ff_cold_rc_high against 55 deg, with the high MIM
capacitance and the fast devices together. Both stand in signoff/pending.

On the OTA of design note 1.51, integrator 1 settles in 56.8 ns or less and
the quantizer's thresholds lie within 6.8 mV of +-VREF/4 at all six
crossings, and the gap stays between 2.48 and 4.68 ns with no sleep or
decoder error. No figure of the runs in sections 2.1 to 2.3 misses its row's
limit.

4. OTA with 4/6 loads
=====================

The first-stage loads were then lengthened to 4/6 for OTA1's flicker
noise, with a CMFB diode of two units (design notes 1.80 to 1.83). The
drawn OTA was run again at the six crossed corners with ota_loop and
integrator_large (build/sim/crossed_flicker, no mismatch), and the
quantizer at fs_hot_low (build/sim/crossed_flicker_thr). The table gives
the figures of the six corners.

===================  ===========  ===========  =========  =========  ===========
Corner               DC gain      Tail margin  CM error   PM hold    Large step
===================  ===========  ===========  =========  =========  ===========
ss_cold_high         72.9 dB      158 mV       0.64 mV    59.6 deg   42.0 ns
ff_hot_low           68.8 dB      60 mV        8.00 mV    82.5 deg   36.8 ns
ss_cold_rc_low       72.1 dB      88 mV        0.72 mV    79.3 deg   50.1 ns
ff_cold_rc_high      72.8 dB      165 mV       2.16 mV    54.7 deg   55.9 ns
sf_cold_low          72.2 dB      42 mV        1.88 mV    69.9 deg   53.6 ns
fs_hot_low           64.7 dB      83 mV        46.6 mV    87.7 deg   62.1 ns
===================  ===========  ===========  =========  =========  ===========

The loads' narrower range lets the output common mode drift 46.6 mV from
vcm at fs_hot_low, where it was 9.3 mV before, and the threshold search
then finds no q_low transition at the low common mode (design note 1.84).
This third miss stands in signoff/pending beside the two of section 3.
The differential and common-mode margins, the CMFB tail and the largest
step hold their rows at all six crossings (phase_margin 81.2 deg,
phase_margin_cm 59.8 deg, phase_margin_cm_hold 59.8 deg, cmfb_tail_margin
66.5 mV and settling_largest 62.1 ns at worst). clock_phases, tgate_ron,
power_down and integrator_step were not run again at the crossed corners,
nor quantizer_threshold at the other five.

5. Lean clock generator
=======================

The clock generator was then rebuilt with each phase a three-input NAND on
its gap reader and two-stage delays to p1d and p2d, without p1_b and p2_b
(design note 1.111). clock_phases was run on it at the four locked corners
and at the six crossed ones, with no mismatch, one corner in each run
folder build/sim/cp1_CORNER. The table gives each corner's figures.

===============  =======  =======  ============  ======  ======
Corner           Gap min  Gap max  Clock supply  Sleep   Decode
                                                 errors  errors
===============  =======  =======  ============  ======  ======
tt               3.55 ns  3.65 ns  14.8 uA       0       0
ss_cold          4.14 ns  4.35 ns  12.4 uA       0       0
ss_hot           4.50 ns  4.51 ns  13.4 uA       0       0
ff_cold          2.69 ns  2.81 ns  16.5 uA       0       0
ss_cold_high     4.32 ns  4.47 ns  16.4 uA       0       0
ff_hot_low       2.87 ns  2.93 ns  15.0 uA       0       0
ss_cold_rc_low   2.46 ns  2.83 ns  11.4 uA       0       0
ff_cold_rc_high  4.47 ns  4.81 ns  19.3 uA       0       0
sf_cold_low      3.69 ns  3.91 ns  12.0 uA       0       0
fs_hot_low       3.21 ns  3.28 ns  14.9 uA       0       0
===============  =======  =======  ============  ======  ======

Every gap lies between 2.46 and 4.81 ns, inside the rows' 2 to 5 ns, and
no corner has a sleep or decoder error. The gaps moved by 0.18 ns at most,
most of them up, as the phase NAND loads the gap reader more than the
inverter that it replaces, so the upper end at ff_cold_rc_high keeps
0.19 ns where it kept 0.32 ns. The clock supply falls by 1.0 to 1.2 uA at the locked corners
against design note 1.55.

6. Circuit of ccb7031
=====================

`make crossed` was run on the circuit of commit ccb7031, with the bit
register, the lean clock generator and the OTA of design note 1.83, at the
six crossed corners with no mismatch (build/sim/crossed). ota_loop and
ota2_loop ran on the extracted OTA, integrator_step and integrator_release
on the extracted integrator 1, and the rest on schematics. The table gives
every row that misses at a crossed corner, and every other row was met at
all six.

===========================  ===============  ================  ===============================
Row                          Corner           Figure            Limit held at the locked corners
===========================  ===============  ================  ===============================
tail_headroom                sf_cold_low      42.1 mV           at least 50 mV
cm_error                     fs_hot_low       46.6 mV           at most 10 mV
phase_margin_hold            ff_cold_rc_high  54.71 deg         at least 55 deg
input_cm_low                 sf_cold_low      -37.3 mV          at least 50 mV
input_cm_low                 ss_cold_rc_low   33.3 mV           at least 50 mV
input_cm_high                fs_hot_low       44.7 mV           at least 50 mV
release_cm                   ss_cold_high     354.5 mV          at most 100 mV
release_cm                   sf_cold_low      338.0 mV          at most 100 mV
release_cm                   ss_cold_rc_low   323.6 mV          at most 100 mV
release_cm                   ff_cold_rc_high  110.5 mV          at most 100 mV
===========================  ===============  ================  ===============================

At fs_hot_low the CMFB's sensing device stands 45.2 mV below Vdsat
(ota_loop.error_sense_margin_mv), which is the cause of review row B3, and
the threshold search there finds no q_low transition at the lower common
mode, so quantizer_decisions, threshold_corners and quantizer_late_flips
give no value at that corner. At the five other crossed corners the
quantizer reads 13.3 mV of threshold error at most, with no wrong decision
and no late flip. The phase margins read 81.2 deg (differential) and 59.8
deg (common mode) at least, OTA2's hold and reset margins 72.5 and 57.8
deg at least, the 0.4 V step settles in 59.1 ns at most, the switches read
0.754 kOhm at most, and the clock gaps lie between 2.54 and 4.76 ns with
no sleep or decoding error. The misses stand in signoff/pending
(crossed_tail_margin, crossed_cm_range, crossed_hold_margin,
crossed_input_range, crossed_release).
