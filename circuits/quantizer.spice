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
xhold_pa    hold_mid p2       vdd      vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series, drives four latches
xhold_pb    hold     armed    hold_mid vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series, drives four latches

* ---------------------------------------------------------------------------
* Comparators
* ---------------------------------------------------------------------------

* The low comparator takes v2 swapped, so its q_b is high for v2 above
* -VREF/4, and a reset reads level 0 on both.

xhigh  vdd vss v2p v2n tap_high tap_low vcm p1 p2 p2d p2d_b strobe hold high_q high_q_b  comparator
xlow   vdd vss v2n v2p tap_high tap_low vcm p1 p2 p2d p2d_b strobe hold low_q  low_q_b   comparator

* ---------------------------------------------------------------------------
* Bit register
* ---------------------------------------------------------------------------

* Each bit passes a latch that is open while the strobe is high and closed
* from its fall through phase 2, so the DAC decoder, the pins and the
* decimator take the decision that stood at the strobe's fall, even from a
* comparator upset in phase 2. The strobe closes it rather than clk_bit,
* since it is already here and falls on the same divider edge, about 40 ns
* after the comparators resolve. hold clears both latches to level 0 from
* reset to the first phase 2, so the first code after a release stays
* level 0. The low latch holds the complement of q_low, so that its clear
* reads level 0.

* strobe inverter
xstrobe_b_n    strobe_b   strobe     vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ four minimum gates
xstrobe_b_p    strobe_b   strobe     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic, 2x for hole mobility

* high bit latch
xhigh_in_n     high_q_b   strobe     high_m    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum transmission gate
xhigh_in_p     high_q_b   strobe_b   high_m    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum transmission gate
xhigh_nor_na   high_held  high_m     vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ NOR2 with hold, minimum logic
xhigh_nor_nb   high_held  hold       vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ NOR2 with hold, minimum logic
xhigh_nor_pa   high_mid   high_m     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xhigh_nor_pb   high_held  hold       high_mid  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xhigh_fb_n     high_f     high_held  vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, L = 1 um: loses to the data in the strobe inverter's delay
xhigh_fb_p     high_f     high_held  vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, L = 1 um
xhigh_keep_n   high_f     strobe_b   high_m    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum transmission gate
xhigh_keep_p   high_f     strobe     high_m    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum transmission gate
xhigh_pre_n    high_out_b high_held  vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum logic, pre-driver
xhigh_pre_p    high_out_b high_held  vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic, 2x for hole mobility
xhigh_drv_n    q_high     high_out_b vss       vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um: about 40 fF of pin, decoder and route in under 0.5 ns
xhigh_drv_p    q_high     high_out_b vdd       vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the NMOS, 2x for hole mobility

* low bit latch
xlow_in_n      low_q_b    strobe     low_m     vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum transmission gate
xlow_in_p      low_q_b    strobe_b   low_m     vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum transmission gate
xlow_nor_na    low_held   low_m      vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ NOR2 with hold, minimum logic
xlow_nor_nb    low_held   hold       vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ NOR2 with hold, minimum logic
xlow_nor_pa    low_mid    low_m      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xlow_nor_pb    low_held   hold       low_mid   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xlow_fb_n      low_f      low_held   vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, L = 1 um: loses to the data in the strobe inverter's delay
xlow_fb_p      low_f      low_held   vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, L = 1 um
xlow_keep_n    low_f      strobe_b   low_m     vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum transmission gate
xlow_keep_p    low_f      strobe     low_m     vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum transmission gate
xlow_drv_n     q_low      low_held   vss       vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xhigh_drv_n
xlow_drv_p     q_low      low_held   vdd       vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xhigh_drv_p

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

cw_tap_high  tap_high  vss  5f   $ estimate, ladder tap to both comparators
cw_tap_low   tap_low   vss  5f   $ estimate
cw_vcm       vcm       vss  5f   $ estimate
cw_high_q    high_q    vss  1f   $ estimate
cw_high_q_b  high_q_b  vss  2f   $ estimate, comparator to its latch
cw_low_q     low_q     vss  1f   $ estimate
cw_low_q_b   low_q_b   vss  2f   $ estimate, comparator to its latch
cw_hold      hold      vss  4f   $ estimate, both comparators and both latches
cw_strobe_b  strobe_b  vss  2f   $ estimate, four transmission gates
cw_high_m    high_m    vss  1f   $ estimate
cw_low_m     low_m     vss  1f   $ estimate
cw_high_held high_held vss  1f   $ estimate
cw_low_held  low_held  vss  1f   $ estimate
cw_q_high    q_high    vss  2f   $ estimate, driver to the block's edge
cw_q_low     q_low     vss  2f   $ estimate, driver to the block's edge

.ends quantizer
