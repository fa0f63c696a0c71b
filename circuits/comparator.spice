* ---------------------------------------------------------------------------
* comparator.spice    Dynamic latched comparator with threshold pair
* ---------------------------------------------------------------------------

.subckt comparator vdd vss inp inn thp thn strobe rst q q_b

* ---------------------------------------------------------------------------
* Regenerative stage
* ---------------------------------------------------------------------------

* The left branch carries inp and thn, the right branch inn and thp, so the
* left side wins when (inp - inn) > (thp - thn). At the threshold both sides
* see the same pair of gate voltages, which cancels the pairs' nonlinearity.

* tail
xtail       tail     strobe  vss       vss  sky130_fd_pr__nfet_01v8      w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 32 um: low tail drop, the pairs keep their overdrive

* input pair
xin_p       left     inp     tail      vss  sky130_fd_pr__nfet_01v8_lvt  w=8  l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4 um^2: offset sigma, LVT for 0.7 V gates at ss_cold
xin_n       right    inn     tail      vss  sky130_fd_pr__nfet_01v8_lvt  w=8  l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xin_p

* threshold pair
xth_n       left     thn     tail      vss  sky130_fd_pr__nfet_01v8_lvt  w=8  l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ equal to the input pair, threshold gain of one
xth_p       right    thp     tail      vss  sky130_fd_pr__nfet_01v8_lvt  w=8  l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xth_n

* cross-coupled latch
xlatch_nl   out_l    out_r   left      vss  sky130_fd_pr__nfet_01v8      w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 2 um: regeneration under 1 ns at ss
xlatch_nr   out_r    out_l   right     vss  sky130_fd_pr__nfet_01v8      w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ matches xlatch_nl
xlatch_pl   out_l    out_r   vdd       vdd  sky130_fd_pr__pfet_01v8      w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 2 um: restores the losing side to vdd
xlatch_pr   out_r    out_l   vdd       vdd  sky130_fd_pr__pfet_01v8      w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ matches xlatch_pl

* integrating capacitors
* A slower fall of left and right lets the pairs integrate before the latch
* fires. Without them the decision is taken within the strobe edge and
* toggles at random near the threshold. Bottom plates on vss.
xc_left     left     vss  sky130_fd_pr__cap_mim_m3_1  w=4.5 l=4.5   $ 40 fF: integration time about 1 ns
xc_right    right    vss  sky130_fd_pr__cap_mim_m3_1  w=4.5 l=4.5   $ matches xc_left

* precharge
xpre_ol     out_l    strobe  vdd       vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 1 um: precharges in a few ns
xpre_or     out_r    strobe  vdd       vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ matches xpre_ol
xpre_dl     left     strobe  vdd       vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 1 um: clears the last decision's charge
xpre_dr     right    strobe  vdd       vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ matches xpre_dl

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

cw_left     left     vss  2f   $ estimate, equal on both sides
cw_right    right    vss  2f   $ estimate, equal on both sides
cw_out_l    out_l    vss  2f   $ estimate, equal on both sides
cw_out_r    out_r    vss  2f   $ estimate, equal on both sides
cw_tail     tail     vss  3f   $ estimate
cw_q        q        vss  2f   $ estimate
cw_set      set      vss  1f   $ estimate
cw_reset    reset    vss  1f   $ estimate
cw_q_b      q_b      vss  2f   $ estimate

.ends comparator
