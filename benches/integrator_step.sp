integrator_step: integrator 1 settling of a 0.4 V step on the clock generator's phases
* ---------------------------------------------------------------------------
* integrator_step.sp    Integrator 1 settling of the DAC step
* ---------------------------------------------------------------------------

.include $ROOT/circuits/integrator1.spice
.include $ROOT/circuits/integrator2.spice
.include $ROOT/circuits/tgate.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/clock_generator.spice
.include $ROOT/circuits/dac_decoder.spice
.include $ROOT/benches/integrator_long_phases.spice
.include $ROOT/benches/integrator_fixture.spice

* Level +1 in the first long phase 2 (step -0.4 V), level -1 in the second
* (step +0.4 V), with the input at zero.

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

vinp      inp_src     0  {vdd/2}
vinn      inn_src     0  {vdd/2}

* The bits change a quarter of a clk period before each phase 2, after the
* strobe, as the quantizer's latches do. Level 0 is (0, 1), +1 is (1, 1)
* and -1 is (0, 0).
vqhigh    qhigh_src   0  pwl(0 0
+                           {b1-tclk/4} 0      {b1-tclk/4+0.3n} {vdd}
+                           {b2-tclk/4} {vdd}  {b2-tclk/4+0.3n} 0)
vqlow     qlow_src    0  pwl(0 {vdd}
+                           {b2-tclk/4} {vdd}  {b2-tclk/4+0.3n} 0)

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.option klu
.control
save v(v1p) v(v1n) v(p2)
tran 0.5n 1.55u 0 1n
let v1 = v(v1p) - v(v1n)
let phase2 = v(p2)
set wr_singlescale
set wr_vecnames
wrdata step.txt v1 phase2
.endc

.end
