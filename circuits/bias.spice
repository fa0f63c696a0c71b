* ---------------------------------------------------------------------------
* bias.spice    Bias mirrors, power-down and vcmi divider
* ---------------------------------------------------------------------------

.subckt bias vdd vss ibias en ib1 ib2 vcmi

* ---------------------------------------------------------------------------
* Enable
* ---------------------------------------------------------------------------

* minimum inverter: no static current
xinvp    en_b   en     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xinvn    en_b   en     vss    vss    sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---------------------------------------------------------------------------
* Current mirrors
* ---------------------------------------------------------------------------

* long devices: mirror accuracy, finding 14
xmdiode  ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=4   l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmout1   ib1    ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=4   l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmout2   ib2    ibias  vss    vss    sky130_fd_pr__nfet_01v8     w=4   l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58

* With en low the pin current is shunted to vss, so the mirror gates sit at
* vss and the pin stays within the supplies.
xmoff    ibias  en_b   vss    vss    sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* vcmi divider
* ---------------------------------------------------------------------------

* opens the divider while en is low
xmdivsw  divtop en_b   vdd    vdd    sky130_fd_pr__pfet_01v8     w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
* eight equal 60 kOhm segments, two below the tap: vdd/4 at about 3.7 uA
xrdiv1   divtop div1   vss    sky130_fd_pr__res_high_po   w=0.35 l=60
xrdiv2   div1   div2   vss    sky130_fd_pr__res_high_po   w=0.35 l=60
xrdiv3   div2   div3   vss    sky130_fd_pr__res_high_po   w=0.35 l=60
xrdiv4   div3   div4   vss    sky130_fd_pr__res_high_po   w=0.35 l=60
xrdiv5   div4   div5   vss    sky130_fd_pr__res_high_po   w=0.35 l=60
xrdiv6   div5   vcmi   vss    sky130_fd_pr__res_high_po   w=0.35 l=60
xrdiv7   vcmi   div7   vss    sky130_fd_pr__res_high_po   w=0.35 l=60
xrdiv8   div7   vss    vss    sky130_fd_pr__res_high_po   w=0.35 l=60
* 4 pF decoupling: holds vcmi against top-plate charge
xcvcmi   vcmi   vss           sky130_fd_pr__cap_mim_m3_1  w=45  l=45

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* routing estimates; the decoupling MIM has its bottom plate on vss
cwibias  ibias  vss    20f
cwib1    ib1    vss    20f
cwib2    ib2    vss    20f

.ends bias
