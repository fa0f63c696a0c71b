* ---------------------------------------------------------------------------
* modulator.spice    Vensig second-order three-level modulator, top level
* ---------------------------------------------------------------------------

.subckt modulator vdd vss inp inn refp refn ibias clk rst_n en q_high q_low clk_bit clear_n

* ---------------------------------------------------------------------------
* Bias and clocks
* ---------------------------------------------------------------------------

xbias   vdd vss ibias en ib1 ib2 vcmi bias

xclock  vdd vss clk rst_n en p1 p1d p1d_b p2 p2d p2d_b strobe rst clear_n
+       clk_bit clock_generator

* ---------------------------------------------------------------------------
* Loop
* ---------------------------------------------------------------------------

xint1   vdd vss inp inn refp refn v1p v1n vcm vcmi ib1 en
+       p1 p1d p1d_b p2 p2d p2d_b dacp dacp_b dacn dacn_b dacz dacz_b rst clear_n
+       integrator1

xint2   vdd vss v1p v1n inp inn refp refn v2p v2n vcm vcmi ib2 en
+       p1 p1d p1d_b p2 p2d p2d_b dacp dacp_b dacn dacn_b dacz dacz_b rst clear_n
+       integrator2

xquant  vdd vss v2p v2n refp refn p1 p2 p2d p2d_b strobe rst q_high q_low vcm quantizer

xdac    vdd vss q_high q_low p2d dacp dacp_b dacn dacn_b dacz dacz_b dac_decoder

* ---------------------------------------------------------------------------
* Estimated wire loads between blocks
* ---------------------------------------------------------------------------

* Routes of about 100 um on met2 at about 0.1 fF/um, until the top level is drawn
cw_v1p    v1p    vss 10f
cw_v1n    v1n    vss 10f
cw_v2p    v2p    vss 10f
cw_v2n    v2n    vss 10f
cw_vcm    vcm    vss 20f
cw_vcmi   vcmi   vss 20f
cw_ib1    ib1    vss 10f
cw_ib2    ib2    vss 10f
cw_qhigh  q_high vss 10f
cw_qlow   q_low  vss 10f

* Phase lines run to both integrators, about 200 um each
cw_p1       p1      vss 20f
cw_p1d      p1d     vss 20f
cw_p1d_b    p1d_b   vss 20f
cw_p2       p2      vss 20f
cw_p2d      p2d     vss 20f
cw_p2d_b    p2d_b   vss 20f
cw_dacp     dacp    vss 20f
cw_dacp_b   dacp_b  vss 20f
cw_dacn     dacn    vss 20f
cw_dacn_b   dacn_b  vss 20f
cw_dacz     dacz    vss 20f
cw_dacz_b   dacz_b  vss 20f
cw_strobe   strobe  vss 20f
cw_rst      rst     vss 20f
cw_clear_n  clear_n vss 20f

.ends modulator
