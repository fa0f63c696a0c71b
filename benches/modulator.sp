Vensig modulator from a supply ramp
* ---------------------------------------------------------------------------
* modulator.sp    Whole modulator on transistors, power-up to last code
* ---------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include $ROOT/circuits/integrator2.spice
.include $ROOT/circuits/quantizer.spice
.include $ROOT/circuits/modulator.spice
.include params.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

.param tclk     = {1/10.24e6}
.param tramp    = 1u
.param tclkon   = 1u
.param ten      = 1.5u
* rst_n is released a quarter of a clk period after a rising edge, away from
* both edges, because the reset synchronizer samples on the falling one
.param trelease = {tclkon + 26.25*tclk}
.param tstop    = {trelease + (periods + 1.5)*2*tclk}

* ---------------------------------------------------------------------------
* Supply, reference and bias
* ---------------------------------------------------------------------------

vsupply  vdd      0        pwl(0 0 {tramp} {vdd})

vrefp    refp_src 0        pwl(0 0 {tramp} {vdd/2 + 0.4})
rrefp    refp_src refp     10
cdecp    refp     0        100n
cpinp    refp     0        5p
vrefn    refn_src 0        pwl(0 0 {tramp} {vdd/2 - 0.4})
rrefn    refn_src refn     10
cdecn    refn     0        100n
cpinn    refn     0        5p

ibias    0        ibias    pwl(0 0 {tramp} 10u)
rbias    ibias    0        10meg
cbias    ibias    0        2p

* ---------------------------------------------------------------------------
* Input
* ---------------------------------------------------------------------------

vinp     inp_src  0        pwl(0 0 {tramp} {vdd/2 + input_cm + 0.4*xin})
rinp     inp_src  inp      1k
cinp     inp      0        5p
vinn     inn_src  0        pwl(0 0 {tramp} {vdd/2 + input_cm - 0.4*xin})
rinn     inn_src  inn      1k
cinn     inn      0        5p

* ---------------------------------------------------------------------------
* Clock and control pins
* ---------------------------------------------------------------------------

vclk     clk_src  0        pulse(0 {vdd} {tclkon} 1n 1n {tclk/2 - 1n} {tclk})
rclk     clk_src  clk      50
cclk     clk      0        2p
ven      en_src   0        pwl(0 0 {ten} 0 {ten + 1n} {vdd})
ren      en_src   en       50
cen      en       0        2p
vrst     rst_src  0        pwl(0 0 {trelease} 0 {trelease + 1n} {vdd})
rrst     rst_src  rst_n    50
crst     rst_n    0        2p

* ---------------------------------------------------------------------------
* Time-step marks
* ---------------------------------------------------------------------------

* This source drives nothing. Its corners are breakpoints from 3.5 to 9.5 ns
* after every rising clk edge, where the phases start at tt, ss_cold, ss_hot
* and ff_cold, which keeps the steps across the phase edges to about 0.3 ns.
* A step of 1.15 ns across p2's edge once landed a quantizer latch in its
* other state with none of its inputs acting.
vmarks   marks    0        pwl(0 0 {tclkon} 0
+                             {tclkon + 3.5n} 0 {tclkon + 4.5n} 0 {tclkon + 5.5n} 0
+                             {tclkon + 6.5n} 0 {tclkon + 7.5n} 0 {tclkon + 8.5n} 0
+                             {tclkon + 9.5n} 0 {tclkon + tclk} 0) r={tclkon}
rmarks   marks    0        1k

* ---------------------------------------------------------------------------
* Modulator and output loads
* ---------------------------------------------------------------------------

xdut     vdd 0 inp inn refp refn ibias clk rst_n en q_high q_low clk_bit clear_n modulator
cqhigh   q_high   0        20f
cqlow    q_low    0        20f
cclkbit  clk_bit  0        20f
cclear   clear_n  0        20f

* ---------------------------------------------------------------------------
* Decimator
* ---------------------------------------------------------------------------

* The decimator runs in Icarus through d_cosim. Icarus takes the inputs'
* first values without an event, so a clear that is low from time zero
* never fires the decimator's asynchronous clear and its registers stay
* unknown. The clear is therefore held high for the first nanosecond, so
* that its assertion is an edge.
vpowerup powerup  0        pwl(0 {vdd} 1n {vdd} 1.1n 0)
abits    [clk_bit clear_n q_high q_low powerup] [dclk_bit dclear_pin dq_high dq_low dpowerup] logic_in
aclear   [dclear_pin dpowerup] dclear_n clear_or
adecim   [dclk_bit dclear_n dq_high dq_low]
+        [d15 d14 d13 d12 d11 d10 d9 d8
+         d7 d6 d5 d4 d3 d2 d1 d0 dvalid] decimator
aword    [d15 d14 d13 d12 d11 d10 d9 d8
+         d7 d6 d5 d4 d3 d2 d1 d0 dvalid]
+        [word15 word14 word13 word12 word11 word10 word9 word8
+         word7 word6 word5 word4 word3 word2 word1 word0 valid] logic_out
.model logic_in  adc_bridge in_low=0.9 in_high=0.9
.model clear_or  d_or
.model decimator d_cosim simulation="ivlng" sim_args=["decimator.vvp"]
.model logic_out dac_bridge out_low=0 out_high=1

.include options.spice
.tran 0.5n {tstop} 0 {tmax}
.save v(vdd) i(vsupply) v(refp) i(vrefp) v(refn) i(vrefn) v(ibias)
.save v(rst_n) v(clk_bit) v(q_high) v(q_low) v(xdut.strobe) v(xdut.vcm)
.save v(inp) v(inn)
.save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.save v(valid) v(word15) v(word14) v(word13) v(word12) v(word11) v(word10) v(word9) v(word8)
.save v(word7) v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
rusage traniter accept rejected trantime
wrdata modulator.dat v(vdd) i(vsupply) v(refp) i(vrefp) v(refn) i(vrefn) v(ibias)
+ v(rst_n) v(clk_bit) v(q_high) v(q_low) v(xdut.strobe) v(xdut.vcm)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
+ v(inp) v(inn)
+ v(valid) v(word15) v(word14) v(word13) v(word12) v(word11) v(word10) v(word9) v(word8)
+ v(word7) v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0)
.endc

.end
