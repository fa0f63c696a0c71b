tgate_ron: on-resistance of the integrator-1 transmission gate
* ---------------------------------------------------------------------------
* tgate_ron.sp    Transmission-gate on-resistance over the signal range
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and control
* ---------------------------------------------------------------------------
vdd     vdd    0  {vdd}
vss     vss    0  0
vctl    ctl    0  {vdd}
vctl_b  ctl_b  0  0

* ---------------------------------------------------------------------------
* Gate under test
* ---------------------------------------------------------------------------
* Same size as integrator 1's input and DAC switches.
xdut a b ctl ctl_b vdd vss tgate wn=10 wp=40 l=0.15

* 1 mV across the gate, both ends at the sweep voltage
vsweep  a  0  0.81
vprobe  b  a  -1m

.control
dc vsweep 0.41 1.21 0.01
let ron = 1e-3 / abs(i(vprobe))
let ron_max_kohm = vecmax(ron) / 1e3
let ron_min_kohm = vecmin(ron) / 1e3
print ron_max_kohm
print ron_min_kohm
.endc

.end
