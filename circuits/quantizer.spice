* ---------------------------------------------------------------------------
* quantizer.spice    1.5-bit quantizer, ladder and two comparators
* ---------------------------------------------------------------------------

.subckt quantizer vdd vss v2p v2n refp refn p1 p2 p2d p2d_b strobe rst q_high q_low vcm

* ---------------------------------------------------------------------------
* Reference ladder
* ---------------------------------------------------------------------------

* Eight equal 10 kOhm units, 3 + 1 + 1 + 3, put the taps at vcm + 0.1 V,
* vcm and vcm - 0.1 V for a 0.8 V reference and draw 10 uA from it.

xr1   refp      ladder1   vss  sky130_fd_pr__res_high_po  w=1  l=29.6   $ 10 kOhm unit: 10 uA from 0.8 V
xr2   ladder1   ladder2   vss  sky130_fd_pr__res_high_po  w=1  l=29.6   $ unit, 30 um^2 for ratio matching
xr3   ladder2   tap_high  vss  sky130_fd_pr__res_high_po  w=1  l=29.6   $ unit
xr4   tap_high  vcm       vss  sky130_fd_pr__res_high_po  w=1  l=29.6   $ unit
xr5   vcm       tap_low   vss  sky130_fd_pr__res_high_po  w=1  l=29.6   $ unit
xr6   tap_low   ladder3   vss  sky130_fd_pr__res_high_po  w=1  l=29.6   $ unit
xr7   ladder3   ladder4   vss  sky130_fd_pr__res_high_po  w=1  l=29.6   $ unit
xr8   ladder4   refn      vss  sky130_fd_pr__res_high_po  w=1  l=29.6   $ unit

* tap decoupling
* In phase 2 the four input capacitors move from v2 to the taps. The tap
* capacitors are kept small, because the ladder restores a small capacitor
* sooner: 0.6 pF recovers within about 0.2 mV before phase 2 ends.
xc_high  tap_high  vss  sky130_fd_pr__cap_mim_m3_1  w=17.3 l=17.3   $ 0.6 pF: 17 ns recovery with the input capacitors
xc_mid   vcm       vss  sky130_fd_pr__cap_mim_m3_1  w=22.4 l=22.4   $ 1 pF: quiet reference for both CMFB loops
xc_low   tap_low   vss  sky130_fd_pr__cap_mim_m3_1  w=17.3 l=17.3   $ 0.6 pF: as xc_high

* ---------------------------------------------------------------------------
* First decision after reset
* ---------------------------------------------------------------------------

* The release and the first strobe share one clk edge, and the front ends
* have not yet sampled the taps in a phase 2, so that decision is taken on
* floating gates and can stay undecided into phase 2. The latches are held
* at level 0 until the first phase 2 after rst has fallen.
xarm_na     armed    rst      vss      vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ NOR latch, minimum logic
xarm_nb     armed    hold     vss      vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ NOR latch, minimum logic
xarm_pa     arm_mid  rst      vdd      vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xarm_pb     armed    hold     arm_mid  vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xhold_na    hold     p2       vss      vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ NOR latch, minimum logic
xhold_nb    hold     armed    vss      vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ NOR latch, minimum logic
xhold_pa    hold_mid p2       vdd      vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series, drives both latches
xhold_pb    hold     armed    hold_mid vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series, drives both latches

* ---------------------------------------------------------------------------
* Comparators
* ---------------------------------------------------------------------------

* The low comparator takes v2 swapped and its q_b is q_low, so q_low is
* high for v2 above -VREF/4 and a reset reads level 0.

xhigh  vdd vss v2p v2n tap_high tap_low vcm p1 p2 p2d p2d_b strobe hold q_high high_b  comparator
xlow   vdd vss v2n v2p tap_high tap_low vcm p1 p2 p2d p2d_b strobe hold low_q  q_low   comparator

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

cw_tap_high  tap_high  vss  5f   $ estimate, ladder tap to both comparators
cw_tap_low   tap_low   vss  5f   $ estimate
cw_vcm       vcm       vss  5f   $ estimate
cw_high_b    high_b    vss  1f   $ estimate
cw_low_q     low_q     vss  1f   $ estimate
cw_hold      hold      vss  2f   $ estimate

.ends quantizer
