quantizer_threshold
* ---------------------------------------------------------------------------
* quantizer_threshold.sp    Quantizer thresholds on integrator 2's output
* ---------------------------------------------------------------------------

.include $ROOT/circuits/integrator2.spice
.include $ROOT/circuits/quantizer.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------

.param tclk       = {1/10.24e6}
.param period     = {2*tclk}
.param tclkon     = 20n
.param trelease   = {tclkon + 2.25*tclk}
.param first_fall = {tclkon + 3.5*tclk}

* Decision k is taken at the strobe that follows clk's falling edge at
* first_fall + k periods. Its v1 plan starts at the falling edge in the
* phase 2 before it, its DAC code at that falling edge, and the common mode
* of the next decision at the next rising edge. These are all edges of the
* clk source, so each change falls on a time point of the simulator.
.func v1_index() {floor((time - first_fall + tclk)/period)}
.func code_index() {floor((time - first_fall)/period)}
.func shift_index() {floor((time - first_fall - tclk/2)/period)}

* ---------------------------------------------------------------------------
* Decision sequence
* ---------------------------------------------------------------------------

* Integrator 2 moves v2 by 0.5 v1 - 0.4 V d in each period, where d is the
* DAC level. Decision 0 reads v2 at 0 V after reset. Then the quantizer sees
* three blocks, one at each shift of OTA2's CMFB reference (-20, 0 and
* +20 mV), and each block searches +VREF/4 and then -VREF/4. A search starts
* on the nominal threshold and moves v2 by 24 mV against the last decision,
* shrinking the move to 0.65 of itself each period, so its six decisions
* end within about 4 mV of a threshold up to 60 mV away. The moves shrink
* by less than half because integrator 2 drifts by about 1 mV a period
* with mismatch, and halving moves then lose the threshold. After the middle block, a full-range part alternates a ramp
* from -0.7 V to +0.25 V with the same ramp 0.45 V higher, so each of its
* decisions follows a jump of about 0.45 V.
.param searches    = 6
.param first_move  = 0.024
.param shrink      = 0.65
.param block       = {2*searches}
.param full_count  = 6
.param full_jump   = 0.45
.param full_step   = {0.95/(full_count - 1)}
.param full_from   = {1 + 2*block}
.param last_from   = {full_from + 2*full_count}
.param decisions   = {last_from + block}

* place in a block; the half counts keep floor clear of rounding
.func block_place(k) {u(full_from - 0.5 - k)*(k - 1 - block*floor((k - 0.5)/block)) + u(k - last_from + 0.5)*(k - last_from)}
.func in_block(k) {u(k - 0.5)*u(full_from - 0.5 - k) + u(k - last_from + 0.5)}
.func search_place(k) {block_place(k) - searches*floor((block_place(k) + 0.5)/searches)}
.func in_high(k) {u(searches - 0.5 - block_place(k))}

* nominal v2 of each decision
.func full_place(k) {k - full_from}
.func full_nominal(k) {-0.7 + full_step*floor((full_place(k) + 0.5)/2) + full_jump*(full_place(k) - 2*floor((full_place(k) + 0.5)/2))}
.func search_nominal(k) {0.2 - 0.4*(1 - in_high(k))}
.func nominal(k) {u(k - 0.5)*(search_nominal(k) + (1 - in_block(k))*(full_nominal(k) - search_nominal(k)))}

.func shift(k) {-0.02 + 0.02*u(k - 1 - block + 0.5) + 0.02*u(k - last_from + 0.5)}

* A search move follows every decision of a search but its last.
.func searching(k) {in_block(k)*u(searches - 1.5 - search_place(k))}
.func move(k) {first_move*exp(ln(shrink)*search_place(k))}
.func jump(k) {nominal(k + 1) - nominal(k)}
.func level(k) {(1 - searching(k))*(u(-jump(k) - 0.3) - u(jump(k) - 0.3))}

* Each plan quantity is a node of its own, so the long expressions are
* evaluated once a time point and not inside v1's own expression.
bindex      index        0  v = v1_index()
bsearching  searching    0  v = searching(v(index))
bhigh       high_search  0  v = in_high(v(index))
bmove       move         0  v = move(v(index))
bgoal       goal         0  v = nominal(v(index) + 1)
blevel      level        0  v = level(v(index))
bcode_index code_index   0  v = code_index()
bcode_level code_level   0  v = level(v(code_index))
bshift_plan shift_plan   0  v = shift(shift_index() + 1)

* ---------------------------------------------------------------------------
* Supply, pins and bias
* ---------------------------------------------------------------------------

vdd      vdd         0  {vdd}

vclk_source  clk_source  0  pulse(0 {vdd} {tclkon} 1n 1n {tclk/2 - 1n} {tclk})
vrst_source  rst_source  0  pwl(0 0 {trelease} 0 {trelease + 1n} {vdd})
ven_source   en_source   0  {vdd}
rclk     clk_source  clk    50
rrst     rst_source  rst_n  50
ren      en_source   en     50
cclk     clk    0  2p
crst     rst_n  0  2p
cen      en     0  2p

ibias    0        ibias  10u
rbias    ibias    0      10meg
cbias    ibias    0      2p

xbias    vdd 0 ibias en ib1 ib2 vcmi  bias

vrefp    refp_source  0  {vdd/2 + 0.4}
vrefn    refn_source  0  {vdd/2 - 0.4}
rrefp    refp_source  refp  10
rrefn    refn_source  refn  10
cboardp  refp  0  100n
cboardn  refn  0  100n
cpinp    refp  0  5p
cpinn    refn  0  5p

* ---------------------------------------------------------------------------
* Clock generator
* ---------------------------------------------------------------------------

xclock   vdd 0 clk rst_n en p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b strobe rst rst_b clk_bit  clock_generator

* Integrator 1's part of the phase-line loads: the clock_phases bench's
* totals less integrator 2's own switches, which are in this deck.
cload_p1     p1      0  25f
cload_p1_b   p1_b    0  20f
cload_p1d    p1d     0  40f
cload_p1d_b  p1d_b   0  225f
cload_p2     p2      0  25f
cload_p2_b   p2_b    0  20f
cload_p2d    p2d     0  25f
cload_p2d_b  p2d_b   0  25f
cload_rst    rst     0  35f
cload_rst_b  rst_b   0  35f
cload_bit    clk_bit 0  20f

* ---------------------------------------------------------------------------
* v1, input and integrator 2
* ---------------------------------------------------------------------------

* v1 stands for OTA1's output: about 1 kOhm of closed-loop output impedance
* and 0.2 pF of its own node. It is sampled at the end of phase 1, when v2
* and the quantizer's outputs are still. A search step moves v2 against the
* decision just taken, and any other step takes v2 from its present value
* to the next nominal one.
bdecided  decided     0  v = (v(high_search)*v(q_high) + (1 - v(high_search))*v(q_low))/{vdd}
bv1       v1          0  v = v(searching)*2*v(move)*(1 - 2*v(decided)) + (1 - v(searching))*(2*(v(goal) - v(v2p) + v(v2n)) + 0.8*v(level))
bv1p      v1p_source  0  v = {vdd/2} + v(v1)/2
bv1n      v1n_source  0  v = {vdd/2} - v(v1)/2
rv1p     v1p_source  v1p  1k
rv1n     v1n_source  v1n  1k
cv1p     v1p  0  0.2p
cv1n     v1n  0  0.2p

vinp     inp_source  0  {vdd/2}
vinn     inn_source  0  {vdd/2}
rinp     inp_source  inp  1k
rinn     inn_source  inn  1k
cinp     inp  0  5p
cinn     inn  0  5p

* OTA2's CMFB reference alone is moved, so v2 takes the common mode that
* the loop would give it at each shift while the ladder stays put.
bshift   vcm_ota  vcm  v = v(shift_plan)

xint2    vdd 0 v1p v1n inp inn refp refn v2p v2n vcm_ota vcmi ib2 en
+        p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b dacp dacp_b dacn dacn_b dacz dacz_b rst rst_b
+        integrator2

* ---------------------------------------------------------------------------
* DAC codes for integrator 2
* ---------------------------------------------------------------------------

* A decoder of its own drives integrator 2's DAC switches from the planned
* levels. Integrator 1's part of the DAC-line loads is added.
bcode_high  code_high  0  v = {vdd}*u(v(code_level) - 0.5)
bcode_low   code_low   0  v = {vdd}*u(v(code_level) + 0.5)
xplan    vdd 0 code_high code_low p2d dacp dacp_b dacn dacn_b dacz dacz_b  dac_decoder
cload_dacp    dacp    0  35f
cload_dacp_b  dacp_b  0  230f
cload_dacn    dacn    0  35f
cload_dacn_b  dacn_b  0  230f
cload_dacz    dacz    0  30f
cload_dacz_b  dacz_b  0  125f

* ---------------------------------------------------------------------------
* Quantizer and its decoder
* ---------------------------------------------------------------------------

xquantizer  vdd 0 v2p v2n refp refn p1 p2 p2d p2d_b strobe rst q_high q_low vcm  quantizer

* The quantizer's decoder carries the modulator's DAC-line loads, as in the
* clock_phases bench.
xdecoder  vdd 0 q_high q_low p2d qdacp qdacp_b qdacn qdacn_b qdacz qdacz_b  dac_decoder
cq_high   q_high   0  20f
cq_low    q_low    0  20f
cqdacp    qdacp    0  45f
cqdacp_b  qdacp_b  0  280f
cqdacn    qdacn    0  45f
cqdacn_b  qdacn_b  0  280f
cqdacz    qdacz    0  35f
cqdacz_b  qdacz_b  0  150f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

* The run length is first_fall + (decisions + 0.5) periods, typed out
* because control lines take no parameters.
.control
set wr_singlescale
set wr_vecnames
save strobe v2p v2n vcm vcm_ota refp refn q_high q_low
tran 1n 10.1u 0 5n
wrdata decisions.txt v(strobe) v(v2p) v(v2n) v(vcm) v(vcm_ota) v(refp) v(refn) v(q_high) v(q_low)
.endc

.end
