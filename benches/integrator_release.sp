integrator_release: output common mode of both integrators after the reset
* ---------------------------------------------------------------------------
* integrator_release.sp    Integrator output common mode from reset
* ---------------------------------------------------------------------------

.include $ROOT/circuits/integrator1.spice
.include $ROOT/circuits/integrator2.spice
.include $ROOT/circuits/tgate.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/clock_generator.spice
.include $ROOT/circuits/dac_decoder.spice
.include $ROOT/benches/integrator_fixture.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

* The modulator's start-up: the supply ramps over 1 us, clk starts at 1 us,
* en rises at 1.5 us, and rst_n rises 26.25 clk periods after clk starts, a
* quarter period after a rising edge. 20 whole periods of the modulator (two
* clk periods each) follow the synchronizer's release.
.param tclk         = 97.65625n
.param edge         = 1n
.param supply_start = 0
.param tramp        = 1u
.param enable_start = 0
.param ten          = 1.5u
.param a0           = 1u
.param release      = {a0 + 26.25*tclk}
.param first        = {a0 + 30*tclk}

vclk      clk_src     0  pulse(0 {vdd} {a0} {edge} {edge} {tclk/2-edge} {tclk})
vrst      rst_src     0  pwl(0 0 {release} 0 {release+edge} {vdd})

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* The input at 0.25 FS, ramped with the supply as in the modulator runs,
* against DAC levels +1, 0, 0, 0 in turn, whose mean it is, so that v1 stays
* within 0.3 V. The bits change a quarter of a clk period before each
* phase 2. Level 0 is (0, 1) and +1 is (1, 1).
vinp      inp_src     0  pwl(0 0 {tramp} {vdd/2 + 0.1})
vinn      inn_src     0  pwl(0 0 {tramp} {vdd/2 - 0.1})
vqhigh    qhigh_src   0  pulse(0 {vdd} {first-tclk/4} 0.3n 0.3n {2*tclk-0.3n} {8*tclk})
vqlow     qlow_src    0  {vdd}

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.option klu
.control
save v(v1p) v(v1n) v(v2p) v(v2n) v(vcm) v(rst)
tran 0.5n 8.2u 0 1n
let v1_cm = (v(v1p) + v(v1n)) / 2
let v2_cm = (v(v2p) + v(v2n)) / 2
let common = v(vcm)
let reset = v(rst)
set wr_singlescale
set wr_vecnames
wrdata release.txt v1_cm v2_cm common reset
.endc

.end
