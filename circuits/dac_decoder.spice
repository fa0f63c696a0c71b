* ---------------------------------------------------------------------------
* dac_decoder.spice    Quantizer bits to three-level DAC phases
* ---------------------------------------------------------------------------

.subckt dac_decoder vdd vss q_high q_low p2d dacp dacp_b dacn dacn_b dacz dacz_b

* ---------------------------------------------------------------------------
* Input inverters
* ---------------------------------------------------------------------------

xhigh_b_n  high_b  q_high  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum logic
xhigh_b_p  high_b  q_high  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic, 2x for hole mobility
xlow_b_n   low_b   q_low   vss  vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum logic
xlow_b_p   low_b   q_low   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic, 2x for hole mobility

* ---------------------------------------------------------------------------
* Level +1: dacp = p2d & q_high & q_low
* ---------------------------------------------------------------------------

xp_nand_n1  p_sel    p2d     p_mid1  vss  sky130_fd_pr__nfet_01v8  w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ three in series, 3x minimum
xp_nand_n2  p_mid1   q_high  p_mid2  vss  sky130_fd_pr__nfet_01v8  w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ three in series
xp_nand_n3  p_mid2   q_low   vss     vss  sky130_fd_pr__nfet_01v8  w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ three in series
xp_nand_p1  p_sel    p2d     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xp_nand_p2  p_sel    q_high  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xp_nand_p3  p_sel    q_low   vdd     vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xp_inv_n    p_sel_b  p_sel   vss     vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pre-driver, fan-out of about 4
xp_inv_p    p_sel_b  p_sel   vdd     vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the NMOS, 2x for hole mobility
xp_drv_n    dacp     p_sel   vss     vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 50 fF of switch gates in 0.3 ns
xp_drv_p    dacp     p_sel   vdd     vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 50 fF of switch gates in 0.3 ns
xpb_drv_n   dacp_b   p_sel_b vss     vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 280 fF: two 40 um and two 10 um PMOS gates
xpb_drv_p   dacp_b   p_sel_b vdd     vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as the NMOS, 2x for hole mobility

* ---------------------------------------------------------------------------
* Level -1: dacn = p2d & !q_high & !q_low
* ---------------------------------------------------------------------------

xn_nand_n1  n_sel    p2d     n_mid1  vss  sky130_fd_pr__nfet_01v8  w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ three in series, 3x minimum
xn_nand_n2  n_mid1   high_b  n_mid2  vss  sky130_fd_pr__nfet_01v8  w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ three in series
xn_nand_n3  n_mid2   low_b   vss     vss  sky130_fd_pr__nfet_01v8  w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ three in series
xn_nand_p1  n_sel    p2d     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xn_nand_p2  n_sel    high_b  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xn_nand_p3  n_sel    low_b   vdd     vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xn_inv_n    n_sel_b  n_sel   vss     vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pre-driver, fan-out of about 4
xn_inv_p    n_sel_b  n_sel   vdd     vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the NMOS, 2x for hole mobility
xn_drv_n    dacn     n_sel   vss     vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 50 fF of switch gates in 0.3 ns
xn_drv_p    dacn     n_sel   vdd     vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 50 fF of switch gates in 0.3 ns
xnb_drv_n   dacn_b   n_sel_b vss     vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 280 fF: two 40 um and two 10 um PMOS gates
xnb_drv_p   dacn_b   n_sel_b vdd     vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as the NMOS, 2x for hole mobility

* ---------------------------------------------------------------------------
* Level 0: dacz = p2d & (q_high ^ q_low)
* ---------------------------------------------------------------------------

* same, the XNOR as AOI22
xs_aoi_n1   same     q_high  s_mid1  vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series, 2x minimum
xs_aoi_n2   s_mid1   low_b   vss     vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xs_aoi_n3   same     high_b  s_mid2  vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xs_aoi_n4   s_mid2   q_low   vss     vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xs_aoi_p1   s_top    q_high  vdd     vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series, 2x for hole mobility
xs_aoi_p2   s_top    low_b   vdd     vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series
xs_aoi_p3   same     high_b  s_top   vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series
xs_aoi_p4   same     q_low   s_top   vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series
xs_inv_n    differ   same    vss     vss  sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ minimum logic
xs_inv_p    differ   same    vdd     vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic

xz_nand_n1  z_sel    p2d     z_mid   vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series, 2x minimum
xz_nand_n2  z_mid    differ  vss     vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series
xz_nand_p1  z_sel    p2d     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xz_nand_p2  z_sel    differ  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ single pull-up
xz_inv_n    z_sel_b  z_sel   vss     vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pre-driver, fan-out of about 4
xz_inv_p    z_sel_b  z_sel   vdd     vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the NMOS, 2x for hole mobility
xz_drv_n    dacz     z_sel   vss     vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 50 fF of switch gates in 0.3 ns
xz_drv_p    dacz     z_sel   vdd     vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 50 fF of switch gates in 0.3 ns
xzb_drv_n   dacz_b   z_sel_b vss     vss  sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 150 fF: one 40 um and one 10 um PMOS gate
xzb_drv_p   dacz_b   z_sel_b vdd     vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the NMOS, 2x for hole mobility

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

cw_dacp    dacp    vss  5f   $ estimate, local wiring only
cw_dacp_b  dacp_b  vss  5f   $ estimate
cw_dacn    dacn    vss  5f   $ estimate
cw_dacn_b  dacn_b  vss  5f   $ estimate
cw_dacz    dacz    vss  5f   $ estimate
cw_dacz_b  dacz_b  vss  5f   $ estimate
cw_p_sel   p_sel   vss  1f   $ estimate
cw_n_sel   n_sel   vss  1f   $ estimate
cw_z_sel   z_sel   vss  1f   $ estimate

.ends dac_decoder
