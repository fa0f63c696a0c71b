* ---------------------------------------------------------------------------
* integrator2.spice    Second integrator with input feedforward
* ---------------------------------------------------------------------------

.subckt integrator2 vdd vss v1p v1n inp inn refp refn outp outn vcm vcmi ib en
+ p1 p1d p1d_b p2 p2d p2d_b dacp dacp_b dacn dacn_b dacz dacz_b rst rst_b

* ---------------------------------------------------------------------------
* Cs2 bottom plates: v1 sampling and DAC levels
* ---------------------------------------------------------------------------

* 0.25 pF plates need far less than integrator 1's gates: 4/10 keeps the
* time constant under 1 ns at ss_cold with a quarter of the gate load.
xsample_p  v1p   bottom_p  p1d   p1d_b   vdd vss tgate wn=4 wp=10 l=0.15  $ 4/10: 2.9 kOhm at ss_cold
xsample_n  v1n   bottom_n  p1d   p1d_b   vdd vss tgate wn=4 wp=10 l=0.15  $ 4/10: 2.9 kOhm at ss_cold
xplus_p    refp  bottom_p  dacp  dacp_b  vdd vss tgate wn=4 wp=10 l=0.15  $ 4/10: 2.9 kOhm at ss_cold
xplus_n    refn  bottom_n  dacp  dacp_b  vdd vss tgate wn=4 wp=10 l=0.15  $ 4/10: 2.9 kOhm at ss_cold
xminus_p   refn  bottom_p  dacn  dacn_b  vdd vss tgate wn=4 wp=10 l=0.15  $ 4/10: 2.9 kOhm at ss_cold
xminus_n   refp  bottom_n  dacn  dacn_b  vdd vss tgate wn=4 wp=10 l=0.15  $ 4/10: 2.9 kOhm at ss_cold
xzero      bottom_p bottom_n dacz dacz_b vdd vss tgate wn=4 wp=10 l=0.15  $ 4/10: 2.9 kOhm at ss_cold

* ---------------------------------------------------------------------------
* Cff bottom plates: input sampling, shorted in phase 2
* ---------------------------------------------------------------------------

xforward_p   inp   forward_p  p1d  p1d_b  vdd vss tgate wn=4 wp=10 l=0.15  $ 4/10: 2.9 kOhm at ss_cold
xforward_n   inn   forward_n  p1d  p1d_b  vdd vss tgate wn=4 wp=10 l=0.15  $ 4/10: 2.9 kOhm at ss_cold
xforward_z   forward_p forward_n p2d p2d_b vdd vss tgate wn=4 wp=10 l=0.15  $ 4/10: 2.9 kOhm at ss_cold

* ---------------------------------------------------------------------------
* Sampling capacitors, 0.25 pF each
* ---------------------------------------------------------------------------

* Cs2 and Cff share one top plate per side, and the p side feeds the OTA's
* inn, so outp rises with v1p and inp.
xcs_p   top_p  bottom_p   sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18  $ 0.25 pF unit: Cs2/Ci2 = 1/2
xcs_n   top_n  bottom_n   sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18  $ 0.25 pF unit: Cs2/Ci2 = 1/2
xcff_p  top_p  forward_p  sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18  $ 0.25 pF unit: Cff/Ci2 = 1/2
xcff_n  top_n  forward_n  sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18  $ 0.25 pF unit: Cff/Ci2 = 1/2

* ---------------------------------------------------------------------------
* Top plates
* ---------------------------------------------------------------------------

* Single NMOS at vcmi. 2/0.15 is 0.6 kOhm at ss_cold against 0.5 pF of
* plates, with half the injection of integrator 1's top-plate switches.
xtop_p1_p  top_p  p1  vcmi   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2/0.15: ron against injection
xtop_p1_n  top_n  p1  vcmi   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2/0.15: ron against injection
xtop_p2_p  top_p  p2  sum_p  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2/0.15: ron against injection
xtop_p2_n  top_n  p2  sum_n  vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2/0.15: ron against injection

* ---------------------------------------------------------------------------
* Integrating capacitors, 0.5 pF as two units
* ---------------------------------------------------------------------------

xci_p_a  sum_p  outp  sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18  $ unit: Cs2/Ci2 = Cff/Ci2 = 1/2
xci_p_b  sum_p  outp  sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18  $ unit: Cs2/Ci2 = Cff/Ci2 = 1/2
xci_n_a  sum_n  outn  sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18  $ unit: Cs2/Ci2 = Cff/Ci2 = 1/2
xci_n_b  sum_n  outn  sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18  $ unit: Cs2/Ci2 = Cff/Ci2 = 1/2

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------

* Inputs go to vcmi and the outputs are shorted to each other, never to the
* inputs, so that reset leaves no second stable state.
xreset_p  sum_p  rst  vcmi  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/0.15: static, least load on the summing node
xreset_n  sum_n  rst  vcmi  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/0.15: static, least load on the summing node
xreset_out  outp  outn  rst  rst_b  vdd vss tgate wn=2 wp=4 l=0.15  $ 2/4: static, least load on the outputs

* ---------------------------------------------------------------------------
* OTA
* ---------------------------------------------------------------------------

xota  vdd vss sum_n sum_p outp outn ib vcm en  ota

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* MIM bottom plates to substrate, about 1% of each capacitor, because the
* kit's MIM model has none
cw_bottom_p   bottom_p   vss  2.5f
cw_bottom_n   bottom_n   vss  2.5f
cw_forward_p  forward_p  vss  2.5f
cw_forward_n  forward_n  vss  2.5f
cw_outp       outp       vss  5f
cw_outn       outn       vss  5f

* Routing, about 50 to 100 um of met2 per net
cw_top_p      top_p      vss  5f
cw_top_n      top_n      vss  5f
cw_sum_p      sum_p      vss  5f
cw_sum_n      sum_n      vss  5f
cw_v1p        v1p        vss  5f
cw_v1n        v1n        vss  5f

.ends integrator2
