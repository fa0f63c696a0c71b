* ---------------------------------------------------------------------------
* quantizer.spice    1.5-bit quantizer, ladder and two comparators
* ---------------------------------------------------------------------------

.subckt quantizer vdd vss v2p v2n refp refn strobe rst q_high q_low vcm

* ---------------------------------------------------------------------------
* Reference ladder
* ---------------------------------------------------------------------------

* Eight equal 10 kOhm units, 3 + 1 + 1 + 3, put the taps at vcm + 0.1 V,
* vcm and vcm - 0.1 V for a 0.8 V reference and draw 10 uA from it.

xr1   refp      ladder1   vss  sky130_fd_pr__res_high_po  w=1  l=29.6   $ 10 kOhm unit: 10 uA from 0.8 V
xr2   ladder1   ladder2   vss  sky130_fd_pr__res_high_po  w=1  l=29.6   $ unit, 30 um^2 for ratio matching
xr3   ladder2   tap_high  vss  sky130_fd_pr__res_high_po  w=1  l=29.6   $ unit
xr4   tap_high  vcm       vss  sky130_fd_pr__res_high_po  w=1  l=29.6   $ unit
xr5   vcm       tap_low   vss  sky130_fd_pr__res_high_po  w=1  l=29.6   $ unit
xr6   tap_low   ladder3   vss  sky130_fd_pr__res_high_po  w=1  l=29.6   $ unit
xr7   ladder3   ladder4   vss  sky130_fd_pr__res_high_po  w=1  l=29.6   $ unit
xr8   ladder4   refn      vss  sky130_fd_pr__res_high_po  w=1  l=29.6   $ unit

* tap decoupling
* The pairs draw channel charge from their gates when the strobe rises, more
* from the higher gate, which shrinks both the v2 difference and the tap
* difference. The threshold stays put only while both shrink alike, so the
* tap capacitors are sized to the v2 node (OTA2's output, about 0.8 pF with
* its Miller, integrating and sensing capacitors) and not made larger.
* Bottom plates sit on vss, so the model's missing bottom-plate parasitic
* is shorted and needs no estimate.
xc_high  tap_high  vss  sky130_fd_pr__cap_mim_m3_1  w=17.3 l=17.3   $ 0.6 pF: kickback matched to the v2 node, 11 ns recovery
xc_mid   vcm       vss  sky130_fd_pr__cap_mim_m3_1  w=22.4 l=22.4   $ 1 pF: quiet reference for both CMFB loops
xc_low   tap_low   vss  sky130_fd_pr__cap_mim_m3_1  w=17.3 l=17.3   $ 0.6 pF: as xc_high

* ---------------------------------------------------------------------------
* Comparators
* ---------------------------------------------------------------------------

* The low comparator takes v2 swapped and its q_b is q_low, so q_low is
* high for v2 above -VREF/4 and a reset reads level 0.

xhigh  vdd vss v2p v2n tap_high tap_low strobe rst q_high  high_b   comparator
xlow   vdd vss v2n v2p tap_high tap_low strobe rst low_q   q_low    comparator

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

cw_tap_high  tap_high  vss  5f   $ estimate, ladder tap to both comparators
cw_tap_low   tap_low   vss  5f   $ estimate
cw_vcm       vcm       vss  5f   $ estimate
cw_high_b    high_b    vss  1f   $ estimate
cw_low_q     low_q     vss  1f   $ estimate

.ends quantizer
