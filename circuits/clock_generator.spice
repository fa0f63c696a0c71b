* ---------------------------------------------------------------------------
* clock_generator.spice    Divider, non-overlapping phases and strobe
* ---------------------------------------------------------------------------

.subckt clock_generator vdd vss clk rst_n en p1 p1d p1d_b p2 p2d p2d_b strobe rst rst_b clk_bit

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------

* clock buffer
xck_b_n     ck_b      clk       vss       vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sharpens the 1 ns pin edge
xck_b_p     ck_b      clk       vdd       vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the NMOS, 2x for hole mobility
xck_n       ck        ck_b      vss       vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the three flip-flops' gates
xck_p       ck        ck_b      vdd       vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the NMOS, 2x for hole mobility

* sleep latch, set while en is low and cleared only while rst_n is low with
* en high, so a rise of en alone never restarts the loop
xen_b_n     en_b      en        vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum logic
xen_b_p     en_b      en        vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the NMOS, 2x for hole mobility
xwake_na    wake      rst_n     vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ NOR2, minimum logic
xwake_nb    wake      en_b      vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ NOR2, minimum logic
xwake_pa    wake_mid  rst_n     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xwake_pb    wake      en_b      wake_mid  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xsleep_na   sleep     wake      vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ NOR latch, minimum logic
xsleep_nb   sleep     sleep_b   vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ NOR latch, minimum logic
xsleep_pa   sleep_mid wake      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xsleep_pb   sleep     sleep_b   sleep_mid vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xsleep_b_na sleep_b   en_b      vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ NOR latch, minimum logic
xsleep_b_nb sleep_b   sleep     vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ NOR latch, minimum logic
xsleep_b_pa sleep_b_mid en_b    vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xsleep_b_pb sleep_b   sleep     sleep_b_mid vdd sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series

* reset request, high while rst_n or en is low or the sleep latch is set
xrequest_na request   rst_n     request_m1 vss  sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ three in series
xrequest_nb request_m1 en       request_m2 vss  sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ three in series
xrequest_nc request_m2 sleep_b  vss       vss  sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08  $ three in series
xrequest_pa request   rst_n     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xrequest_pb request   en        vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xrequest_pc request   sleep_b   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xrequest_b_n request_b request   vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum logic
xrequest_b_p request_b request   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the NMOS, 2x for hole mobility

* ---------------------------------------------------------------------------
* Reset synchronizer
* ---------------------------------------------------------------------------

* Two flip-flops on the falling clk edge, set at once by the request and
* cleared on the second falling edge after it ends. The release falls in
* the middle of the held phase 1, so the first phase 2 is a whole one.

xsync1_in_n vss       ck        sync1_m   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xsync1_in_p vss       ck_b      sync1_m   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xsync1_mnor_na sync1_mb  sync1_m   vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum logic
xsync1_mnor_nb sync1_mb  request   vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ single pull-down
xsync1_mnor_pa sync1_mmid sync1_m   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xsync1_mnor_pb sync1_mb  request   sync1_mmid vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xsync1_mfb_n sync1_mf  sync1_mb  vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, L = 1 um: loses to the latch input in the clock skew
xsync1_mfb_p sync1_mf  sync1_mb  vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, L = 1 um: loses to the latch input in the clock skew
xsync1_mkeep_n sync1_mf  ck_b      sync1_m   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xsync1_mkeep_p sync1_mf  ck        sync1_m   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xsync1_sl_n sync1_mb  ck_b      sync1_s   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xsync1_sl_p sync1_mb  ck        sync1_s   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xsync1_snand_na sync1     sync1_s   sync1_smid vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um: output drives the second stage
xsync1_snand_nb sync1_smid request_b vss       vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xsync1_snand_pa sync1     sync1_s   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xsync1_snand_pb sync1     request_b vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xsync1_sfb_n sync1_f   sync1     vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, L = 1 um: loses to the latch input in the clock skew
xsync1_sfb_p sync1_f   sync1     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, L = 1 um: loses to the latch input in the clock skew
xsync1_skeep_n sync1_f   ck        sync1_s   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xsync1_skeep_p sync1_f   ck_b      sync1_s   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate

xsync2_in_n sync1     ck        sync2_m   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xsync2_in_p sync1     ck_b      sync2_m   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xsync2_mnor_na sync2_mb  sync2_m   vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum logic
xsync2_mnor_nb sync2_mb  request   vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ single pull-down
xsync2_mnor_pa sync2_mmid sync2_m   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xsync2_mnor_pb sync2_mb  request   sync2_mmid vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xsync2_mfb_n sync2_mf  sync2_mb  vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, L = 1 um: loses to the latch input in the clock skew
xsync2_mfb_p sync2_mf  sync2_mb  vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, L = 1 um: loses to the latch input in the clock skew
xsync2_mkeep_n sync2_mf  ck_b      sync2_m   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xsync2_mkeep_p sync2_mf  ck        sync2_m   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xsync2_sl_n sync2_mb  ck_b      sync2_s   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xsync2_sl_p sync2_mb  ck        sync2_s   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xsync2_snand_na rst_int   sync2_s   sync2_smid vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um: output drives the reset buffers
xsync2_snand_nb sync2_smid request_b vss       vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xsync2_snand_pa rst_int   sync2_s   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xsync2_snand_pb rst_int   request_b vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xsync2_sfb_n rst_int_f rst_int   vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, L = 1 um: loses to the latch input in the clock skew
xsync2_sfb_p rst_int_f rst_int   vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, L = 1 um: loses to the latch input in the clock skew
xsync2_skeep_n rst_int_f ck        sync2_s   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xsync2_skeep_p rst_int_f ck_b      sync2_s   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate

* reset outputs
xrst_int_b_n rst_int_b rst_int   vss       vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the divider, strobe gate and rst driver
xrst_int_b_p rst_int_b rst_int   vdd       vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the NMOS, 2x for hole mobility
xrst_drv_n  rst       rst_int_b vss       vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 100 fF of reset switch gates in 0.3 ns
xrst_drv_p  rst       rst_int_b vdd       vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the NMOS, 2x for hole mobility
xrst_pre_n  rst_pre   rst_int_b vss       vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pre-driver for rst_b
xrst_pre_p  rst_pre   rst_int_b vdd       vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the NMOS, 2x for hole mobility
xrst_b_drv_n rst_b     rst_pre   vss       vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 100 fF of reset switch gates in 0.3 ns
xrst_b_drv_p rst_b     rst_pre   vdd       vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the NMOS, 2x for hole mobility

* ---------------------------------------------------------------------------
* Divider
* ---------------------------------------------------------------------------

* Toggles on the rising clk edge. Reset holds div high, which is phase 1.

xdiv_in_n   div_b     ck_b      div_m     vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xdiv_in_p   div_b     ck        div_m     vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xdiv_mnor_na div_mb    div_m     vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum logic
xdiv_mnor_nb div_mb    rst_int   vss       vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ single pull-down
xdiv_mnor_pa div_mmid  div_m     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xdiv_mnor_pb div_mb    rst_int   div_mmid  vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xdiv_mfb_n  div_mf    div_mb    vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, L = 1 um: loses to the latch input in the clock skew
xdiv_mfb_p  div_mf    div_mb    vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, L = 1 um: loses to the latch input in the clock skew
xdiv_mkeep_n div_mf    ck        div_m     vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xdiv_mkeep_p div_mf    ck_b      div_m     vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xdiv_sl_n   div_mb    ck        div_s     vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xdiv_sl_p   div_mb    ck_b      div_s     vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xdiv_snand_na div       div_s     div_smid  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um: drives the phase requests and clk_bit
xdiv_snand_nb div_smid  rst_int_b vss       vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xdiv_snand_pa div       div_s     vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xdiv_snand_pb div       rst_int_b vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xdiv_sfb_n  div_b     div       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, L = 1 um: loses to the latch input in the clock skew
xdiv_sfb_p  div_b     div       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak keeper, L = 1 um: loses to the latch input in the clock skew
xdiv_skeep_n div_b     ck_b      div_s     vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate
xdiv_skeep_p div_b     ck        div_s     vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58  $ minimum transmission gate

* bit clock, rises as phase 2 starts
xclk_bit_n  clk_bit   div       vss       vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 20 fF pin load
xclk_bit_p  clk_bit   div       vdd       vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the NMOS, 2x for hole mobility

* ---------------------------------------------------------------------------
* Strobe
* ---------------------------------------------------------------------------

* High from the falling clk edge in phase 1 to the end of phase 1, and low
* in reset.

xstrobe_na  strobe_b  div       strobe_m1 vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58  $ three in series
xstrobe_nb  strobe_m1 ck_b      strobe_m2 vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58  $ three in series
xstrobe_nc  strobe_m2 rst_int_b vss       vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58  $ three in series
xstrobe_pa  strobe_b  div       vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xstrobe_pb  strobe_b  ck_b      vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xstrobe_pc  strobe_b  rst_int_b vdd       vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xstrobe_drv_n strobe    strobe_b  vss       vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ two comparator tails and precharge gates, about 150 fF
xstrobe_drv_p strobe    strobe_b  vdd       vdd  sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as the NMOS, 2x for hole mobility

* ---------------------------------------------------------------------------
* Non-overlapping phases
* ---------------------------------------------------------------------------

* Each phase waits until the other family's p1d_b or p2d_b has risen and an RC
* delay (res_high_po and MIM) has passed. The RC sets most of the gap, so
* the gap follows process less than a gate chain would.

* The RC discharges from vdd when the family ends, and a low-threshold
* inverter reads it. Read this way the gap spreads by about 1.8 between
* ff_cold and ss_hot, where a charging RC read by a standard inverter spread
* it by 2.4 and left no room for the DAC lines' later end.

* The reader's output is an input of the next family's NAND, so two gates
* stand between the RC and each phase line. Every gate of such a cascade is
* a point where a long time step can fail to converge.

* phase 1, a three-input NAND of div, en and the other family's gap reader
xpre1_na    pre1      div       pre1_m1   vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ three in series, as a 1 um pull-down
xpre1_nb    pre1_m1   en        pre1_m2   vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ three in series, as a 1 um pull-down
xpre1_nc    pre1_m2   gap2_d    vss       vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ three in series, as a 1 um pull-down
xpre1_pa    pre1      div       vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ single pull-up, fan-out of about 4
xpre1_pb    pre1      en        vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ single pull-up, fan-out of about 4
xpre1_pc    pre1      gap2_d    vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ single pull-up, fan-out of about 4
xdrv1_n     p1        pre1      vss       vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 100 fF of switch gates in 0.3 ns
xdrv1_p     p1        pre1      vdd       vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the NMOS, 2x for hole mobility

* p1d delay, about 1 ns
xdelay1_1_n delay1_1  pre1      vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.7  ad=0.14 as=0.14 pd=1.58 ps=1.58  $ long channel for delay, half of it
xdelay1_1_p delay1_1  pre1      vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.7  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long channel for delay, half of it
xdelay1_2_n delay1_2  delay1_1  vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.7  ad=0.14 as=0.14 pd=1.58 ps=1.58  $ long channel for delay, half of it
xdelay1_2_p delay1_2  delay1_1  vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.7  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long channel for delay, half of it
xdrvd1_n    p1d       delay1_2  vss       vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 100 fF of switch gates in 0.3 ns
xdrvd1_p    p1d       delay1_2  vdd       vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the NMOS, 2x for hole mobility
xpred1_n    pred1     delay1_2  vss       vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pre-driver, fan-out of about 4
xpred1_p    pred1     delay1_2  vdd       vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the NMOS, 2x for hole mobility
xdrvdb1_n   p1d_b     pred1     vss       vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 330 fF: the sampling gates' PMOS of both integrators
xdrvdb1_p   p1d_b     pred1     vdd       vdd  sky130_fd_pr__pfet_01v8     w=12   l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ as the NMOS, 2x for hole mobility

* gap delay after p1d_b
xgap1_a_n   gap1_a    p1d_b     vss       vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the RC
xgap1_a_p   gap1_a    p1d_b     vdd       vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the NMOS, 2x for hole mobility
xgap1_r     gap1_a    gap1_rc   vss  sky130_fd_pr__res_high_po  w=1    l=51     $ 17.0 kOhm: centres the gap between ff_cold and ss_hot with the real phase loads
xgap1_c     gap1_rc   vss   sky130_fd_pr__cap_mim_m3_1  w=10   l=10     $ 0.2 pF, bottom plate on vss
xgap1_d_n   gap1_d    gap1_rc   vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold: the gap spreads less over the corners
xgap1_d_p   gap1_d    gap1_rc   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold, shortest pfet_01v8_lvt


* phase 2, a three-input NAND of div_b, en and the other family's gap reader
xpre2_na    pre2      div_b     pre2_m1   vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ three in series, as a 1 um pull-down
xpre2_nb    pre2_m1   en        pre2_m2   vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ three in series, as a 1 um pull-down
xpre2_nc    pre2_m2   gap1_d    vss       vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ three in series, as a 1 um pull-down
xpre2_pa    pre2      div_b     vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ single pull-up, fan-out of about 4
xpre2_pb    pre2      en        vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ single pull-up, fan-out of about 4
xpre2_pc    pre2      gap1_d    vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ single pull-up, fan-out of about 4
xdrv2_n     p2        pre2      vss       vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 100 fF of switch gates in 0.3 ns
xdrv2_p     p2        pre2      vdd       vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the NMOS, 2x for hole mobility

* p2d delay, about 1 ns
xdelay2_1_n delay2_1  pre2      vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.7  ad=0.14 as=0.14 pd=1.58 ps=1.58  $ long channel for delay, half of it
xdelay2_1_p delay2_1  pre2      vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.7  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long channel for delay, half of it
xdelay2_2_n delay2_2  delay2_1  vss       vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.7  ad=0.14 as=0.14 pd=1.58 ps=1.58  $ long channel for delay, half of it
xdelay2_2_p delay2_2  delay2_1  vdd       vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.7  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long channel for delay, half of it
xdrvd2_n    p2d       delay2_2  vss       vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 100 fF of switch gates in 0.3 ns
xdrvd2_p    p2d       delay2_2  vdd       vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the NMOS, 2x for hole mobility
xpred2_n    pred2     delay2_2  vss       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pre-driver, fan-out of about 4
xpred2_p    pred2     delay2_2  vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the NMOS, 2x for hole mobility
xdrvdb2_n   p2d_b     pred2     vss       vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 100 fF of switch gates in 0.3 ns
xdrvdb2_p   p2d_b     pred2     vdd       vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the NMOS, 2x for hole mobility

* gap delay after p2d_b
xgap2_a_n   gap2_a    p2d_b     vss       vss  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the RC
xgap2_a_p   gap2_a    p2d_b     vdd       vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the NMOS, 2x for hole mobility
xgap2_r     gap2_a    gap2_rc   vss  sky130_fd_pr__res_high_po  w=1    l=58     $ 19.3 kOhm: also covers the DAC lines, which end 0.3 to 0.6 ns after p2d
xgap2_c     gap2_rc   vss   sky130_fd_pr__cap_mim_m3_1  w=10   l=10     $ 0.2 pF, bottom plate on vss
xgap2_d_n   gap2_d    gap2_rc   vss       vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold: the gap spreads less over the corners
xgap2_d_p   gap2_d    gap2_rc   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold, shortest pfet_01v8_lvt


* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

cw_p1       p1       vss  10f   $ estimate, route to the integrators
cw_p1d      p1d      vss  10f   $ estimate, route to the integrators
cw_p1d_b    p1d_b    vss  10f   $ estimate, route to the integrators
cw_p2       p2       vss  10f   $ estimate, route to the integrators
cw_p2d      p2d      vss  10f   $ estimate, route to the integrators
cw_p2d_b    p2d_b    vss  10f   $ estimate, route to the integrators
cw_strobe   strobe   vss  10f   $ estimate, route to the integrators
cw_rst      rst      vss  10f   $ estimate, route to the integrators
cw_rst_b    rst_b    vss  10f   $ estimate, route to the integrators
cw_clk_bit  clk_bit  vss  5f    $ estimate
cw_ck       ck       vss  3f    $ estimate, local fan-out
cw_ck_b     ck_b     vss  3f    $ estimate, local fan-out
cw_div      div      vss  3f    $ estimate, local fan-out
cw_div_b    div_b    vss  3f    $ estimate, local fan-out
cw_rst_int  rst_int  vss  3f    $ estimate, local fan-out
cw_rst_int_b rst_int_b vss  3f    $ estimate, local fan-out

.ends clock_generator
