quantizer_threshold
* ---------------------------------------------------------------------------
* quantizer_threshold.sp    Quantizer thresholds and full-range decisions
* ---------------------------------------------------------------------------

.include $ROOT/circuits/quantizer.spice

* ---------------------------------------------------------------------------
* Decision sequence
* ---------------------------------------------------------------------------

* One quantizer sees three blocks of decisions, at v2 common modes of
* vcm - 20 mV, vcm and vcm + 20 mV. Each block holds a full-range part, in
* which a ramp from -0.7 V to +0.7 V in 20 mV steps alternates with its
* mirror image so that every decision follows a large jump, and two
* threshold sweeps in 2 mV steps, up through -VREF/4 and down through
* +VREF/4.
.param period     = 20n
.param start      = 60n
.param ramp_count = 71
.param full_count = {2*ramp_count}
.param sweep      = 60
.param block      = {full_count + 2*sweep}
.param ramp_from  = -0.7
.param ramp_step  = 0.02
.param sweep_step = 0.002
.param low_from   = -0.26
.param high_from  = 0.26
.param stop       = {start + 3*block*period}

* The run length below is stop, typed out because control lines take no
* parameters.

* ---------------------------------------------------------------------------
* Supply, strobe and reset
* ---------------------------------------------------------------------------

* The strobe rises 8 ns into each decision and stays high for 10 ns. v2
* moves 2 ns after the strobe falls and settles for 10 ns, as in phase 2.
vdd      vdd     0  {vdd}
vstrobe  strobe  0  pulse(0 {vdd} {start + 8n} 0.3n 0.3n 9.7n {period})
vrst     rst     0  pwl(0 {vdd} 30n {vdd} 30.3n 0)

* This source only puts a time point at every v2 step, so the steps below
* are never taken inside a long time step.
vmark    mark    0  pulse(0 1 {start} 0.2n 0.2n 9.8n {period})
rmark    mark    0  1k

* ---------------------------------------------------------------------------
* v2 source
* ---------------------------------------------------------------------------

* k counts decisions from start, block picks the common mode and step the
* place inside the block.
.func step_index() {max(0, floor((time - start)/period))}
.func step_place(k) {k - block*floor(k/block)}
.func ramp_value(j) {ramp_from + ramp_step*j}
.func full_range_value(m) {(1 - 2*(m - 2*floor(m/2)))*ramp_value(floor(m/2))}
.func rising_sweep(m) {low_from + sweep_step*(m - full_count)}
.func falling_sweep(m) {high_from - sweep_step*(m - full_count - sweep)}
.func sweep_value(m) {rising_sweep(m) + u(m - full_count - sweep + 0.5)*(falling_sweep(m) - rising_sweep(m))}
.func v2_value(m) {full_range_value(m) + u(m - full_count + 0.5)*(sweep_value(m) - full_range_value(m))}
.func cm_shift(k) {0.02*(floor(k/block) - 1)}

bdiff  diff  0  v = v2_value(step_place(step_index()))
bcm    cm    0  v = cm_shift(step_index())

* The common mode is taken from the ladder's own vcm, which OTA2's CMFB
* follows in the loop. OTA2's output in its hold phase: about 1 kOhm of closed-loop output
* impedance, and 0.5 pF at the node for a kickback of a few hundred ps
* (drain junctions of the output stage, Ci2 in series with the floating
* summing node, the Miller capacitor behind its nulling resistor and the
* first-stage node, and the CMFB sensing capacitors).
bp     v2p_source  0  v = v(vcm) + v(cm) + v(diff)/2
bn     v2n_source  0  v = v(vcm) + v(cm) - v(diff)/2
rp     v2p_source  v2p  1k
rn     v2n_source  v2n  1k
cp     v2p  0  0.5p
cn     v2n  0  0.5p

* ---------------------------------------------------------------------------
* Reference and quantizer
* ---------------------------------------------------------------------------

vrefp    refp_source  0  {vdd/2 + 0.4}
vrefn    refn_source  0  {vdd/2 - 0.4}
rrefp    refp_source  refp  10
rrefn    refn_source  refn  10
cboardp  refp  0  100n
cboardn  refn  0  100n
cpinp    refp  0  5p
cpinn    refn  0  5p

xquantizer  vdd 0 v2p v2n refp refn strobe rst q_high q_low vcm  quantizer

* next stage and pin loads
xdecoder  vdd 0 q_high q_low p2d dacp dacp_b dacn dacn_b dacz dacz_b  dac_decoder
vp2d      p2d     0  0
cq_high   q_high  0  20f
cq_low    q_low   0  20f
cvcm      vcm     0  20f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

* trtol = 1: the latch resolves within a few hundred ps, and a looser
* truncation-error bound lets a long time step cross the whole
* regeneration, which then settles at random.
.options trtol=1

.control
set wr_singlescale
set wr_vecnames
save strobe v2p v2n vcm refp refn q_high q_low
tran 1n 15.78u
wrdata decisions.txt v(strobe) v(v2p) v(v2n) v(vcm) v(refp) v(refn) v(q_high) v(q_low)
.endc

.end
