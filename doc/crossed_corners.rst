.. ---------------------------------------------------------------------------
.. crossed_corners.rst    Blocks at the crossed corners, outside sign-off
.. ---------------------------------------------------------------------------

==========================
Vensig crossed corners
==========================

1. Corners
==========

The locked corners pair slow transistors with the low supply and high
passives, and fast transistors with the high supply, low passives and cold.
The corners below cross those ends within the specification's ranges. They
are defined in benches/crossed_corners.toml, which includes the sign-off
configuration, and `make crossed` runs each block's shortest bench at them
with no mismatch. They judge nothing in CI.

===================  =======  ======  =====  ================
Corner               Process  Supply  Temp   Resistors, MIMs
===================  =======  ======  =====  ================
ss_cold_high         ss       1.98 V  -40 C  high
ff_hot_low           ff       1.62 V  85 C   low
ss_cold_rc_low       ss       1.62 V  -40 C  low
ff_cold_rc_high      ff       1.98 V  -40 C  high
sf_cold_low          sf       1.62 V  -40 C  typical
fs_hot_low           fs       1.62 V  85 C   typical
===================  =======  ======  =====  ================

2. Results
==========

The figures below come from one `make crossed` run (build/sim/crossed) on
the circuit with the drawn integrator 1 and OTA. That run was stopped
before it finished, to leave the machine to the sign-off run, so the table
says for each bench which corners ran. The OTA bench of that run still read
its operating points from device names that the extraction does not keep,
so only its DC gain and common-mode error are valid there.

=====================  =================  =============================================
Bench                  Corners run        Worst figure (corner)
=====================  =================  =============================================
tgate_ron              all six            0.754 kOhm (ss_cold_rc_low), limit 1
power_down             all six            2.76 uA from vdd (ff_hot_low), 12.2 uA from
                                          refp (ss_cold_rc_low)
ota_loop               all six            dc_gain 33.1 dB (fs_hot_low) and 44.8 dB
                                          (ff_hot_low); cm_error 9.34 mV (fs_hot_low)
clock_phases           ss_cold_high,      gap 2.71 to 3.74 ns, no sleep or decoder error
                       ff_hot_low
quantizer_threshold    ss_cold_high       4.42 mV, no wrong decision
integrator_step        none
=====================  =================  =============================================

3. Failures
===========

The OTA loses its gain at the hot, low-supply crossings: 33.1 dB with fast
PMOS and slow NMOS (fs_hot_low) and 44.8 dB with both fast (ff_hot_low),
against 64 to 72 dB at the locked corners. The locked ota_gain row (60 dB)
is taken at ss_cold only, so no row fails, but an integrator leak of that
size would cost the loop its noise shaping. The cause has not been
simulated yet; a device pushed into triode at 1.62 V and 85 C is the first
suspect. It stands in signoff/pending as crossed_ota_gain. Every other
figure that ran held its row.
