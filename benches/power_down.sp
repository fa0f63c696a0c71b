power_down: supply and reference currents with en and rst_n low
* ---------------------------------------------------------------------------
* power_down.sp    Modulator currents in power-down, clock running
* ---------------------------------------------------------------------------

.include $ROOT/circuits/integrator1.spice
.include $ROOT/circuits/integrator2.spice
.include $ROOT/circuits/quantizer.spice
.include $ROOT/circuits/modulator.spice

* ---------------------------------------------------------------------------
* Supply, reference and bias
* ---------------------------------------------------------------------------

vsupply  vdd      0        {vdd}

vrefp    refp_src 0        {vdd/2 + 0.4}
rrefp    refp_src refp     10
cdecp    refp     0        100n
cpinp    refp     0        5p
vrefn    refn_src 0        {vdd/2 - 0.4}
rrefn    refn_src refn     10
cdecn    refn     0        100n
cpinn    refn     0        5p

ibias    0        ibias    10u
rbias    ibias    0        10meg
cbias    ibias    0        2p

* ---------------------------------------------------------------------------
* Input, clock and control pins
* ---------------------------------------------------------------------------

* The clock keeps running, as a microcontroller's may while the converter
* sleeps, so the input buffer's switching current is counted.
vinp     inp_src  0        {vdd/2 + 0.1}
rinp     inp_src  inp      1k
cinp     inp      0        5p
vinn     inn_src  0        {vdd/2 - 0.1}
rinn     inn_src  inn      1k
cinn     inn      0        5p

vclk     clk_src  0        pulse(0 {vdd} 10n 1n 1n 47.828n 97.656n)
rclk     clk_src  clk      50
cclk     clk      0        2p
ven      en       0        0
vrst     rst_n    0        0

xdut     vdd 0 inp inn refp refn ibias clk rst_n en q_high q_low clk_bit clear_n modulator
cqhigh   q_high   0        20f
cqlow    q_low    0        20f
cclkbit  clk_bit  0        20f
cclear   clear_n  0        20f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.option klu
.control
save i(vsupply) i(vrefp) i(vrefn)
tran 1n 1.01u
meas tran supply avg i(vsupply) from=0.22u to=1.01u
meas tran into_refp avg i(vrefp) from=0.22u to=1.01u
meas tran into_refn avg i(vrefn) from=0.22u to=1.01u
let idd_off_ua = -supply * 1e6
let iref_off_ua = -into_refp * 1e6
let iref_sink_ua = into_refn * 1e6
echo "idd_off_ua = $&idd_off_ua"
echo "iref_off_ua = $&iref_off_ua"
echo "iref_sink_ua = $&iref_sink_ua"
.endc

.end
