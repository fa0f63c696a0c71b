* ---------------------------------------------------------------------------
* tgate.spice    Low-threshold CMOS transmission gate
* ---------------------------------------------------------------------------

.subckt tgate a b ctl ctl_b vdd vss wn=4 wp=10 l=0.15

* Low-threshold devices on both sides, since a standard PMOS has almost no
* drive near 1 V at ss_cold. pfet_01v8_lvt has no model below L = 0.35 um,
* so the PMOS length never goes under that.
xmn a ctl   b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l={l}           ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ wn per use: low-end conduction
xmp a ctl_b b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={max(l,0.35)} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ wp per use: high-end conduction

.ends tgate
