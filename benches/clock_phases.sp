clock_phases
* ---------------------------------------------------------------------------
* clock_phases.sp    Phase gaps, clock supply, sleep and decoder checks
* ---------------------------------------------------------------------------

.include $ROOT/circuits/quantizer.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

* The clock generator has its own source, so its current is read alone.
vclock   vdd_clock  0  {vdd}
vdd      vdd        0  {vdd}

* ---------------------------------------------------------------------------
* Pins: clk, rst_n and en behind 50 Ohm with 2 pF
* ---------------------------------------------------------------------------

* Sequence: normal operation from 0.3 us; en low from 2 to 2.6 us with
* rst_n high; rst_n low from 2.5 to 4.6 us, so en rises in reset and reset
* ends 2 us later; en low again from 5 to 5.6 us, and rises with rst_n high,
* which must leave the loop in reset; rst_n low from 6 to 6.3 us restarts it.
vclk_source  clk_source  0  pulse(0 {vdd} 10n 1n 1n 47.828n 97.656n)
vrst_source  rst_source  0  pwl(0 0 305n 0 306n {vdd} 2.5u {vdd} 2.501u 0 4.6u 0 4.601u {vdd}
+                                6u {vdd} 6.001u 0 6.3u 0 6.301u {vdd})
ven_source   en_source   0  pwl(0 0 50n 0 51n {vdd} 2u {vdd} 2.001u 0 2.6u 0 2.601u {vdd}
+                                5u {vdd} 5.001u 0 5.6u 0 5.601u {vdd})
rclk    clk_source  clk    50
rrst    rst_source  rst_n  50
ren     en_source   en     50
cclk    clk    0  2p
crst    rst_n  0  2p
cen     en     0  2p

* ---------------------------------------------------------------------------
* Clock generator and its loads
* ---------------------------------------------------------------------------

xclock  vdd_clock 0 clk rst_n en p1 p1d p1d_b p2 p2d p2d_b strobe rst rst_b clk_bit  clock_generator

* Switch gates on each line, from the kit's cgg at the operating point
* (tt): nfet_01v8_lvt 10/0.15 8.7 fF, 4/0.15 3.4 fF; pfet_01v8_lvt 40/0.35
* 103 fF, 10/0.35 26 fF; plus about 20 fF of wire a line. p1d_b carries the
* PMOS of both integrators' sampling gates (two 40 um and four 10 um).
cload_p1     p1     0  30f
cload_p1d    p1d    0  55f
cload_p1d_b  p1d_b  0  330f
cload_p2     p2     0  30f
cload_p2d    p2d    0  30f
cload_p2d_b  p2d_b  0  50f
cload_rst    rst    0  40f
cload_rst_b  rst_b  0  45f
cload_bit    clk_bit  0  20f

* ---------------------------------------------------------------------------
* Quantizer on the real strobe and reset, v2 at level +1
* ---------------------------------------------------------------------------

vv2p     v2p_source  0  {vdd/2 + 0.2}
vv2n     v2n_source  0  {vdd/2 - 0.2}
rv2p     v2p_source  v2p  1k
rv2n     v2n_source  v2n  1k
cv2p     v2p  0  0.5p
cv2n     v2n  0  0.5p
vrefp    refp_source  0  {vdd/2 + 0.4}
vrefn    refn_source  0  {vdd/2 - 0.4}
rrefp    refp_source  refp  10
rrefn    refn_source  refn  10
cboardp  refp  0  100n
cboardn  refn  0  100n
cpinp    refp  0  5p
cpinn    refn  0  5p

xquantizer  vdd 0 v2p v2n refp refn p1 p2 p2d p2d_b strobe rst q_high q_low vcm  quantizer
xdecoder    vdd 0 q_high q_low p2d dacp dacp_b dacn dacn_b dacz dacz_b  dac_decoder
cq_high  q_high  0  20f
cq_low   q_low   0  20f

* DAC switch gates, as above: dacp_b and dacn_b each carry two 40 um and
* two 10 um PMOS, dacz_b one of each
cdacp    dacp    0  45f
cdacp_b  dacp_b  0  280f
cdacn    dacn    0  45f
cdacn_b  dacn_b  0  280f
cdacz    dacz    0  35f
cdacz_b  dacz_b  0  150f

* ---------------------------------------------------------------------------
* Decoder truth table on the real p2d
* ---------------------------------------------------------------------------

* Codes (q_high, q_low): (0, 0) to 0.865 us, (0, 1) to 1.06 us, (1, 0) to
* 1.255 us, (1, 1) to 1.84 us, then (0, 0). Each change comes a quarter clk
* period before a phase 2, after the strobe, as the quantizer's latches do,
* so that every DAC line switches on phase timing inside the gap check.
vcode_high  code_high  0  pwl(0 0 1.06u 0 1.061u {vdd} 1.84u {vdd} 1.841u 0)
vcode_low   code_low   0  pwl(0 0 0.865u 0 0.866u {vdd} 1.06u {vdd} 1.061u 0 1.255u 0 1.256u {vdd} 1.84u {vdd} 1.841u 0)
xtable   vdd 0 code_high code_low p2d tp tp_b tn tn_b tz tz_b  dac_decoder
ctp      tp    0  45f
ctp_b    tp_b  0  280f
ctn      tn    0  45f
ctn_b    tn_b  0  280f
ctz      tz    0  35f
ctz_b    tz_b  0  150f

* ---------------------------------------------------------------------------
* Run and checks
* ---------------------------------------------------------------------------

.control
save p1 p1d p1d_b p2 p2d p2d_b strobe clk_bit q_high q_low vdd_clock i(vclock)
+    dacp dacp_b dacn dacn_b dacz dacz_b tp tp_b tn tn_b tz tz_b
tran 0.2n 7u

let half = v(vdd_clock)[0] / 2
let period = 195.3125e-9
let failed = 0

* ---- gaps over six normal periods --------------------------------------
* The DAC lines of both decoders belong to the p2 family: they switch the
* sampling capacitors' bottom plates to the references, which p1d switches to
* the inputs. A DAC line counts in the periods where its code selects it, and
* each of the three levels must be seen at least once.
set dac_lines = ( dacp dacn dacz tp tn tz )
set dac_complements = ( dacp_b dacn_b dacz_b tp_b tn_b tz_b )
let dac_active = vector(6) * 0
let dac_seen = vector(6) * 0
let gap_min = 1
let gap_max = 0
let k = 0
while k < 6
  let t_from = 0.5e-6 + k * period

  * end of the p1 family, start of the p2 family
  let t_anchor = -1
  meas tran t_anchor when v(p1)=$&half fall=1 from=$&t_from > /dev/null
  if t_anchor < 0
    let failed = failed + 1
    break
  end
  let window = t_anchor - 5e-9
  let t_a = -1
  let t_c = -1
  let t_d = -1
  meas tran t_a when v(p1d)=$&half fall=1 from=$&window > /dev/null
  meas tran t_c when v(p1d_b)=$&half rise=1 from=$&window > /dev/null
  let t_end = t_anchor
  if t_a > t_end
    let t_end = t_a
  end
  if t_c > t_end
    let t_end = t_c
  end
  let t_e = -1
  let t_f = -1
  let t_h = -1
  meas tran t_e when v(p2)=$&half rise=1 from=$&window > /dev/null
  meas tran t_f when v(p2d)=$&half rise=1 from=$&window > /dev/null
  meas tran t_h when v(p2d_b)=$&half fall=1 from=$&window > /dev/null
  if t_a < 0 or t_c < 0 or t_e < 0 or t_f < 0 or t_h < 0
    let failed = failed + 1
    break
  end
  let t_start = t_e
  if t_f < t_start
    let t_start = t_f
  end
  if t_h < t_start
    let t_start = t_h
  end

  * DAC lines selected in this phase 2
  let t_to = window + period / 2
  let d = 1
  while d <= 6
    let slot = d - 1
    set line = $dac_lines[$&d]
    set complement = $dac_complements[$&d]
    let high = 0
    let low = 2 * half
    meas tran high max v($line) from=$&window to=$&t_to > /dev/null
    meas tran low min v($complement) from=$&window to=$&t_to > /dev/null
    let dac_active[slot] = 0
    if high > half or low < half
      let t_on = -1
      let t_on_b = -1
      meas tran t_on when v($line)=$&half rise=1 from=$&window to=$&t_to > /dev/null
      meas tran t_on_b when v($complement)=$&half fall=1 from=$&window to=$&t_to > /dev/null
      if t_on < 0 or t_on_b < 0
        let failed = failed + 1
      end
      let dac_active[slot] = 1
      let dac_seen[slot] = 1
      if t_on < t_start
        let t_start = t_on
      end
      if t_on_b < t_start
        let t_start = t_on_b
      end
    end
    let d = d + 1
  end

  let gap = t_start - t_end
  if gap < gap_min
    let gap_min = gap
  end
  if gap > gap_max
    let gap_max = gap
  end

  * end of the p2 family, start of the p1 family
  let t_anchor = -1
  meas tran t_anchor when v(p2)=$&half fall=1 from=$&t_e > /dev/null
  if t_anchor < 0
    let failed = failed + 1
    break
  end
  let window = t_anchor - 5e-9
  let t_a = -1
  let t_c = -1
  meas tran t_a when v(p2d)=$&half fall=1 from=$&window > /dev/null
  meas tran t_c when v(p2d_b)=$&half rise=1 from=$&window > /dev/null
  let t_end = t_anchor
  if t_a > t_end
    let t_end = t_a
  end
  if t_c > t_end
    let t_end = t_c
  end
  let t_to = window + period / 2
  let d = 1
  while d <= 6
    let slot = d - 1
    if dac_active[slot] > 0
      set line = $dac_lines[$&d]
      set complement = $dac_complements[$&d]
      let t_off = -1
      let t_off_b = -1
      meas tran t_off when v($line)=$&half fall=1 from=$&window to=$&t_to > /dev/null
      meas tran t_off_b when v($complement)=$&half rise=1 from=$&window to=$&t_to > /dev/null
      if t_off < 0 or t_off_b < 0
        let failed = failed + 1
      end
      if t_off > t_end
        let t_end = t_off
      end
      if t_off_b > t_end
        let t_end = t_off_b
      end
    end
    let d = d + 1
  end
  let t_e = -1
  let t_f = -1
  let t_h = -1
  meas tran t_e when v(p1)=$&half rise=1 from=$&window > /dev/null
  meas tran t_f when v(p1d)=$&half rise=1 from=$&window > /dev/null
  meas tran t_h when v(p1d_b)=$&half fall=1 from=$&window > /dev/null
  if t_a < 0 or t_c < 0 or t_e < 0 or t_f < 0 or t_h < 0
    let failed = failed + 1
    break
  end
  let t_start = t_e
  if t_f < t_start
    let t_start = t_f
  end
  if t_h < t_start
    let t_start = t_h
  end
  let gap = t_start - t_end
  if gap < gap_min
    let gap_min = gap
  end
  if gap > gap_max
    let gap_max = gap
  end
  let k = k + 1
end
if dac_seen[0] + dac_seen[3] eq 0 or dac_seen[1] + dac_seen[4] eq 0 or dac_seen[2] + dac_seen[5] eq 0
  let failed = failed + 1
end

* ---- supply current over six whole periods ------------------------------
let t_first = -1
let t_last = -1
meas tran t_first when v(p1)=$&half rise=1 from=0.5e-6 > /dev/null
let t_after = t_first + 5.5 * period
meas tran t_last when v(p1)=$&half rise=1 from=$&t_after > /dev/null
let current = 0
if t_first > 0 and t_last > t_first
  meas tran current avg i(vclock) from=$&t_first to=$&t_last > /dev/null
else
  let failed = failed + 1
end

* ---- normal phase 2 width --------------------------------------------------
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(p2)=$&half rise=1 from=1e-6 > /dev/null
meas tran t_fall when v(p2)=$&half fall=1 from=$&t_rise > /dev/null
let width_normal = t_fall - t_rise
if t_rise < 0 or t_fall < t_rise
  let failed = failed + 1
end

* ---- sleep checks ----------------------------------------------------------
* Each window starts 10 ns after en falls and ends when en rises. The
* quantizer must read level +1 before the first window, or the latch check
* proves nothing.
let errors = 0
let level = -100
meas tran level find v(q_high) at=1.95e-6 > /dev/null
if level < half
  let failed = failed + 1
end
let sleep_from = vector(2)
let sleep_to = vector(2)
let sleep_from[0] = 2.01e-6
let sleep_to[0] = 2.6e-6
let sleep_from[1] = 5.01e-6
let sleep_to[1] = 5.6e-6
let w = 0
while w < 2
  let t_from = sleep_from[w]
  let t_to = sleep_to[w]
  foreach line p1 p1d p2 p2d strobe q_high
    let level = 2 * half
    meas tran level max v($line) from=$&t_from to=$&t_to > /dev/null
    if level > half
      let errors = errors + 1
    end
  end
  foreach line p1d_b p2d_b q_low
    let level = 0
    meas tran level min v($line) from=$&t_from to=$&t_to > /dev/null
    if level < half
      let errors = errors + 1
    end
  end
  let high = 0
  let low = 2 * half
  meas tran high max v(clk_bit) from=$&t_from to=$&t_to > /dev/null
  meas tran low min v(clk_bit) from=$&t_from to=$&t_to > /dev/null
  if high > half and low < half
    let errors = errors + 1
  end
  let w = w + 1
end

* ---- held phase 1 in reset, before rst_n rises ----------------------------
let level = 2 * half
meas tran level max v(p2) from=2.7e-6 to=4.6e-6 > /dev/null
if level > half
  let errors = errors + 1
end
let level = 0
meas tran level min v(p1) from=2.7e-6 to=4.6e-6 > /dev/null
if level < half
  let errors = errors + 1
end

* ---- en risen with rst_n high: reset held ----------------------------------
foreach line p2 p2d strobe clk_bit
  let level = 2 * half
  meas tran level max v($line) from=5.61e-6 to=6.0e-6 > /dev/null
  if level > half
    let errors = errors + 1
  end
end
let level = 0
meas tran level min v(p1) from=5.61e-6 to=6.0e-6 > /dev/null
if level < half
  let errors = errors + 1
end

* ---- first phase 2 after each release --------------------------------------
foreach release 4.6e-6 6.3e-6
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(p2)=$&half rise=1 from=$release > /dev/null
  meas tran t_fall when v(p2)=$&half fall=1 from=$&t_rise > /dev/null
  if t_rise < 0 or t_fall < t_rise
    let errors = errors + 1
  else
    if t_fall - t_rise < width_normal - 0.5e-9
      let errors = errors + 1
    end
  end
end

* ---- decoder truth table ---------------------------------------------------
* Expected (dacp, dacn, dacz) inside p2d for the codes (0, 0), (0, 1),
* (1, 0), (1, 1); all low outside p2d; complements opposite.
let decode = 0
let code_from = vector(4)
let code_from[0] = 0.5e-6
let code_from[1] = 0.865e-6
let code_from[2] = 1.06e-6
let code_from[3] = 1.255e-6
let expect_p = vector(4)
let expect_n = vector(4)
let expect_z = vector(4)
let expect_p[0] = 0
let expect_p[1] = 0
let expect_p[2] = 0
let expect_p[3] = 1
let expect_n[0] = 1
let expect_n[1] = 0
let expect_n[2] = 0
let expect_n[3] = 0
let expect_z[0] = 0
let expect_z[1] = 1
let expect_z[2] = 1
let expect_z[3] = 0
let c = 0
while c < 4
  let t_from = code_from[c] + 10e-9
  let t_rise = -1
  meas tran t_rise when v(p2d)=$&half rise=1 from=$&t_from > /dev/null
  if t_rise < 0
    let failed = failed + 1
    break
  end
  let inside = t_rise + 30e-9
  let outside = t_rise - 50e-9
  let value = vector(6)
  let idle = vector(6)
  let i = 0
  foreach line tp tn tz tp_b tn_b tz_b
    let sample = -100
    meas tran sample find v($line) at=$&inside > /dev/null
    let value[i] = sample
    let sample = -100
    meas tran sample find v($line) at=$&outside > /dev/null
    let idle[i] = sample
    let i = i + 1
  end
  let expect = vector(6)
  let expect[0] = expect_p[c]
  let expect[1] = expect_n[c]
  let expect[2] = expect_z[c]
  let expect[3] = 1 - expect_p[c]
  let expect[4] = 1 - expect_n[c]
  let expect[5] = 1 - expect_z[c]
  let i = 0
  while i < 6
    if value[i] < -50 or idle[i] < -50
      let failed = failed + 1
    end
    if (value[i] > half) ne (expect[i] > 0.5)
      let decode = decode + 1
    end
    if (idle[i] > half) ne (i > 2)
      let decode = decode + 1
    end
    let i = i + 1
  end
  let c = c + 1
end

* ---- figures ---------------------------------------------------------------
if failed > 0
  echo "clock_phases: $&failed measures found no event, no figures printed"
else
  let gap_min_ns = gap_min * 1e9
  let gap_max_ns = gap_max * 1e9
  let clock_supply_ua = -current * 1e6
  echo "gap_min_ns = $&gap_min_ns"
  echo "gap_max_ns = $&gap_max_ns"
  echo "clock_supply_ua = $&clock_supply_ua"
  echo "sleep_errors = $&errors"
  echo "decode_errors = $&decode"
end
.endc

.end
