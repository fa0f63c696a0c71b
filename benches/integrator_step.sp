integrator_step: integrator 1 settling of a 0.4 V step, integrator 2 load
* ---------------------------------------------------------------------------
* integrator_step.sp    Integrator 1 step settling with its next stage
* ---------------------------------------------------------------------------

.include $ROOT/circuits/integrator1.spice
.include $ROOT/circuits/integrator2.spice
.include $ROOT/circuits/tgate.spice
.include $ROOT/circuits/bias.spice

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
* Reference, input and common mode
* ---------------------------------------------------------------------------

vrefp     refp_src    0  {vdd/2+0.4}
rrefp     refp_src    refp   10
cdrefp    refp        0      100n
cprefp    refp        0      5p
vrefn     refn_src    0  {vdd/2-0.4}
rrefn     refn_src    refn   10
cdrefn    refn        0      100n
cprefn    refn        0      5p

* Zero differential input: the steps come from the DAC alone.
vinp      inp_src     0  {vdd/2}
rinp      inp_src     inp    1k
cinp      inp         0      5p
vinn      inn_src     0  {vdd/2}
rinn      inn_src     inn    1k
cinn      inn         0      5p

* vcm stands for the quantizer ladder's middle tap: its Thevenin resistance
* (80 kOhm ladder) and an estimated 2 pF of tap decoupling.
vvcm      vcm_src     0  {vdd/2}
rvcm      vcm_src     vcm    20k
cvcm      vcm         0      2p

* ---------------------------------------------------------------------------
* Clock phases
* ---------------------------------------------------------------------------

* Reset is released at 200 ns, inside the first phase 1. Phase 2 then runs
* once at its ordinary length with level 0, and twice for 500 ns so that the
* final value shows any slow tail: level +1 (step -0.4 V), then level -1
* (step +0.4 V). Edges are 0.4 ns, the delayed phases trail by 1 ns and the
* gap is 2 ns.
vp1      p1_src      0  pwl(0 {vdd}
+                           298n {vdd}     298.4n 0
+                        397.65n 0        398.05n {vdd}     493.3n {vdd}     493.7n 0
+                         995.3n 0         995.7n {vdd}   1090.95n {vdd}   1091.35n 0
+                       1592.95n 0       1593.35n {vdd})
vp1_b    p1_b_src    0  pwl(0 0
+                           298n 0         298.4n {vdd}
+                        397.65n {vdd}    398.05n 0         493.3n 0         493.7n {vdd}
+                         995.3n {vdd}     995.7n 0       1090.95n 0       1091.35n {vdd}
+                       1592.95n {vdd}   1593.35n 0)
vp1d     p1d_src     0  pwl(0 {vdd}
+                           299n {vdd}     299.4n 0
+                        398.65n 0        399.05n {vdd}     494.3n {vdd}     494.7n 0
+                         996.3n 0         996.7n {vdd}   1091.95n {vdd}   1092.35n 0
+                       1593.95n 0       1594.35n {vdd})
vp1d_b   p1d_b_src   0  pwl(0 0
+                           299n 0         299.4n {vdd}
+                        398.65n {vdd}    399.05n 0         494.3n 0         494.7n {vdd}
+                         996.3n {vdd}     996.7n 0       1091.95n 0       1092.35n {vdd}
+                       1593.95n {vdd}   1594.35n 0)
vp2      p2_src      0  pwl(0 0
+                           300n 0         300.4n {vdd}    395.65n {vdd}    396.05n 0
+                         495.3n 0         495.7n {vdd}     993.3n {vdd}     993.7n 0
+                       1092.95n 0       1093.35n {vdd}   1590.95n {vdd}   1591.35n 0)
vp2_b    p2_b_src    0  pwl(0 {vdd}
+                           300n {vdd}     300.4n 0        395.65n 0        396.05n {vdd}
+                         495.3n {vdd}     495.7n 0         993.3n 0         993.7n {vdd}
+                       1092.95n {vdd}   1093.35n 0       1590.95n 0       1591.35n {vdd})
vp2d     p2d_src     0  pwl(0 0
+                           301n 0         301.4n {vdd}    396.65n {vdd}    397.05n 0
+                         496.3n 0         496.7n {vdd}     994.3n {vdd}     994.7n 0
+                       1093.95n 0       1094.35n {vdd}   1591.95n {vdd}   1592.35n 0)
vp2d_b   p2d_b_src   0  pwl(0 {vdd}
+                           301n {vdd}     301.4n 0        396.65n 0        397.05n {vdd}
+                         496.3n {vdd}     496.7n 0         994.3n 0         994.7n {vdd}
+                       1093.95n {vdd}   1094.35n 0       1591.95n 0       1592.35n {vdd})
vdacp    dacp_src    0  pwl(0 0
+                         496.3n 0         496.7n {vdd}     994.3n {vdd}     994.7n 0)
vdacp_b  dacp_b_src  0  pwl(0 {vdd}
+                         496.3n {vdd}     496.7n 0         994.3n 0         994.7n {vdd})
vdacn    dacn_src    0  pwl(0 0
+                       1093.95n 0       1094.35n {vdd}   1591.95n {vdd}   1592.35n 0)
vdacn_b  dacn_b_src  0  pwl(0 {vdd}
+                       1093.95n {vdd}   1094.35n 0       1591.95n 0       1592.35n {vdd})
vdacz    dacz_src    0  pwl(0 0
+                           301n 0         301.4n {vdd}    396.65n {vdd}    397.05n 0)
vdacz_b  dacz_b_src  0  pwl(0 {vdd}
+                           301n {vdd}     301.4n 0        396.65n 0        397.05n {vdd})
vrst     rst_src     0  pwl(0 {vdd}      200n {vdd}     200.4n 0)
vrst_b   rst_b_src   0  pwl(0 0          200n 0         200.4n {vdd})

* Phase drivers: 50 Ohm each
rp1      p1_src      p1      50
rp1_b    p1_b_src    p1_b    50
rp1d     p1d_src     p1d     50
rp1d_b   p1d_b_src   p1d_b   50
rp2      p2_src      p2      50
rp2_b    p2_b_src    p2_b    50
rp2d     p2d_src     p2d     50
rp2d_b   p2d_b_src   p2d_b   50
rdacp    dacp_src    dacp    50
rdacp_b  dacp_b_src  dacp_b  50
rdacn    dacn_src    dacn    50
rdacn_b  dacn_b_src  dacn_b  50
rdacz    dacz_src    dacz    50
rdacz_b  dacz_b_src  dacz_b  50
rrst     rst_src     rst     50
rrst_b   rst_b_src   rst_b   50

* ---------------------------------------------------------------------------
* Integrator 1 and its next stage
* ---------------------------------------------------------------------------

xint1  vdd vss inp inn refp refn v1p v1n vcm vcmi ib1 en
+      p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dacp dacp_b dacn dacn_b dacz dacz_b rst rst_b
+      integrator1

xint2  vdd vss v1p v1n inp inn refp refn v2p v2n vcm vcmi ib2 en
+      p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dacp dacp_b dacn dacn_b dacz dacz_b rst rst_b
+      integrator2

* Comparator inputs of the quantizer, an estimate
cv2p   v2p   0  20f
cv2n   v2n   0  20f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.control
save v(v1p) v(v1n) v(p2)
tran 0.1n 1600n
let v1 = v(v1p) - v(v1n)
let phase2 = v(p2)
set wr_singlescale
set wr_vecnames
wrdata step.txt v1 phase2
.endc

.end
