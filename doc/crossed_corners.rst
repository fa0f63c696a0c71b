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

The OTA lost its gain at the hot, low-supply crossings: 33.1 dB with fast
PMOS and slow NMOS (fs_hot_low) and 44.8 dB with both fast (ff_hot_low),
against 64 to 72 dB at the locked corners. The input pair was in triode,
because the first-stage nodes sat at the drivers' Vgs, above the pair's
sources less a Vdsat (design note 1.51). With LVT drivers and the pair's
well on the tail cascode's source, the OTA schematic gives the figures
below (`signoff sim` of ota_loop at the six crossed corners, no mismatch).
The drawn OTA still has the earlier devices, so these figures are not yet
those of the extraction. Every other figure that ran held its row.

===================  ===========  ===========  =========  =========
Corner               DC gain      Tail margin  CMFB tail  PM hold
===================  ===========  ===========  =========  =========
ss_cold_high         71.7 dB      158 mV       298 mV     63.8 deg
ff_hot_low           68.4 dB      60 mV        468 mV     86.3 deg
ss_cold_rc_low       70.9 dB      88 mV        114 mV     84.7 deg
ff_cold_rc_high      71.6 dB      165 mV       453 mV     58.5 deg
sf_cold_low          71.0 dB      43 mV        68 mV      75.8 deg
fs_hot_low           64.6 dB      83 mV        517 mV     92.1 deg
===================  ===========  ===========  =========  =========

The well connection costs tail headroom where the cascode is squeezed. At
sf_cold_low the tail keeps 43 mV above Vdsat, under the 50 mV that the
locked corners are held to, although the gain there is 71.0 dB. It stands
in signoff/pending as crossed_tail_margin.
