* ---------------------------------------------------------------------------
* integrator_fixture.spice    Integrator 1 with its clocks and next stage
* ---------------------------------------------------------------------------

* Shared by the integrator step decks, which include the blocks' own files
* and add the input and quantizer-bit sources.

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

* clk stays low through reset and starts 20 ns after rst_n rises; the
* synchronizer releases the loop on the second falling edge. One normal
* phase 2 follows, then two blocks of a 350 ns phase 2 (starting at b1 and
* b2) and a normal phase 1, so that each final value shows any slow tail.
.param tclk    = 97.65625n
.param tlong   = 350n
.param edge    = 1n
.param release = 200n
.param a0      = {release + 20n}
.param b1      = {a0 + 4*tclk}
.param b2      = {b1 + tlong + tclk}
.param b3      = {b2 + tlong + tclk}

vclk      clk_src     0  pwl(0 0
+   {a0}                0       {a0+edge}               {vdd}
+   {a0+tclk/2}         {vdd}   {a0+tclk/2+edge}        0
+   {a0+tclk}           0       {a0+tclk+edge}          {vdd}
+   {a0+1.5*tclk}       {vdd}   {a0+1.5*tclk+edge}      0
+   {a0+2*tclk}         0       {a0+2*tclk+edge}        {vdd}
+   {a0+2.5*tclk}       {vdd}   {a0+2.5*tclk+edge}      0
+   {a0+3*tclk}         0       {a0+3*tclk+edge}        {vdd}
+   {a0+3.5*tclk}       {vdd}   {a0+3.5*tclk+edge}      0
+   {b1}                0       {b1+edge}               {vdd}
+   {b1+tlong/2}        {vdd}   {b1+tlong/2+edge}       0
+   {b1+tlong}          0       {b1+tlong+edge}         {vdd}
+   {b1+tlong+tclk/2}   {vdd}   {b1+tlong+tclk/2+edge}  0
+   {b2}                0       {b2+edge}               {vdd}
+   {b2+tlong/2}        {vdd}   {b2+tlong/2+edge}       0
+   {b2+tlong}          0       {b2+tlong+edge}         {vdd}
+   {b2+tlong+tclk/2}   {vdd}   {b2+tlong+tclk/2+edge}  0
+   {b3}                0       {b3+edge}               {vdd})
vrst      rst_src     0  pwl(0 0 {release} 0 {release+edge} {vdd})

* ---------------------------------------------------------------------------
* Supplies, bias and enable
* ---------------------------------------------------------------------------

vdd       vdd         0  {vdd}
vss       vss         0  0

ibias     0           ibias  10u
rbias     ibias       0      10meg
cbias     ibias       0      2p

ven       en_src      0  {vdd}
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
