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
* first_fall + k periods. Its plan starts at the falling edge in the phase 2
* before it, its DAC code at that falling edge, and the common mode of the
* decision at the rising edge before that. These are all edges of the clk
* source, so each change falls on a time point of the simulator.
.func plan_edge(k) {first_fall + k*period - tclk}
.func code_edge(k) {first_fall + k*period}
.func shift_edge(k) {first_fall + (k - 1)*period + tclk/2}

* ---------------------------------------------------------------------------
* Decision sequence
* ---------------------------------------------------------------------------

* Integrator 2 moves v2 by 0.5 v1 - 0.4 V d in each period, where d is the
* DAC level. Decision 0 is taken at the release, on v2 as the reset left
* it, and the quantizer holds it at level 0. Then the quantizer sees three
* blocks, one at each shift of OTA2's CMFB reference (-20, 0 and +20 mV),
* and each block searches +VREF/4 and then -VREF/4. After the
* middle block, a full-range part alternates a ramp from -0.7 V to +0.25 V
* with the same ramp 0.45 V higher, so each of its decisions follows a jump
* of about 0.45 V.
*
* A search is a bisection on v2 as measured. Each threshold keeps a bracket,
* the highest v2 decided 0 and the lowest decided 1, which starts as a span
* of twice the reach about the search's centre, and each decision aims v2 at
* the bracket's middle. The first block centres its searches on the nominal
* thresholds, with a reach of 48 mV and five decisions. The later blocks
* centre each search on the bracket that the same threshold's last search
* left, with a reach of 16 mV and four decisions. Either ends in a bracket
* of about 3 mV.
.param cold_searches = 5
.param warm_searches = 4
.param cold_reach    = 0.048
.param warm_reach    = 0.016
.param full_count    = 6
.param full_jump     = 0.45
.param full_step     = {0.95/(full_count - 1)}
.param cold_low      = {1 + cold_searches}
.param warm_from     = {cold_low + cold_searches}
.param middle_low    = {warm_from + warm_searches}
.param full_from     = {middle_low + warm_searches}
.param last_from     = {full_from + 2*full_count}
.param last_low      = {last_from + warm_searches}
.param decisions     = {last_low + warm_searches}

* The plan in decisions k, with the bench's parameters, is this.
*
*   k        decisions                         shift     from
*   0        held at level 0 after reset       -20 mV
*   1-5      high search, reach 48 mV          -20 mV    nominal
*   6-10     low search, reach 48 mV           -20 mV    nominal
*   11-14    high search, reach 16 mV          0         last bracket
*   15-18    low search, reach 16 mV           0         last bracket
*   19-30    full range, -0.7 V to +0.7 V      0
*   31-34    high search, reach 16 mV          +20 mV    last bracket
*   35-38    low search, reach 16 mV           +20 mV    last bracket

* nominal v2 in the full-range part
.func full_nominal(k) {-0.7 + full_step*floor((k - full_from + 0.5)/2) + full_jump*(k - full_from - 2*floor((k - full_from + 0.5)/2))}

* Each plan quantity is a piecewise-linear source with one step at each
* change, 1 ns long on clk's own edges. Behavioural expressions of the
* decision number cost more CPU time than the rest of the search, since
* they are evaluated at every iteration.
*
*   node          decision k
*   high          is in a high search
*   low           is in a low search
*   moved         follows a search move
*   start_high    is followed by the start of a high search
*   start_low     is followed by the start of a low search
*   warm          and the searches after it are in the later blocks
*   reach         half the span of a bracket set after it
*   next_search   is followed by a search decision
*   next_high     is followed by a high search decision
*   goal          nominal v2 of the decision that follows
*   level         DAC level that helps a large jump
*   code_level    the same level on the DAC's own timing
*   shift_plan    shift of OTA2's CMFB reference
vhigh  high  0  pwl(0 0
+ {plan_edge(1)} 0 {plan_edge(1) + 1n} 1
+ {plan_edge(cold_low)} 1 {plan_edge(cold_low) + 1n} 0
+ {plan_edge(warm_from)} 0 {plan_edge(warm_from) + 1n} 1
+ {plan_edge(middle_low)} 1 {plan_edge(middle_low) + 1n} 0
+ {plan_edge(last_from)} 0 {plan_edge(last_from) + 1n} 1
+ {plan_edge(last_low)} 1 {plan_edge(last_low) + 1n} 0)

vlow  low  0  pwl(0 0
+ {plan_edge(cold_low)} 0 {plan_edge(cold_low) + 1n} 1
+ {plan_edge(warm_from)} 1 {plan_edge(warm_from) + 1n} 0
+ {plan_edge(middle_low)} 0 {plan_edge(middle_low) + 1n} 1
+ {plan_edge(full_from)} 1 {plan_edge(full_from) + 1n} 0
+ {plan_edge(last_low)} 0 {plan_edge(last_low) + 1n} 1
+ {plan_edge(decisions)} 1 {plan_edge(decisions) + 1n} 0)

vmoved  moved  0  pwl(0 0
+ {plan_edge(2)} 0 {plan_edge(2) + 1n} 1
+ {plan_edge(cold_low)} 1 {plan_edge(cold_low) + 1n} 0
+ {plan_edge(cold_low + 1)} 0 {plan_edge(cold_low + 1) + 1n} 1
+ {plan_edge(warm_from)} 1 {plan_edge(warm_from) + 1n} 0
+ {plan_edge(warm_from + 1)} 0 {plan_edge(warm_from + 1) + 1n} 1
+ {plan_edge(middle_low)} 1 {plan_edge(middle_low) + 1n} 0
+ {plan_edge(middle_low + 1)} 0 {plan_edge(middle_low + 1) + 1n} 1
+ {plan_edge(full_from)} 1 {plan_edge(full_from) + 1n} 0
+ {plan_edge(last_from + 1)} 0 {plan_edge(last_from + 1) + 1n} 1
+ {plan_edge(last_low)} 1 {plan_edge(last_low) + 1n} 0
+ {plan_edge(last_low + 1)} 0 {plan_edge(last_low + 1) + 1n} 1
+ {plan_edge(decisions)} 1 {plan_edge(decisions) + 1n} 0)

vstart_high  start_high  0  pwl(0 1
+ {plan_edge(1)} 1 {plan_edge(1) + 1n} 0
+ {plan_edge(warm_from - 1)} 0 {plan_edge(warm_from - 1) + 1n} 1
+ {plan_edge(warm_from)} 1 {plan_edge(warm_from) + 1n} 0
+ {plan_edge(last_from - 1)} 0 {plan_edge(last_from - 1) + 1n} 1
+ {plan_edge(last_from)} 1 {plan_edge(last_from) + 1n} 0)

vstart_low  start_low  0  pwl(0 0
+ {plan_edge(cold_low - 1)} 0 {plan_edge(cold_low - 1) + 1n} 1
+ {plan_edge(cold_low)} 1 {plan_edge(cold_low) + 1n} 0
+ {plan_edge(middle_low - 1)} 0 {plan_edge(middle_low - 1) + 1n} 1
+ {plan_edge(middle_low)} 1 {plan_edge(middle_low) + 1n} 0
+ {plan_edge(last_low - 1)} 0 {plan_edge(last_low - 1) + 1n} 1
+ {plan_edge(last_low)} 1 {plan_edge(last_low) + 1n} 0)

vwarm  warm  0  pwl(0 0
+ {plan_edge(warm_from - 1)} 0 {plan_edge(warm_from - 1) + 1n} 1)

vreach  reach  0  pwl(0 {cold_reach}
+ {plan_edge(warm_from - 1)} {cold_reach} {plan_edge(warm_from - 1) + 1n} {warm_reach})

vnext  next_search  0  pwl(0 1
+ {plan_edge(full_from - 1)} 1 {plan_edge(full_from - 1) + 1n} 0
+ {plan_edge(last_from - 1)} 0 {plan_edge(last_from - 1) + 1n} 1)

vnext_high  next_high  0  pwl(0 1
+ {plan_edge(cold_low - 1)} 1 {plan_edge(cold_low - 1) + 1n} 0
+ {plan_edge(warm_from - 1)} 0 {plan_edge(warm_from - 1) + 1n} 1
+ {plan_edge(middle_low - 1)} 1 {plan_edge(middle_low - 1) + 1n} 0
+ {plan_edge(last_from - 1)} 0 {plan_edge(last_from - 1) + 1n} 1
+ {plan_edge(last_low - 1)} 1 {plan_edge(last_low - 1) + 1n} 0)

vgoal  goal  0  pwl(0 0.2
+ {plan_edge(cold_low - 1)} 0.2 {plan_edge(cold_low - 1) + 1n} -0.2
+ {plan_edge(warm_from - 1)} -0.2 {plan_edge(warm_from - 1) + 1n} 0.2
+ {plan_edge(middle_low - 1)} 0.2 {plan_edge(middle_low - 1) + 1n} -0.2
+ {plan_edge(full_from - 1)} -0.2 {plan_edge(full_from - 1) + 1n} {full_nominal(full_from)}
+ {plan_edge(full_from)} {full_nominal(full_from)} {plan_edge(full_from) + 1n} {full_nominal(full_from + 1)}
+ {plan_edge(full_from + 1)} {full_nominal(full_from + 1)} {plan_edge(full_from + 1) + 1n} {full_nominal(full_from + 2)}
+ {plan_edge(full_from + 2)} {full_nominal(full_from + 2)} {plan_edge(full_from + 2) + 1n} {full_nominal(full_from + 3)}
+ {plan_edge(full_from + 3)} {full_nominal(full_from + 3)} {plan_edge(full_from + 3) + 1n} {full_nominal(full_from + 4)}
+ {plan_edge(full_from + 4)} {full_nominal(full_from + 4)} {plan_edge(full_from + 4) + 1n} {full_nominal(full_from + 5)}
+ {plan_edge(full_from + 5)} {full_nominal(full_from + 5)} {plan_edge(full_from + 5) + 1n} {full_nominal(full_from + 6)}
+ {plan_edge(full_from + 6)} {full_nominal(full_from + 6)} {plan_edge(full_from + 6) + 1n} {full_nominal(full_from + 7)}
+ {plan_edge(full_from + 7)} {full_nominal(full_from + 7)} {plan_edge(full_from + 7) + 1n} {full_nominal(full_from + 8)}
+ {plan_edge(full_from + 8)} {full_nominal(full_from + 8)} {plan_edge(full_from + 8) + 1n} {full_nominal(full_from + 9)}
+ {plan_edge(full_from + 9)} {full_nominal(full_from + 9)} {plan_edge(full_from + 9) + 1n} {full_nominal(full_from + 10)}
+ {plan_edge(full_from + 10)} {full_nominal(full_from + 10)} {plan_edge(full_from + 10) + 1n} {full_nominal(full_from + 11)}
+ {plan_edge(last_from - 1)} {full_nominal(full_from + 11)} {plan_edge(last_from - 1) + 1n} 0.2
+ {plan_edge(last_low - 1)} 0.2 {plan_edge(last_low - 1) + 1n} -0.2)

vlevel  level  0  pwl(0 0
+ {plan_edge(cold_low - 1)} 0 {plan_edge(cold_low - 1) + 1n} 1
+ {plan_edge(cold_low)} 1 {plan_edge(cold_low) + 1n} 0
+ {plan_edge(warm_from - 1)} 0 {plan_edge(warm_from - 1) + 1n} -1
+ {plan_edge(warm_from)} -1 {plan_edge(warm_from) + 1n} 0
+ {plan_edge(middle_low - 1)} 0 {plan_edge(middle_low - 1) + 1n} 1
+ {plan_edge(middle_low)} 1 {plan_edge(middle_low) + 1n} 0
+ {plan_edge(full_from - 1)} 0 {plan_edge(full_from - 1) + 1n} 1
+ {plan_edge(full_from)} 1 {plan_edge(full_from) + 1n} -1
+ {plan_edge(full_from + 1)} -1 {plan_edge(full_from + 1) + 1n} 0
+ {plan_edge(full_from + 2)} 0 {plan_edge(full_from + 2) + 1n} -1
+ {plan_edge(full_from + 3)} -1 {plan_edge(full_from + 3) + 1n} 0
+ {plan_edge(full_from + 4)} 0 {plan_edge(full_from + 4) + 1n} -1
+ {plan_edge(full_from + 5)} -1 {plan_edge(full_from + 5) + 1n} 0
+ {plan_edge(full_from + 6)} 0 {plan_edge(full_from + 6) + 1n} -1
+ {plan_edge(full_from + 7)} -1 {plan_edge(full_from + 7) + 1n} 0
+ {plan_edge(full_from + 8)} 0 {plan_edge(full_from + 8) + 1n} -1
+ {plan_edge(full_from + 9)} -1 {plan_edge(full_from + 9) + 1n} 0
+ {plan_edge(full_from + 10)} 0 {plan_edge(full_from + 10) + 1n} -1
+ {plan_edge(full_from + 11)} -1 {plan_edge(full_from + 11) + 1n} 1
+ {plan_edge(last_from)} 1 {plan_edge(last_from) + 1n} 0
+ {plan_edge(last_low - 1)} 0 {plan_edge(last_low - 1) + 1n} 1
+ {plan_edge(last_low)} 1 {plan_edge(last_low) + 1n} 0)

vcode_level  code_level  0  pwl(0 0
+ {code_edge(cold_low - 1)} 0 {code_edge(cold_low - 1) + 1n} 1
+ {code_edge(cold_low)} 1 {code_edge(cold_low) + 1n} 0
+ {code_edge(warm_from - 1)} 0 {code_edge(warm_from - 1) + 1n} -1
+ {code_edge(warm_from)} -1 {code_edge(warm_from) + 1n} 0
+ {code_edge(middle_low - 1)} 0 {code_edge(middle_low - 1) + 1n} 1
+ {code_edge(middle_low)} 1 {code_edge(middle_low) + 1n} 0
+ {code_edge(full_from - 1)} 0 {code_edge(full_from - 1) + 1n} 1
+ {code_edge(full_from)} 1 {code_edge(full_from) + 1n} -1
+ {code_edge(full_from + 1)} -1 {code_edge(full_from + 1) + 1n} 0
+ {code_edge(full_from + 2)} 0 {code_edge(full_from + 2) + 1n} -1
+ {code_edge(full_from + 3)} -1 {code_edge(full_from + 3) + 1n} 0
+ {code_edge(full_from + 4)} 0 {code_edge(full_from + 4) + 1n} -1
+ {code_edge(full_from + 5)} -1 {code_edge(full_from + 5) + 1n} 0
+ {code_edge(full_from + 6)} 0 {code_edge(full_from + 6) + 1n} -1
+ {code_edge(full_from + 7)} -1 {code_edge(full_from + 7) + 1n} 0
+ {code_edge(full_from + 8)} 0 {code_edge(full_from + 8) + 1n} -1
+ {code_edge(full_from + 9)} -1 {code_edge(full_from + 9) + 1n} 0
+ {code_edge(full_from + 10)} 0 {code_edge(full_from + 10) + 1n} -1
+ {code_edge(full_from + 11)} -1 {code_edge(full_from + 11) + 1n} 1
+ {code_edge(last_from)} 1 {code_edge(last_from) + 1n} 0
+ {code_edge(last_low - 1)} 0 {code_edge(last_low - 1) + 1n} 1
+ {code_edge(last_low)} 1 {code_edge(last_low) + 1n} 0)

vshift_plan  shift_plan  0  pwl(0 -0.02
+ {shift_edge(warm_from)} -0.02 {shift_edge(warm_from) + 1n} 0
+ {shift_edge(last_from)} 0 {shift_edge(last_from) + 1n} 0.02)


* ---------------------------------------------------------------------------
* Search state
* ---------------------------------------------------------------------------

* Sample-and-hold capacitors keep the search's state from one period to
* the next. While clk is high in phase 1, before the strobe, sampled takes
* v2, drift takes how far v2 landed from the aim of a search move, and each
* bracket takes its update from the last period. From the strobe's rise to
* its fall, each update is formed from the brackets, sampled and the
* decision: the bracket being searched takes sampled on its side, and
* the bracket of a search about to start is set about its centre, which for
* a later block is the middle of its last bracket. aim takes the middle of
* the next bracket less the drift, and holds still before v1 is sampled.
*
* Nothing is formed from a value that moves in the same window, so the
* wrong decision held before the latch settles is overwritten. The second
* window ramps up over the strobe's pulse, so it moves little in those first
* nanoseconds, and starts as the first has closed. The strobe itself closes
* it, so the search takes the decision as it stands at the strobe's fall,
* as the bit register does, and a later change of the bits cannot steer it.
* Both ramps are pulse sources whose corners fall on clk's own edges, which
* adds no time points. The 1 TOhm resistors only give the held nodes an
* operating point.
vmeasure  measure  0  pulse(0 1 {first_fall - tclk/2} 1n 1n {tclk/2 - 1n} {period})
vupdate   update   0  pulse(0 1 {first_fall + 1n} {tclk/2 - 1n} {tclk/2 - 1n} 1n {period})
bwindow   window   0  v = v(update)*max(v(strobe), 0)/{vdd}

ev2       v2        0  v2p v2n  1
bdecided  decided   0  v = (v(high)*v(q_high) + v(low)*v(q_low))/{vdd}

* updated brackets
bcentre_high   centre_high      0  v = v(warm)*(v(floor_high) + v(ceiling_high))/2 + (1 - v(warm))*v(goal)
bcentre_low    centre_low       0  v = v(warm)*(v(floor_low) + v(ceiling_low))/2 + (1 - v(warm))*v(goal)
bfloor_high    to_floor_high    0  v = v(high)*(v(floor_high) + (1 - v(decided))*max(v(sampled) - v(floor_high), 0)) + v(start_high)*(v(centre_high) - v(reach)) + (1 - v(high) - v(start_high))*v(floor_high)
bceiling_high  to_ceiling_high  0  v = v(high)*(v(ceiling_high) - v(decided)*max(v(ceiling_high) - v(sampled), 0)) + v(start_high)*(v(centre_high) + v(reach)) + (1 - v(high) - v(start_high))*v(ceiling_high)
bfloor_low     to_floor_low     0  v = v(low)*(v(floor_low) + (1 - v(decided))*max(v(sampled) - v(floor_low), 0)) + v(start_low)*(v(centre_low) - v(reach)) + (1 - v(low) - v(start_low))*v(floor_low)
bceiling_low   to_ceiling_low   0  v = v(low)*(v(ceiling_low) - v(decided)*max(v(ceiling_low) - v(sampled), 0)) + v(start_low)*(v(centre_low) + v(reach)) + (1 - v(low) - v(start_low))*v(ceiling_low)
bto_aim        to_aim           0  v = v(next_search)*(v(next_high)*(v(to_floor_high) + v(to_ceiling_high)) + (1 - v(next_high))*(v(to_floor_low) + v(to_ceiling_low)))/2 + (1 - v(next_search))*v(goal) - v(drift)

* before the strobe
.param hold_g = 1m
bhold_sampled       0  sampled       i = {hold_g}*v(measure)*(v(v2) - v(sampled))
bhold_drift         0  drift         i = {hold_g}*v(measure)*v(moved)*(v(v2) - v(aim) - v(drift))
bhold_floor_high    0  floor_high    i = {hold_g}*v(measure)*(v(next_floor_high) - v(floor_high))
bhold_ceiling_high  0  ceiling_high  i = {hold_g}*v(measure)*(v(next_ceiling_high) - v(ceiling_high))
bhold_floor_low     0  floor_low     i = {hold_g}*v(measure)*(v(next_floor_low) - v(floor_low))
bhold_ceiling_low   0  ceiling_low   i = {hold_g}*v(measure)*(v(next_ceiling_low) - v(ceiling_low))

* from the strobe
bform_floor_high    0  next_floor_high    i = {hold_g}*v(window)*(v(to_floor_high) - v(next_floor_high))
bform_ceiling_high  0  next_ceiling_high  i = {hold_g}*v(window)*(v(to_ceiling_high) - v(next_ceiling_high))
bform_floor_low     0  next_floor_low     i = {hold_g}*v(window)*(v(to_floor_low) - v(next_floor_low))
bform_ceiling_low   0  next_ceiling_low   i = {hold_g}*v(window)*(v(to_ceiling_low) - v(next_ceiling_low))
bform_aim           0  aim                i = {hold_g}*v(window)*(v(to_aim) - v(aim))

chold_sampled            sampled            0  1p
chold_drift              drift              0  1p
chold_floor_high         floor_high         0  1p
chold_ceiling_high       ceiling_high       0  1p
chold_floor_low          floor_low          0  1p
chold_ceiling_low        ceiling_low        0  1p
chold_next_floor_high    next_floor_high    0  1p
chold_next_ceiling_high  next_ceiling_high  0  1p
chold_next_floor_low     next_floor_low     0  1p
chold_next_ceiling_low   next_ceiling_low   0  1p
chold_aim                aim                0  1p
rhold_sampled            sampled            0  1T
rhold_drift              drift              0  1T
rhold_floor_high         floor_high         0  1T
rhold_ceiling_high       ceiling_high       0  1T
rhold_floor_low          floor_low          0  1T
rhold_ceiling_low        ceiling_low        0  1T
rhold_next_floor_high    next_floor_high    0  1T
rhold_next_ceiling_high  next_ceiling_high  0  1T
rhold_next_floor_low     next_floor_low     0  1T
rhold_next_ceiling_low   next_ceiling_low   0  1T
rhold_aim                aim                0  1T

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

xclock   vdd 0 clk rst_n en p1 p1d p1d_b p2 p2d p2d_b strobe rst rst_b clk_bit  clock_generator

* Integrator 1's part of the phase-line loads: the clock_phases bench's
* totals less integrator 2's own switches, which are in this deck.
cload_p1     p1      0  25f
cload_p1d    p1d     0  40f
cload_p1d_b  p1d_b   0  225f
cload_p2     p2      0  25f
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
* and the quantizer's outputs are still, and takes v2 from its present value
* to the aim.
bv1       v1          0  v = 2*(v(aim) - v(v2)) + 0.8*v(level)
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
+        p1 p1d p1d_b p2 p2d p2d_b dacp dacp_b dacn dacn_b dacz dacz_b rst rst_b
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

* The run ends about 20 ns after the phase 2 that follows the last
* decision, which ends at first_fall + (decisions - 1) periods + 1.5 tclk,
* or 7.93 us, so that a late change of its bits is seen. It is typed out
* because control lines take no parameters.
.control
set wr_singlescale
set wr_vecnames
save strobe p2 v2p v2n vcm vcm_ota refp refn q_high q_low
tran 1n 7.95u 0 5n
wrdata decisions.txt v(strobe) v(p2) v(v2p) v(v2n) v(vcm) v(vcm_ota) v(refp) v(refn) v(q_high) v(q_low)
.endc

.end
