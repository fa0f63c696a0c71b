ota2_loop: OTA2 loop gains in integrator 2 with the quantizer load
* ---------------------------------------------------------------------------
* ota2_loop.sp    OTA2 loop stability in integrator 2
* ---------------------------------------------------------------------------

.include $ROOT/circuits/quantizer.spice

* ---------------------------------------------------------------------------
* Supplies, bias and references
* ---------------------------------------------------------------------------

vsupply  vdd    0      {vdd}
vsupota  vddota 0      {vdd}
vss      vss    0      0

ven      enpad  0      {vdd}
ren      enpad  en     50
cen      en     0      2p

iibias   0      ibias  10u
ribias   ibias  0      10meg
cibias   ibias  0      2p

xbias    vdd vss ibias en ib1 ib2 vcmi bias
vib2     ota2   ib2    0
xdut     vddota vss inp inn outp outn ota2 vcm en ota

* first OTA's cascode bias on ib1, as in the OTA
xib1     ib1mid ib1gate vdd   vdd    sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xib1c    ib1gate ib1   ib1mid vdd    sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xrib1    ib1gate ib1   vss    sky130_fd_pr__res_high_po w=0.35 l=30

* vcm is the ladder's middle tap inside the quantizer, as in the modulator
vrefp    refp_src 0    {vdd/2+0.4}
rrefp    refp_src refp 10
cdrefp   refp   0      100n
vrefn    refn_src 0    {vdd/2-0.4}
rrefn    refn_src refn 10
cdrefn   refn   0      100n

* OTA1 outputs and modulator inputs, behind their off switches
vv1      v1     0      {vdd/2}
vinput   input_src 0   {vdd/2}
rinput   input_src input 1k

* ---------------------------------------------------------------------------
* Phases
* ---------------------------------------------------------------------------

* Integrate phase at DAC level +1: p2, p2d and dacp asserted. The control
* section moves these levels for the other networks.
vp1      p1     0      0
vp1d     p1d    0      0
vp1db    p1d_b  0      {vdd}
vp2      p2     0      {vdd}
vp2d     p2d    0      {vdd}
vp2db    p2d_b  0      0
vdacp    dacp   0      {vdd}
vdacpb   dacp_b 0      0
vdacn    dacn   0      0
vdacnb   dacn_b 0      {vdd}
vdacz    dacz   0      0
vdaczb   dacz_b 0      {vdd}
vrst     rst    0      0
vrstb    rst_b  0      {vdd}
vstrobe  strobe 0      0

* ---------------------------------------------------------------------------
* Integrator 2 around the OTA
* ---------------------------------------------------------------------------

* Integrator 2's own devices and estimated loads, with the OTA outside so
* that its inputs can be broken. The p side feeds the OTA's inn.
xsample_p  v1   bottom_p  p1d   p1d_b   vdd vss tgate wn=4 wp=10 l=0.15
xsample_n  v1   bottom_n  p1d   p1d_b   vdd vss tgate wn=4 wp=10 l=0.15
xplus_p    refp bottom_p  dacp  dacp_b  vdd vss tgate wn=4 wp=10 l=0.15
xplus_n    refn bottom_n  dacp  dacp_b  vdd vss tgate wn=4 wp=10 l=0.15
xminus_p   refn bottom_p  dacn  dacn_b  vdd vss tgate wn=4 wp=10 l=0.15
xminus_n   refp bottom_n  dacn  dacn_b  vdd vss tgate wn=4 wp=10 l=0.15
xzero      bottom_p bottom_n dacz dacz_b vdd vss tgate wn=4 wp=10 l=0.15

xforward_p   input  forward_p  p1d  p1d_b  vdd vss tgate wn=4 wp=10 l=0.15
xforward_n   input  forward_n  p1d  p1d_b  vdd vss tgate wn=4 wp=10 l=0.15
xforward_z   forward_p forward_n p2d p2d_b vdd vss tgate wn=4 wp=10 l=0.15

xcs_p   top_p  bottom_p   sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcs_n   top_n  bottom_n   sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcff_p  top_p  forward_p  sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xcff_n  top_n  forward_n  sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

xtop_p1_p  top_p  p1  vcmi   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_p1_n  top_n  p1  vcmi   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_p2_p  top_p  p2  sump   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_p2_n  top_n  p2  sumn   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xci_p_a  sump  outp  sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci_p_b  sump  outp  sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci_n_a  sumn  outn  sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
xci_n_b  sumn  outn  sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18

xreset_p  sump  rst  vcmi  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_n  sumn  rst  vcmi  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_out  outp  outn  rst  rst_b  vdd vss tgate wn=2 wp=4 l=0.15

cw_bottom_p   bottom_p   vss  2.5f
cw_bottom_n   bottom_n   vss  2.5f
cw_forward_p  forward_p  vss  2.5f
cw_forward_n  forward_n  vss  2.5f
cw_outp       outp       vss  5f
cw_outn       outn       vss  5f
cw_top_p      top_p      vss  5f
cw_top_n      top_n      vss  5f
cw_sum_p      sump       vss  5f
cw_sum_n      sumn       vss  5f

* ---------------------------------------------------------------------------
* Quantizer and modulator wiring on the outputs
* ---------------------------------------------------------------------------

* The strobe is low through phase 2, so the comparators precharge.
xquant   vdd vss outp outn refp refn p1 p2 p2d p2d_b strobe rst q_high q_low vcm quantizer
cw_v2p   outp   vss    10f
cw_v2n   outn   vss    10f
cw_vcm   vcm    vss    20f
cw_vcmi  vcmi   vss    20f
cw_ib2   ota2   vss    10f

* ---------------------------------------------------------------------------
* Differential loop break at the OTA inputs
* ---------------------------------------------------------------------------

* As in ota_loop, a DC path through a large L carries half the differential
* output, centred on vcmi, to each input and summing node. The p side feeds
* the OTA's inn, so outp - outn goes back to it without inversion.
eservop  servop 0      vol='v(vcmi) + (v(outp) - v(outn)) / 2'
eservon  servon 0      vol='v(vcmi) + (v(outn) - v(outp)) / 2'
lservop  servop inn    1e9
lservon  servon inp    1e9
lsump    servop sump   1e9
lsumn    servon sumn   1e9

vinjp    injp   0      0 ac 0.5
vinjn    injn   0      0 ac -0.5
cinjp    injp   inn    1u
cinjn    injn   inp    1u

* the OTA's input capacitance, lost from the summing node by the break; set
* from the input device before the run
cinp     sump   0      1f
cinn     sumn   0      1f

* closes the inputs onto the summing nodes for the common-mode runs
rclosep  sump   inn    1e12
rclosen  sumn   inp    1e12

* ---------------------------------------------------------------------------
* Common-mode injection between the sensing node and the error amplifier
* ---------------------------------------------------------------------------

vcmsense xdut.sensegate xdut.sense 0 ac 0
icmsense 0      xdut.sensegate 0 ac 0

* ---------------------------------------------------------------------------
* Operating-point replicas
* ---------------------------------------------------------------------------

* The OTA is simulated from its extraction, whose devices carry none of the
* schematic's names, so each device whose operating point is read is copied
* here: a kit device of the schematic's size whose terminals are held at
* the voltages of the original's nodes. Its current flows in the copies,
* never in the OTA. In a mismatch sample the copy draws its own mismatch.
brin_d   rin_d    0  v=v(xdut.firstp)
brin_g   rin_g    0  v=v(inp)
brin_s   rin_s    0  v=v(xdut.tail)
brin_b   rin_b    0  v=v(xdut.tailmid)
xrin     rin_d rin_g rin_s rin_b  sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------

op
let vdd_now = v(vddota)
set supply = $&vdd_now
let outcm = (v(outp) + v(outn)) / 2
let cgate = @m.xrin.msky130_fd_pr__pfet_01v8_lvt[cgg]
let opsane = (outcm gt 0.3) & (outcm lt vdd_now - 0.3) & (abs(v(outp) - v(outn)) lt 0.05)
echo outcm $&outcm vcm $&v(vcm) gate capacitance $&cgate
if opsane
  let cm_error = 1000 * abs(outcm - v(vcm))
  echo ota2_cm_error_mv = $&cm_error
else
  echo operating point off: output common mode $&outcm
  quit 1
end

* ---------------------------------------------------------------------------
* Differential loop
* ---------------------------------------------------------------------------

alter cinp c = $&cgate
alter cinn c = $&cgate
ac dec 40 100 2g
let vin_re = real(v(inn) - v(inp))
let vin_im = imag(v(inn) - v(inp))
let vsum_re = real(v(sump) - v(sumn))
let vsum_im = imag(v(sump) - v(sumn))
wrdata dm_loop.txt vin_re vin_im vsum_re vsum_im

* hold: phase 1, Cs2 and Cff leave the summing nodes and sample
alter vp1 dc = $supply
alter vp1d dc = $supply
alter vp1db dc = 0
alter vp2 dc = 0
alter vp2d dc = 0
alter vp2db dc = $supply
alter vdacp dc = 0
alter vdacpb dc = $supply
ac dec 40 100 2g
let vin_re = real(v(inn) - v(inp))
let vin_im = imag(v(inn) - v(inp))
let vsum_re = real(v(sump) - v(sumn))
let vsum_im = imag(v(sump) - v(sumn))
wrdata dm_hold.txt vin_re vin_im vsum_re vsum_im

* ---------------------------------------------------------------------------
* Common-mode loop, reloaded with the error amplifier's gate on its own net
* ---------------------------------------------------------------------------

* As in ota_loop: the deck is reloaded with the sensing pair's gate moved
* to xdut.sensegate, so that vcmsense sits between the sensing node and the
* error amplifier.
set noglob
echo /fet/s/ sense / sensegate / > split.sed
echo w cells_cm.spice >> split.sed
echo s/^.include cells.spice/.include cells_cm.spice/ > reload.sed
echo /^.control/Q >> reload.sed
echo w run_cm.sp >> reload.sed
shell sed -n -f split.sed cells.spice
shell sed -n -f reload.sed run.sp
source run_cm.sp

alter vinjp acmag = 0
alter vinjn acmag = 0
alter cinjp c = 1e-18
alter cinjn c = 1e-18
alter rclosep = 1e-3
alter rclosen = 1e-3

* DAC level +1: the Cs2 plates sit on the references, Cff floats
alter vcmsense acmag = 1
alter icmsense acmag = 0
ac dec 40 100 2g
let vf_re = real(v(xdut.sensegate))
let vf_im = imag(v(xdut.sensegate))
let vr_re = real(v(xdut.sense))
let vr_im = imag(v(xdut.sense))
wrdata cm_integrate_v.txt vf_re vf_im vr_re vr_im
alter vcmsense acmag = 0
alter icmsense acmag = 1
ac dec 40 100 2g
let is_re = real(i(vcmsense))
let is_im = imag(i(vcmsense))
wrdata cm_integrate_i.txt is_re is_im

* DAC level 0: the Cs2 plates are shorted and float as well
op
let vdd_now = v(vddota)
alter vdacp dc = 0
alter vdacpb dc = $&vdd_now
alter vdacz dc = $&vdd_now
alter vdaczb dc = 0
alter vcmsense acmag = 1
alter icmsense acmag = 0
ac dec 40 100 2g
let vf_re = real(v(xdut.sensegate))
let vf_im = imag(v(xdut.sensegate))
let vr_re = real(v(xdut.sense))
let vr_im = imag(v(xdut.sense))
wrdata cm_level0_v.txt vf_re vf_im vr_re vr_im
alter vcmsense acmag = 0
alter icmsense acmag = 1
ac dec 40 100 2g
let is_re = real(i(vcmsense))
let is_im = imag(i(vcmsense))
wrdata cm_level0_i.txt is_re is_im

* reset: phase 1 held, the summing nodes on vcmi and the outputs shorted
alter vp1 dc = $supply
alter vp1d dc = $supply
alter vp1db dc = 0
alter vp2 dc = 0
alter vp2d dc = 0
alter vp2db dc = $supply
alter vdacz dc = 0
alter vdaczb dc = $supply
alter vrst dc = $supply
alter vrstb dc = 0
alter vcmsense acmag = 1
alter icmsense acmag = 0
ac dec 40 100 2g
let vf_re = real(v(xdut.sensegate))
let vf_im = imag(v(xdut.sensegate))
let vr_re = real(v(xdut.sense))
let vr_im = imag(v(xdut.sense))
wrdata cm_reset_v.txt vf_re vf_im vr_re vr_im
alter vcmsense acmag = 0
alter icmsense acmag = 1
ac dec 40 100 2g
let is_re = real(i(vcmsense))
let is_im = imag(i(vcmsense))
wrdata cm_reset_i.txt is_re is_im
.endc

.end
