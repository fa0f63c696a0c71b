ota_loop: OTA gain, loop gains, tail headroom and supply current
* ---------------------------------------------------------------------------
* ota_loop.sp    OTA open-loop gain and loop stability
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------

vsupply  vdd    0      {vdd}
vsupota  vddota 0      {vdd}
vvcm     vcm    0      {vdd/2}

ven      enpad  0      {vdd}
ren      enpad  en     50
cen      en     0      2p

iibias   0      ibias  10u
ribias   ibias  0      10meg
cibias   ibias  0      2p

xbias    vdd 0 ibias en ib1 ib2 vcmi bias
vib1     ota1   ib1    0
vib2     ota2   ib2    0
xdut     vddota 0 inp inn outp outn ota1 vcm en ota

* second OTA's cascode bias on ib2, as in the OTA
xib2     ib2mid ib2gate vdd   vdd    sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xib2c    ib2gate ota2  ib2mid vdd    sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xrib2    ib2gate ota2  0      sky130_fd_pr__res_high_po w=0.35 l=30

* ---------------------------------------------------------------------------
* Integrate-phase network of integrator 1
* ---------------------------------------------------------------------------

* Cs1 to the DAC level and Ci1 to the output; series resistors stand for the
* switch on-resistances
rswdacp  dacp   vcm    300
rswtopp  csp    sump   300
xcs1p    csp    dacp         sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xci1p    sump   outn         sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73
rswdacn  dacn   vcm    300
* DAC level 0 shorts the two bottom plates, open unless selected
rlevel0  dacp   dacn   1e12
rswtopn  csn    sumn   300
xcs1n    csn    dacn         sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xci1n    sumn   outp         sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

* integrator 2's Cs2 through its sampling switch
rsw2p    outp   cs2p   500
xcs2p    cs2top cs2p         sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
rsw2n    outn   cs2n   500
xcs2n    cs2top cs2n         sky130_fd_pr__cap_mim_m3_1 w=11.18 l=11.18
rcs2top  cs2top vcmi   300

* reset switches, open unless the reset network is selected
rrstp    sump   vcmi   1e12
rrstn    sumn   vcmi   1e12
rrstout  outp   outn   1e12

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
* Differential loop break at the OTA inputs
* ---------------------------------------------------------------------------

* Half the differential output, inverted and centred on vcmi, reaches each
* input and summing node through a large L: a DC path only, so offset cannot
* rail the outputs. It carries no output common mode, which would close a
* positive loop through the input pair.
eservop  servop 0      vol='v(inputcm) + (v(outn) - v(outp)) / 2'
eservon  servon 0      vol='v(inputcm) + (v(outp) - v(outn)) / 2'

* The OTA's input common mode: vcmi, moved by the operating-point runs of
* the input range below
vinputcm inputcm vcmi  0
lservop  servop inp    1e9
lservon  servon inn    1e9
lsump    servop sump   1e9
lsumn    servon sumn   1e9

vinjp    injp   0      0 ac 0.5
vinjn    injn   0      0 ac -0.5
cinjp    injp   inp    1u
cinjn    injn   inn    1u

* the OTA's input capacitance, lost from the summing node by the break; set
* from the input device before the run
cinp     sump   0      1f
cinn     sumn   0      1f

* closes the inputs onto the summing nodes for the common-mode runs
rclosep  sump   inp    1e12
rclosen  sumn   inn    1e12

* ---------------------------------------------------------------------------
* Common-mode injection between the sensing node and the error amplifier
* ---------------------------------------------------------------------------

* xdut.sensegate exists only in the reloaded deck below; until then it hangs
* on vcmsense alone.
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
brvdd    rvdd     0  v=v(vddota)
brgate   rgate    0  v=v(xdut.sourcegate)
brtail_d rtail_d  0  v=v(xdut.tailmid)
xrtail   rtail_d rgate rvdd rvdd  sky130_fd_pr__pfet_01v8_lvt w=320 l=4 ad=92.8 as=92.8 pd=640.6 ps=640.6
brcasc_d rcasc_d  0  v=v(xdut.tail)
brcasc_g rcasc_g  0  v=v(ota1)
xrcasc   rcasc_d rcasc_g rtail_d rvdd  sky130_fd_pr__pfet_01v8_lvt w=320 l=4 ad=92.8 as=92.8 pd=640.6 ps=640.6
bretail  retail_d 0  v=v(xdut.etail)
xretail  retail_d rgate rvdd rvdd  sky130_fd_pr__pfet_01v8_lvt w=114 l=8 ad=33.06 as=33.06 pd=228.58 ps=228.58
brerr1_d rerr1_d  0  v=v(xdut.cmfb)
brerr1_g rerr1_g  0  v=v(xdut.sense)
xrerr1   rerr1_d rerr1_g retail_d retail_d  sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
brerr2_d rerr2_d  0  v=v(xdut.edump)
brerr2_g rerr2_g  0  v=v(vcm)
xrerr2   rerr2_d rerr2_g retail_d retail_d  sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------

op
let vdd_now = v(vddota)
let outcm = (v(outp) + v(outn)) / 2
let tailvds = abs(@m.xrtail.msky130_fd_pr__pfet_01v8_lvt[vds])
let tailvdsat = abs(@m.xrtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cascvds = abs(@m.xrcasc.msky130_fd_pr__pfet_01v8_lvt[vds])
let cascvdsat = abs(@m.xrcasc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
* the smaller of the tail's two devices
let source_margin = tailvds - tailvdsat
let casc_margin = cascvds - cascvdsat
let tail_margin = 1000 * ((source_margin lt casc_margin) * source_margin + (source_margin ge casc_margin) * casc_margin)
let etailvds = abs(@m.xretail.msky130_fd_pr__pfet_01v8_lvt[vds])
let etailvdsat = abs(@m.xretail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cmfb_tail_margin = 1000 * (etailvds - etailvdsat)
let cm_error = 1000 * abs(outcm - v(vcm))
let sense_margin = 1000 * (abs(@m.xrerr1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrerr1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let reference_margin = 1000 * (abs(@m.xrerr2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrerr2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let supply = -1e6 * i(vsupota)
let cgate = @m.xrin.msky130_fd_pr__pfet_01v8_lvt[cgg]
let opsane = (outcm gt 0.3) & (outcm lt vdd_now - 0.3) & (abs(v(outp) - v(outn)) lt 0.05)
echo outcm $&outcm gate capacitance $&cgate
echo tail margins: source $&source_margin cascode $&casc_margin
if opsane
  echo tail_margin_mv = $&tail_margin
  echo cmfb_tail_margin_mv = $&cmfb_tail_margin
  echo cm_error_mv = $&cm_error
  echo error_sense_margin_mv = $&sense_margin
  echo error_reference_margin_mv = $&reference_margin
  echo ota_supply_ua = $&supply
  let ib1_ua = 1e6 * i(vib1)
  let ib2_ua = 1e6 * i(vib2)
  echo ib1_ua = $&ib1_ua
  echo ib2_ua = $&ib2_ua
else
  echo operating point off: output common mode $&outcm
  quit 1
end

* ---------------------------------------------------------------------------
* Input common-mode range
* ---------------------------------------------------------------------------

* A modulator input common mode 100 mV below VCM moves OTA1's inputs up to
* 100 mV above vcmi (all codes at +-1), and one 100 mV above moves them down
* as far. Each end prints the smaller of the tail's and the input pair's
* margins.
set operating_plot = $curplot
foreach shift 0.1 -0.1
  alter vinputcm dc = $shift
  op
  let outcm = (v(outp) + v(outn)) / 2
  let source_margin = abs(@m.xrtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let casc_margin = abs(@m.xrcasc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrcasc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let pair_margin = abs(@m.xrin.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrin.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let tail_least = (source_margin lt casc_margin) * source_margin + (source_margin ge casc_margin) * casc_margin
  let range_margin = 1000 * ((tail_least lt pair_margin) * tail_least + (tail_least ge pair_margin) * pair_margin)
  echo input shift $shift: tail source $&source_margin cascode $&casc_margin pair $&pair_margin
  let range_sane = (outcm gt 0.3) & (outcm lt v(vddota) - 0.3) & (abs(v(outp) - v(outn)) lt 0.05)
  if range_sane = 0
    echo operating point off at input shift $shift: output common mode $&outcm
    quit 1
  end
  if $shift gt 0
    echo input_cm_low_mv = $&range_margin
  else
    echo input_cm_high_mv = $&range_margin
  end
end
alter vinputcm dc = 0
setplot $operating_plot

* ---------------------------------------------------------------------------
* Differential loop and open-loop gain
* ---------------------------------------------------------------------------

alter cinp c = $&cgate
alter cinn c = $&cgate
ac dec 40 100 2g
let vin_re = real(v(inp) - v(inn))
let vin_im = imag(v(inp) - v(inn))
let vsum_re = real(v(sump) - v(sumn))
let vsum_im = imag(v(sump) - v(sumn))
let vout_re = real(v(outp) - v(outn))
let vout_im = imag(v(outp) - v(outn))
wrdata dm_loop.txt vin_re vin_im vsum_re vsum_im vout_re vout_im
let gdc = db(abs((v(outp)[0] - v(outn)[0]) / (v(inp)[0] - v(inn)[0])))
if gdc gt 0
  echo dc_gain_db = $&gdc
end

* hold: Cs1 leaves the summing nodes, feedback factor about 0.9
alter rswtopp = 1e12
alter rswtopn = 1e12
ac dec 40 100 2g
let vin_re = real(v(inp) - v(inn))
let vin_im = imag(v(inp) - v(inn))
let vsum_re = real(v(sump) - v(sumn))
let vsum_im = imag(v(sump) - v(sumn))
wrdata dm_hold.txt vin_re vin_im vsum_re vsum_im
alter rswtopp = 300
alter rswtopn = 300

* ---------------------------------------------------------------------------
* Common-mode loop, reloaded with the error amplifier's gate on its own net
* ---------------------------------------------------------------------------

* ngspice cannot open a net inside a subcircuit from the deck, so the deck is
* reloaded with the sensing pair's gate moved to xdut.sensegate; vcmsense then
* sits in series between the sensing node and the error amplifier. The sed
* scripts are written by echo because ngspice's shell drops quotes.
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

* each network: series voltage run, then shunt current run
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

* level 0: the sampling capacitors float for common mode
alter rswdacp = 1e12
alter rswdacn = 1e12
alter rlevel0 = 300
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
alter rswdacp = 300
alter rswdacn = 300
alter rlevel0 = 1e12

alter rswtopp = 1e12
alter rswtopn = 1e12
alter vcmsense acmag = 1
alter icmsense acmag = 0
ac dec 40 100 2g
let vf_re = real(v(xdut.sensegate))
let vf_im = imag(v(xdut.sensegate))
let vr_re = real(v(xdut.sense))
let vr_im = imag(v(xdut.sense))
wrdata cm_hold_v.txt vf_re vf_im vr_re vr_im
alter vcmsense acmag = 0
alter icmsense acmag = 1
ac dec 40 100 2g
let is_re = real(i(vcmsense))
let is_im = imag(i(vcmsense))
wrdata cm_hold_i.txt is_re is_im

alter rrstp = 500
alter rrstn = 500
alter rrstout = 1000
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
