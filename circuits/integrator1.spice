* ---------------------------------------------------------------------------
* integrator1.spice    First switched-capacitor integrator, input and DAC
* ---------------------------------------------------------------------------

.subckt integrator1 vdd vss inp inn refp refn outp outn vcm vcmi ib en
+ p1 p1d p1d_b p2 p2d p2d_b dacp dacp_b dacn dacn_b dacz dacz_b rst rst_b

* ---------------------------------------------------------------------------
* Bottom plates: input sampling and DAC levels
* ---------------------------------------------------------------------------

* Input and DAC gates: 0.75 kOhm at ss_cold, so the 1.5 pF plate settles in
* about 3 ns behind the pin's 1 kOhm. The dacz gate shorts the two plates.
xsample_p  inp   bottom_p  p1d   p1d_b   vdd vss tgate wn=10 wp=40 l=0.15  $ 10/40: 0.75 kOhm at ss_cold
xsample_n  inn   bottom_n  p1d   p1d_b   vdd vss tgate wn=10 wp=40 l=0.15  $ 10/40: 0.75 kOhm at ss_cold
xplus_p    refp  bottom_p  dacp  dacp_b  vdd vss tgate wn=10 wp=40 l=0.15  $ 10/40: 0.75 kOhm at ss_cold
xplus_n    refn  bottom_n  dacp  dacp_b  vdd vss tgate wn=10 wp=40 l=0.15  $ 10/40: 0.75 kOhm at ss_cold
xminus_p   refn  bottom_p  dacn  dacn_b  vdd vss tgate wn=10 wp=40 l=0.15  $ 10/40: 0.75 kOhm at ss_cold
xminus_n   refp  bottom_n  dacn  dacn_b  vdd vss tgate wn=10 wp=40 l=0.15  $ 10/40: 0.75 kOhm at ss_cold
xzero      bottom_p bottom_n dacz dacz_b vdd vss tgate wn=10 wp=40 l=0.15  $ 10/40: 0.75 kOhm at ss_cold

* ---------------------------------------------------------------------------
* Sampling capacitors, 1.5 pF
* ---------------------------------------------------------------------------

* The p-side capacitor feeds the OTA's inn, so outp rises with inp.
xcs_p  top_p  bottom_p  sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4  $ 1.5 pF unit: kT/C budget
xcs_n  top_n  bottom_n  sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4  $ 1.5 pF unit: kT/C budget

* ---------------------------------------------------------------------------
* Top plates
* ---------------------------------------------------------------------------

* Single NMOS at vcmi (more than 1 V of drive). 4/0.15 gives 0.3 kOhm at
* ss_cold and under 2 fC of mostly common-mode injection into 1.5 pF.
xtop_p1_p  top_p  p1  vcmi    vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4/0.15: ron against injection
xtop_p1_n  top_n  p1  vcmi    vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4/0.15: ron against injection
xtop_p2_p  top_p  p2  sum_p   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4/0.15: ron against injection
xtop_p2_n  top_n  p2  sum_n   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4/0.15: ron against injection

* ---------------------------------------------------------------------------
* Integrating capacitors, 3 pF as two sampling units
* ---------------------------------------------------------------------------

xci_p_a  sum_p  outp  sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4  $ unit of Cs1: Cs1/Ci1 = 1/2
xci_p_b  sum_p  outp  sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4  $ unit of Cs1: Cs1/Ci1 = 1/2
xci_n_a  sum_n  outn  sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4  $ unit of Cs1: Cs1/Ci1 = 1/2
xci_n_b  sum_n  outn  sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4  $ unit of Cs1: Cs1/Ci1 = 1/2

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

.ends integrator1
