integrator_large: integrator 1 settling of the largest in-loop step on the clock generator's phases
* ---------------------------------------------------------------------------
* integrator_large.sp    Integrator 1 settling of the largest loop step
* ---------------------------------------------------------------------------

.include $ROOT/circuits/integrator1.spice
.include $ROOT/circuits/integrator2.spice
.include $ROOT/circuits/tgate.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/clock_generator.spice
.include $ROOT/circuits/dac_decoder.spice
.include $ROOT/benches/integrator_long_phases.spice
.include $ROOT/benches/integrator_fixture.spice

* The input at 0.95 FS against the opposite DAC level, the largest step of
* the running loop: +0.95 FS with level -1 in the first long phase 2 (step
* +0.78 V), then -0.95 FS with level +1 (step -0.78 V). The input moves in
* the middle of a phase 2, while the sampling gates are open, and has
* settled by the next phase 1.
.param swing   = {0.95*0.4}
.param t_plus  = {a0 + 2.5*tclk}
.param t_minus = {b1 + tlong/2}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

vinp      inp_src     0  pwl(0 {vdd/2}
+                           {t_plus}  {vdd/2}        {t_plus+edge}  {vdd/2+swing}
+                           {t_minus} {vdd/2+swing}  {t_minus+edge} {vdd/2-swing})
vinn      inn_src     0  pwl(0 {vdd/2}
+                           {t_plus}  {vdd/2}        {t_plus+edge}  {vdd/2-swing}
+                           {t_minus} {vdd/2-swing}  {t_minus+edge} {vdd/2+swing})

* Level -1 (0, 0) for the first long phase, +1 (1, 1) for the second
vqhigh    qhigh_src   0  pwl(0 0
+                           {b2-tclk/4} 0      {b2-tclk/4+0.3n} {vdd})
vqlow     qlow_src    0  pwl(0 {vdd}
+                           {b1-tclk/4} {vdd}  {b1-tclk/4+0.3n} 0
+                           {b2-tclk/4} 0      {b2-tclk/4+0.3n} {vdd})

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
