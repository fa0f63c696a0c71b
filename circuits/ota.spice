* ---------------------------------------------------------------------------
* ota.spice    Two-stage Miller OTA with resistive CMFB
* ---------------------------------------------------------------------------

.subckt ota vdd vss inp inn outp outn ib vcm en

* ---------------------------------------------------------------------------
* Bias and power-down
* ---------------------------------------------------------------------------

* Low-voltage cascode bias from the 10 uA drawn at ib: the current sources
* take their gates from sourcegate, the cascodes from ib, IR below it, which
* leaves about 0.2 V across each source device.
xmbias   biasmid sourcegate vdd  vdd    sky130_fd_pr__pfet_01v8_lvt w=80  l=4    ad=23.2  as=23.2  pd=160.58 ps=160.58  $ 10 uA unit
xmbiasc  sourcegate ib  biasmid vdd    sky130_fd_pr__pfet_01v8_lvt w=80  l=4    ad=23.2  as=23.2  pd=160.58 ps=160.58  $ cascode unit
xrcasc   sourcegate ib  vss    sky130_fd_pr__res_high_po   w=0.35 l=30   $ 30 kOhm: cascode gate step
* pulls every PMOS gate to vdd while en is low
xmoff    ib     en     vdd    vdd    sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------------

* 40 uA cascoded tail
xmtail   tailmid sourcegate vdd  vdd    sky130_fd_pr__pfet_01v8_lvt w=320 l=4    ad=92.8  as=92.8  pd=640.6 ps=640.6  $ 4 units
xmtailc  tail   ib     tailmid vdd    sky130_fd_pr__pfet_01v8_lvt w=320 l=4    ad=92.8  as=92.8  pd=640.6 ps=640.6  $ 4 cascode units
* The pair's well sits on tailmid, not on its sources. The body effect
* lifts the tail by the cascode's Vds, which is large only where the pair
* itself has little (fast PMOS, 85 C, 1.62 V), and keeps the pair saturated
* above the drivers' gate voltage there.
xmin1    firstp inp    tail   tailmid sky130_fd_pr__pfet_01v8_lvt w=64  l=1    ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 64 um^2: flicker noise, 60 mV less Vsg than 48/1.5
xmin2    firstn inn    tail   tailmid sky130_fd_pr__pfet_01v8_lvt w=64  l=1    ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matches xmin1
* The CMFB diode sets the current of every load. Each is two separate
* diode-sized devices, because one device of twice the width carries about
* 8% more. The loads give most of OTA1's flicker noise, which falls with
* their length at a fixed current, so they are long and narrow.
xmload1a firstp cmfb   vss    vss    sky130_fd_pr__nfet_01v8     w=4   l=6    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 9 uA: L for flicker noise
xmload1b firstp cmfb   vss    vss    sky130_fd_pr__nfet_01v8     w=4   l=6    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 9 uA: L for flicker noise
xmload2a firstn cmfb   vss    vss    sky130_fd_pr__nfet_01v8     w=4   l=6    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 9 uA: L for flicker noise
xmload2b firstn cmfb   vss    vss    sky130_fd_pr__nfet_01v8     w=4   l=6    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 9 uA: L for flicker noise

* Common-mode load. A diode and a cross-coupled device on each side cancel
* for differential signals and lower the first stage's common-mode
* impedance. Without them the tail's output conductance, fed by the input
* common mode that follows the outputs through Ci, closes a positive loop of
* gain 2.2 at ss_cold even with the cascode. Their current is set by the
* drivers' gate voltage and not by the bias, so it is kept under 1 uA. They
* are LVT like the drivers, and their width centres the output common mode.
xmcmd1   firstp firstp vss    vss    sky130_fd_pr__nfet_01v8_lvt w=3.5 l=8    ad=1.015 as=1.015 pd=7.58  ps=7.58   $ 0.9 uA
xmcmx1   firstp firstn vss    vss    sky130_fd_pr__nfet_01v8_lvt w=3.5 l=8    ad=1.015 as=1.015 pd=7.58  ps=7.58   $ 0.9 uA
xmcmd2   firstn firstn vss    vss    sky130_fd_pr__nfet_01v8_lvt w=3.5 l=8    ad=1.015 as=1.015 pd=7.58  ps=7.58   $ 0.9 uA
xmcmx2   firstn firstp vss    vss    sky130_fd_pr__nfet_01v8_lvt w=3.5 l=8    ad=1.015 as=1.015 pd=7.58  ps=7.58   $ 0.9 uA

* ---------------------------------------------------------------------------
* Second stage
* ---------------------------------------------------------------------------

* 80 uA sources: 8 units. A rising output slews at the source current
* over Cc plus the load, so this sets the largest step's slew.
xmsrc1   outp   sourcegate vdd vdd    sky130_fd_pr__pfet_01v8_lvt w=640 l=4    ad=185.6 as=185.6 pd=1280.6 ps=1280.6
xmsrc2   outn   sourcegate vdd vdd    sky130_fd_pr__pfet_01v8_lvt w=640 l=4    ad=185.6 as=185.6 pd=1280.6 ps=1280.6
* The drivers' Vgs sets the first-stage nodes, which must stay a Vdsat
* below the input pair's sources. LVT devices at low current density hold
* it near 0.56 V at fs, 85 C, 1.62 V.
xmdrv1   outp   firstp vss    vss    sky130_fd_pr__nfet_01v8_lvt w=60  l=1    ad=17.4  as=17.4  pd=120.58 ps=120.58 $ 60/1: Vgs at the 80 uA of the sources, gm2
xmdrv2   outn   firstn vss    vss    sky130_fd_pr__nfet_01v8_lvt w=60  l=1    ad=17.4  as=17.4  pd=120.58 ps=120.58 $ 60/1: Vgs at the 80 uA of the sources, gm2

* ---------------------------------------------------------------------------
* Miller compensation
* ---------------------------------------------------------------------------

* Zero near the output pole. At 3 um the hold phase kept only 57 deg at
* ff_cold_rc_high, where the resistor is high and the feedback near 1.
xrz1     firstp zerop  vss    sky130_fd_pr__res_high_po   w=0.35 l=2.5
xrz2     firstn zeron  vss    sky130_fd_pr__res_high_po   w=0.35 l=2.5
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

* Error amplifier. The pair runs in weak inversion, so its source sits only
* about 0.6 V above vcm at ss_cold. Its drains stay off cmfb, whose diode Vgs
* of about 0.88 V at fs, 85 C, 1.62 V left a drain there in triode: the
* sensing side dumps into an LVT diode, and the reference side's current is
* copied out of cmfb by an LVT mirror.
xmetail  etail  sourcegate vdd  vdd    sky130_fd_pr__pfet_01v8_lvt w=228 l=8    ad=66.12 as=66.12 pd=456.58 ps=456.58  $ 12.8 uA
xmerr1   esense sense  etail  etail  sky130_fd_pr__pfet_01v8_lvt w=320 l=1    ad=92.8  as=92.8  pd=640.58 ps=640.58  $ 320 um^2: offset, and weak inversion for headroom
xmerr2   edump  vcm    etail  etail  sky130_fd_pr__pfet_01v8_lvt w=320 l=1    ad=92.8  as=92.8  pd=640.58 ps=640.58  $ matches xmerr1

* 18 uA for the diode plus a copy of xmetail's 12.8 uA. The copy's drain is
* held near etail by a device like an error device at vcm, so both work at
* the same Vds at every corner.
xmfix    fixmid sourcegate vdd  vdd    sky130_fd_pr__pfet_01v8_lvt w=145.5 l=4  ad=42.2  as=42.2  pd=292.08 ps=292.08  $ 18 uA: diode current at balance
xmfixe   fixe   sourcegate vdd  vdd    sky130_fd_pr__pfet_01v8_lvt w=228 l=8    ad=66.12 as=66.12 pd=456.58 ps=456.58  $ 12.8 uA: matches xmetail
xmfixr   cmfb   vcm    fixe   fixe   sky130_fd_pr__pfet_01v8_lvt w=320 l=1    ad=92.8  as=92.8  pd=640.58 ps=640.58  $ matches xmerr1
xmfixc   cmfb   ib     fixmid vdd    sky130_fd_pr__pfet_01v8_lvt w=145.5 l=4  ad=42.2  as=42.2  pd=292.08 ps=292.08  $ cascode

* The diode is two load units at twice the current. The long loads put
* three times the gate area on cmfb, and with one unit its pole fell near
* the CM loop's crossing.
xmediode1 cmfb  cmfb   vss    vss    sky130_fd_pr__nfet_01v8     w=4   l=6    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 9 uA: load unit
xmediode2 cmfb  cmfb   vss    vss    sky130_fd_pr__nfet_01v8     w=4   l=6    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 9 uA: load unit

* The reference side is copied out of cmfb at twice its current below about
* 0.12 MHz and at 0.75 of it above, through a 1.2 MOhm, 1 pF delay on part
* of the copy. The CM loop's DC gain is then 2.7 times its gain at the
* crossing, which halves the output common-mode error that the loads, the
* diode and the fixed sources draw from mismatch.
xmesense esense esense vss    vss    sky130_fd_pr__nfet_01v8_lvt w=4   l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 6.4 uA: low Vgs, matches xmedump
xmedump  edump  edump  vss    vss    sky130_fd_pr__nfet_01v8_lvt w=4   l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 6.4 uA: low Vgs
xmesub   cmfb   edump  vss    vss    sky130_fd_pr__nfet_01v8_lvt w=3   l=4    ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 0.75 of xmedump
xmeslow  cmfb   eslow  vss    vss    sky130_fd_pr__nfet_01v8_lvt w=5   l=4    ad=1.45  as=1.45  pd=10.58 ps=10.58  $ 1.25 of xmedump
xrslow   edump  eslow  vss    sky130_fd_pr__res_high_po   w=0.35 l=1200 $ 1.2 MOhm
xcslow   eslow  vss           sky130_fd_pr__cap_mim_m3_1  w=22.4 l=22.4  $ 1.0 pF

.ends ota
