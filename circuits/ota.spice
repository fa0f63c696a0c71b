* ---------------------------------------------------------------------------
* ota.spice    Two-stage Miller OTA with resistive CMFB
* ---------------------------------------------------------------------------

.subckt ota vdd vss inp inn outp outn ib vcm en

* ---------------------------------------------------------------------------
* Bias and power-down
* ---------------------------------------------------------------------------

* 10 uA unit: diode of every PMOS current source
xmbias   ib     ib     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=40  l=2    ad=11.6  as=11.6  pd=80.58 ps=80.58
* pulls every PMOS gate to vdd while en is low
xmoff    ib     en     vdd    vdd    sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------

* 40 uA tail: 4 units at L = 4 um. Its output conductance, fed by the input
* common mode that follows the outputs through Ci in hold, closes a positive
* common-mode loop; at L = 2 um that loop exceeded unity at ss_cold.
xmtail   tail   ib     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=320 l=4    ad=92.8  as=92.8  pd=640.6 ps=640.6
* 50 um^2 a device: flicker noise, finding 4
xmin1    firstp inp    tail   tail   sky130_fd_pr__pfet_01v8_lvt w=48  l=1.5  ad=13.92 as=13.92 pd=96.58 ps=96.58
xmin2    firstn inn    tail   tail   sky130_fd_pr__pfet_01v8_lvt w=48  l=1.5  ad=13.92 as=13.92 pd=96.58 ps=96.58
* half of each load follows the CMFB diode: 10 uA
xmload1  firstp cmfb   vss    vss    sky130_fd_pr__nfet_01v8     w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmload2  firstn cmfb   vss    vss    sky130_fd_pr__nfet_01v8     w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* The other half is biased from the first stage's own common mode, which
* keeps the common-mode gain of the first stage low. Without it the tail's
* output conductance, fed by the input common mode that follows the outputs
* through Ci, closes a positive common-mode loop of gain above one.
xmlocal1 firstp fcm    vss    vss    sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
xmlocal2 firstn fcm    vss    vss    sky130_fd_pr__nfet_01v8     w=8   l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
* 1 MOhm: light differential load on the first stage
xrfcm1   firstp fcm    vss    sky130_fd_pr__res_high_po   w=0.35 l=1020
xrfcm2   firstn fcm    vss    sky130_fd_pr__res_high_po   w=0.35 l=1020
* 0.2 pF: moves the averaging pole above the loop crossovers
xcfcm1   fcm    firstp        sky130_fd_pr__cap_mim_m3_1  w=10  l=10
xcfcm2   fcm    firstn        sky130_fd_pr__cap_mim_m3_1  w=10  l=10

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------

* 50 uA sources: 5 units
xmsrc1   outp   ib     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=200 l=2    ad=58    as=58    pd=400.6 ps=400.6
xmsrc2   outn   ib     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=200 l=2    ad=58    as=58    pd=400.6 ps=400.6
* gm2 for the non-dominant pole
xmdrv1   outp   firstp vss    vss    sky130_fd_pr__nfet_01v8     w=20  l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
xmdrv2   outn   firstn vss    vss    sky130_fd_pr__nfet_01v8     w=20  l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58

* ---------------------------------------------------------------------------
* Miller compensation
* ---------------------------------------------------------------------------

* about 1/gm2 plus the load share: zero near the output pole
xrz1     firstp zerop  vss    sky130_fd_pr__res_high_po   w=0.35 l=3
xrz2     firstn zeron  vss    sky130_fd_pr__res_high_po   w=0.35 l=3
* 1.0 pF: thermal noise and GBW
xcc1     zerop  outp          sky130_fd_pr__cap_mim_m3_1  w=22.4 l=22.4
xcc2     zeron  outn          sky130_fd_pr__cap_mim_m3_1  w=22.4 l=22.4

* ---------------------------------------------------------------------------
* Common-mode feedback
* ---------------------------------------------------------------------------

* 500 kOhm sensing: light load on the second stage
xrs1     outp   sense  vss    sky130_fd_pr__res_high_po   w=0.35 l=510
xrs2     outn   sense  vss    sky130_fd_pr__res_high_po   w=0.35 l=510
* 0.25 pF across each sensing resistor: cancels the sense pole
xcs1     sense  outp          sky130_fd_pr__cap_mim_m3_1  w=11.2 l=11.2
xcs2     sense  outn          sky130_fd_pr__cap_mim_m3_1  w=11.2 l=11.2

* 20 uA tail: 2 units
xmetail  etail  ib     vdd    vdd    sky130_fd_pr__pfet_01v8_lvt w=80  l=2    ad=23.2  as=23.2  pd=160.6 ps=160.6
* low threshold: headroom at vcm and ss_cold
xmerr1   cmfb   sense  etail  etail  sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58
xmerr2   edump  vcm    etail  etail  sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58
* 10 uA diodes: same size as the controlled loads
xmediode cmfb   cmfb   vss    vss    sky130_fd_pr__nfet_01v8     w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
xmedump  edump  edump  vss    vss    sky130_fd_pr__nfet_01v8     w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

.ends ota
