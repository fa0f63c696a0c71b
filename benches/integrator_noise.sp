integrator_noise: OTA1 noise in integrator 1's integrate-phase network
* ---------------------------------------------------------------------------
* integrator_noise.sp    OTA1 input-referred noise, integrate phase
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

vsupply  vdd    0      {vdd}
vvcm     vcm    0      {vdd/2}

ven      enpad  0      {vdd}
ren      enpad  en     50
cen      en     0      2p

iibias   0      ibias  10u
ribias   ibias  0      10meg
cibias   ibias  0      2p

xbias    vdd 0 ibias en ib1 ib2 vcmi bias
xdut     vdd 0 gatep gaten outp outn ib1 vcm en ota

* ---------------------------------------------------------------------------
* Integrate-phase network of integrator 1
* ---------------------------------------------------------------------------

* The DAC sources stand for the reference at level +-1; they carry the AC
* signal of the gain run and make no noise.
vdacp    dacsrcp vcm   0 ac 0.5
vdacn    dacsrcn vcm   0 ac -0.5
rswdacp  dacsrcp dacp  300
rswtopp  csp    sump   300
xcs1p    csp    dacp         sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xci1p    sump   outn         sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73
rswdacn  dacsrcn dacn  300
rswtopn  csn    sumn   300
xcs1n    csn    dacn         sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xci1n    sumn   outp         sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

* integrator 2's Cs2 through its sampling switch
rsw2p    outp   cs2p   500
xcs2p    cs2top cs2p         sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
rsw2n    outn   cs2n   500
xcs2n    cs2top cs2n         sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
rcs2top  cs2top vcmi   300

* estimated loads: MIM bottom plates (1%) and routing
cbcs1p   dacp   0      15f
cbcs1n   dacn   0      15f
cbci1p   outn   0      30f
cbci1n   outp   0      30f
cbcs2p   cs2p   0      2.5f
cbcs2n   cs2n   0      2.5f
cwsump   sump   0      20f
cwsumn   sumn   0      20f
cwoutp   outp   0      30f
cwoutn   outn   0      30f

* ---------------------------------------------------------------------------
* Noise input and DC servo
* ---------------------------------------------------------------------------

* The noise is referred to a source in series with the OTA's positive
* input, which gives the OTA's own input-referred density.
vnoise   gatep  sump   0 ac 1
vshort   gaten  sumn   0

* The summing nodes have no DC path in the integrate phase. A servo holds
* them at vcmi less half the differential output through 1e12 H, which is
* open from 10 Hz up and makes no noise.
eservop  servop 0      vol='v(vcmi) + (v(outn) - v(outp)) / 2'
eservon  servon 0      vol='v(vcmi) + (v(outp) - v(outn)) / 2'
lsump    servop sump   1e12
lsumn    servon sumn   1e12

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

* No KLU: it breaks .noise.
.control
set wr_singlescale
set wr_vecnames
option numdgt=9

op
let vdd_now = v(vdd)
let outcm = (v(outp) + v(outn)) / 2
let outdiff = v(outp) - v(outn)
let opsane = (outcm gt 0.3) & (outcm lt vdd_now - 0.3) & (abs(outdiff) lt 0.05)
echo output common mode $&outcm differential $&outdiff
if opsane = 0
  echo operating point off
  quit 1
end

* signal gain from the DAC sources, Cs1/Ci1 with the OTA's finite gain
alter vnoise acmag = 0
ac dec 10 100 1k
let gain = abs(v(outp) - v(outn))
let signal_gain = gain[0]
echo signal_gain = $&signal_gain
alter vnoise acmag = 1
alter vdacp acmag = 0
alter vdacn acmag = 0

* The last argument keeps each source's density, so that flicker and
* thermal noise can be told apart. The output run gives the input-referred
* density; the summing-node run gives the charge error left on Ci1.
set filetype=ascii
noise v(outp,outn) vnoise dec 20 10 1g 1
setplot noise1
write noise.raw
noise v(sump,sumn) vnoise dec 20 10 1g 1
setplot noise3
write summing.raw
quit 0
.endc

.end
