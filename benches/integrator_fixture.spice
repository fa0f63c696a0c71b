* ---------------------------------------------------------------------------
* integrator_fixture.spice    Integrator 1 with its clocks and next stage
* ---------------------------------------------------------------------------

* Shared by the integrator decks, which include the blocks' own files and
* add the clock, rst_n, the input and the quantizer-bit sources. Each deck
* sets the supply ramp and the enable step (supply_start, tramp,
* enable_start, ten).

* ---------------------------------------------------------------------------
* Supplies, bias and enable
* ---------------------------------------------------------------------------

vdd       vdd         0  pwl(0 {supply_start} {tramp} {vdd})
vss       vss         0  0

ibias     0           ibias  10u
rbias     ibias       0      10meg
cbias     ibias       0      2p

ven       en_src      0  pwl(0 {enable_start} {ten} {enable_start} {ten+edge} {vdd})
ren       en_src      en     50
cen       en          0      2p

xbias     vdd vss ibias en ib1 ib2 vcmi  bias

* ---------------------------------------------------------------------------
* Reference and common mode
* ---------------------------------------------------------------------------

vrefp     refp_src    0  {vdd/2+0.4}
rrefp     refp_src    refp   10
cdrefp    refp        0      100n
cprefp    refp        0      5p
vrefn     refn_src    0  {vdd/2-0.4}
rrefn     refn_src    refn   10
cdrefn    refn        0      100n
cprefn    refn        0      5p

* vcm stands for the quantizer ladder's middle tap: its Thevenin resistance
* (80 kOhm ladder) and an estimated 2 pF of tap decoupling.
vvcm      vcm_src     0  {vdd/2}
rvcm      vcm_src     vcm    20k
cvcm      vcm         0      2p

* ---------------------------------------------------------------------------
* Pins, clock generator and DAC decoder
* ---------------------------------------------------------------------------

rinp      inp_src     inp    1k
cinp      inp         0      5p
rinn      inn_src     inn    1k
cinn      inn         0      5p

rclk      clk_src     clk    50
cclk      clk         0      2p
rrst      rst_src     rst_n  50
crst      rst_n       0      2p

xclock    vdd vss clk rst_n en p1 p1d p1d_b p2 p2d p2d_b strobe rst rst_b clk_bit
+         clock_generator
cbit      clk_bit     0      20f

* The bits come from bench sources behind the output resistance of the
* quantizer's latches.
rqhigh    qhigh_src   q_high 2k
rqlow     qlow_src    q_low  2k
cqhigh    q_high      0      20f
cqlow     q_low       0      20f

xdac      vdd vss q_high q_low p2d dacp dacp_b dacn dacn_b dacz dacz_b  dac_decoder

* ---------------------------------------------------------------------------
* Integrator 1 and its next stage
* ---------------------------------------------------------------------------

xint1  vdd vss inp inn refp refn v1p v1n vcm vcmi ib1 en
+      p1 p1d p1d_b p2 p2d p2d_b dacp dacp_b dacn dacn_b dacz dacz_b rst rst_b
+      integrator1

xint2  vdd vss v1p v1n inp inn refp refn v2p v2n vcm vcmi ib2 en
+      p1 p1d p1d_b p2 p2d p2d_b dacp dacp_b dacn dacn_b dacz dacz_b rst rst_b
+      integrator2

* Comparator inputs of the quantizer, an estimate
cv2p   v2p   0  20f
cv2n   v2n   0  20f

* Phase and DAC lines between the blocks, as in the modulator
cw_p1       p1      0 20f
cw_p1d      p1d     0 20f
cw_p1d_b    p1d_b   0 20f
cw_p2       p2      0 20f
cw_p2d      p2d     0 20f
cw_p2d_b    p2d_b   0 20f
cw_dacp     dacp    0 20f
cw_dacp_b   dacp_b  0 20f
cw_dacn     dacn    0 20f
cw_dacn_b   dacn_b  0 20f
cw_dacz     dacz    0 20f
cw_dacz_b   dacz_b  0 20f
cw_rst      rst     0 20f
cw_rst_b    rst_b   0 20f
