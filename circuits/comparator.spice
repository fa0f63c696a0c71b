* ---------------------------------------------------------------------------
* comparator.spice    Switched-capacitor latched comparator
* ---------------------------------------------------------------------------

.subckt comparator vdd vss inp inn thp thn vcm p1 p2 p2d p2d_b strobe rst q q_b

* ---------------------------------------------------------------------------
* Switched-capacitor front end
* ---------------------------------------------------------------------------

* In phase 2 the bottom plates sit on the taps and the gates on vcm. In
* phase 1 the bottom plates track the inputs, so the gates carry
* (inp - inn) - (thp - thn) about vcm, moved only by part of the inputs'
* common-mode offset from vcm. The gates are released on p2 before
* the bottom plates leave the taps on p2d, so the released charge does not
* depend on the input.

* The bottom plates stop tracking when the strobe rises, and the tail fires
* a few gate delays later, with the bottom plates held on their own
* capacitors. The pair's channel charge at the firing is then drawn from
* those capacitors and not from v2, so the other comparator, whose gates
* are far apart and draw unequal charge, cannot move v2 under this one.

* track and fire
xstrobe_b_n strobe_b strobe  vss       vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum logic
xstrobe_b_p strobe_b strobe  vdd       vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ minimum logic, 2x for hole mobility
xtrack_b_na track_b  p1      track_mid vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ two in series
xtrack_b_nb track_mid strobe_b vss     vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ two in series
xtrack_b_pa track_b  p1      vdd       vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ single pull-up
xtrack_b_pb track_b  strobe_b vdd      vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ single pull-up
xtrack_n    track    track_b vss       vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ drives two switch gates
xtrack_p    track    track_b vdd       vdd  sky130_fd_pr__pfet_01v8      w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ as the NMOS, 2x for hole mobility
xdelay1_n   delay1   strobe_b vss      vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58  $ L = 0.5 um: fires after the track switches open
xdelay1_p   delay1   strobe_b vdd      vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as the NMOS
xdelay2_n   delay2   delay1  vss       vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.15 as=0.15 pd=1.58 ps=1.58  $ as xdelay1_n
xdelay2_p   delay2   delay1  vdd       vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as the NMOS
xfire_n     fire     delay2  vss       vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ drives the tail and four precharge gates
xfire_p     fire     delay2  vdd       vdd  sky130_fd_pr__pfet_01v8      w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ as the NMOS, 2x for hole mobility

* bottom plates
xsample_p   inp      bottom_p  track  track_b  vdd vss  tgate wn=1 wp=2 l=0.15   $ 1/2: under 1 ns against 150 fF, light on v2
xsample_n   inn      bottom_n  track  track_b  vdd vss  tgate wn=1 wp=2 l=0.15   $ matches xsample_p
xtap_p      thp      bottom_p  p2d    p2d_b    vdd vss  tgate wn=1 wp=2 l=0.15   $ 1/2: ladder taps settle in phase 2
xtap_n      thn      bottom_n  p2d    p2d_b    vdd vss  tgate wn=1 wp=2 l=0.15   $ matches xtap_p
xhold_p     bottom_p vss  sky130_fd_pr__cap_mim_m3_1  w=8.66 l=8.66   $ 150 fF: equal to the input capacitor, holds the gates' common mode at the firing
xhold_n     bottom_n vss  sky130_fd_pr__cap_mim_m3_1  w=8.66 l=8.66   $ matches xhold_p

* The gate reset switches pass vcm, mid-rail, with the source 0.81 V above
* the body, so at ss_cold they conduct barely above threshold. They are
* sized to clear the last decision from the gates within phase 2, since
* what is left there adds to the next decision's input.

* gate reset
xgate_rst_p gate_p   p2        vcm       vss  sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 um: clears the gates to 0.1 mV in phase 2 at ss_cold
xgate_rst_n gate_n   p2        vcm       vss  sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches xgate_rst_p

* input capacitors
xcin_p      gate_p   bottom_p  sky130_fd_pr__cap_mim_m3_1  w=8.66 l=8.66   $ 150 fF: three times the pair's gate, offset about a third larger at the input
xcin_n      gate_n   bottom_n  sky130_fd_pr__cap_mim_m3_1  w=8.66 l=8.66   $ matches xcin_p

* ---------------------------------------------------------------------------
* Regenerative stage
* ---------------------------------------------------------------------------

* tail
xtail       tail     fire    vss       vss  sky130_fd_pr__nfet_01v8      w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 4 um: well above the pair's current, little drop

* input pair
xin_p       left     gate_p  tail      vss  sky130_fd_pr__nfet_01v8_lvt  w=8  l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8 um^2: offset sigma about 4 mV, LVT for 0.8 V gates at ss_cold
xin_n       right    gate_n  tail      vss  sky130_fd_pr__nfet_01v8_lvt  w=8  l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xin_p

* cross-coupled latch
xlatch_nl   out_l    out_r   left      vss  sky130_fd_pr__nfet_01v8      w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 2 um: regeneration under 1 ns at ss
xlatch_nr   out_r    out_l   right     vss  sky130_fd_pr__nfet_01v8      w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ matches xlatch_nl
xlatch_pl   out_l    out_r   vdd       vdd  sky130_fd_pr__pfet_01v8      w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 2 um: restores the losing side to vdd
xlatch_pr   out_r    out_l   vdd       vdd  sky130_fd_pr__pfet_01v8      w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ matches xlatch_pl

* integrating capacitors
* A slow fall of left and right lets the pair build its difference before
* the latch fires, and it keeps the decision a few ns long, so the
* simulator's step control follows it wherever the strobe edge falls.
xc_left     left     vss  sky130_fd_pr__cap_mim_m3_1  w=7.07 l=7.07   $ 100 fF: integration time about 1 ns
xc_right    right    vss  sky130_fd_pr__cap_mim_m3_1  w=7.07 l=7.07   $ matches xc_left

* precharge
xpre_ol     out_l    fire    vdd       vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 1 um: precharges in a few ns
xpre_or     out_r    fire    vdd       vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ matches xpre_ol
xpre_dl     left     fire    vdd       vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 1 um: clears the last decision's charge
xpre_dr     right    fire    vdd       vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ matches xpre_dl

* ---------------------------------------------------------------------------
* Set-reset latch
* ---------------------------------------------------------------------------

* out_l and out_r each drive one identical inverter, so the latch state
* puts no unequal load on the regenerative nodes. The inverters switch low
* (about 0.6 V), so the dip of the losing side during regeneration is not
* taken as a decision.

* output-node buffers
xset_n      set      out_l   vss       vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ strong NMOS, low switching point
xset_p      set      out_l   vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ weak PMOS, low switching point
xreset_n    reset    out_r   vss       vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ matches xset_n
xreset_p    reset    out_r   vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ matches xset_p

* rst inverter
xrst_n      rst_b    rst     vss       vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum logic
xrst_p      rst_b    rst     vdd       vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ minimum logic, 2x for hole mobility

* q = !(reset | rst | q_b), NOR3
xq_nr       q        reset   vss       vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 1 um: pulls q with 20 fF down in under 0.5 ns
xq_nx       q        rst     vss       vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xq_nr
xq_nq       q        q_b     vss       vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xq_nr
xq_pr       q_mid1   reset   vdd       vdd  sky130_fd_pr__pfet_01v8      w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ three in series pull q up with 20 fF
xq_px       q_mid2   rst     q_mid1    vdd  sky130_fd_pr__pfet_01v8      w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ three in series
xq_pq       q        q_b     q_mid2    vdd  sky130_fd_pr__pfet_01v8      w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ three in series

* q_b = !((set & rst_b) | q), AOI21
xqb_ns      qb_mid_n set     vss       vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ two in series, 2x minimum
xqb_nx      q_b      rst_b   qb_mid_n  vss  sky130_fd_pr__nfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ two in series
xqb_nq      q_b      q       vss       vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum logic
xqb_ps      qb_mid_p set     vdd       vdd  sky130_fd_pr__pfet_01v8      w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ two in series drive q_b with 20 fF
xqb_px      qb_mid_p rst_b   vdd       vdd  sky130_fd_pr__pfet_01v8      w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ parallel to xqb_ps
xqb_pq      q_b      q       qb_mid_p  vdd  sky130_fd_pr__pfet_01v8      w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ two in series

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

cw_bottom_p bottom_p vss  2f   $ estimate, MIM bottom plate and route
cw_bottom_n bottom_n vss  2f   $ estimate, MIM bottom plate and route
cw_gate_p   gate_p   vss  2f   $ estimate, equal on both sides
cw_gate_n   gate_n   vss  2f   $ estimate, equal on both sides
cw_left     left     vss  2f   $ estimate, equal on both sides
cw_right    right    vss  2f   $ estimate, equal on both sides
cw_out_l    out_l    vss  2f   $ estimate, equal on both sides
cw_out_r    out_r    vss  2f   $ estimate, equal on both sides
cw_tail     tail     vss  3f   $ estimate
cw_fire     fire     vss  2f   $ estimate
cw_track    track    vss  1f   $ estimate
cw_track_b  track_b  vss  1f   $ estimate
cw_q        q        vss  2f   $ estimate
cw_set      set      vss  1f   $ estimate
cw_reset    reset    vss  1f   $ estimate
cw_q_b      q_b      vss  2f   $ estimate

.ends comparator
