.. ---------------------------------------------------------------------------
.. datasheet.rst    Vensig modulator IP datasheet
.. ---------------------------------------------------------------------------

==========================
Vensig modulator datasheet
==========================

1. Design
=========

Vensig is a second-order, three-level, discrete-time delta-sigma modulator
on SKY130 for the sensor and housekeeping ADC of a microcontroller. It
samples a fully differential input of 1.6 Vpp full scale at 5.12 MHz and
delivers two quantizer bits at that rate. A sinc3 decimator by 128 turns the
bits into a 16-bit word at 40 kS/s, which gives a 20 kHz band.

Two fully differential switched-capacitor integrators with delaying timing
feed a 1.5-bit quantizer, and a three-level switched-capacitor DAC closes
both loops. Every loop coefficient is 1/2. An input feedforward branch into
the second integrator removes the signal from the first integrator, which
halves its swing and gives the signal transfer a DC gain of 1. The first
integrator shares its sampling capacitor with the DAC (Cs1 = 1.5 pF and
Ci1 = 3 pF a side, cap_mim_m3_1), so its input and feedback coefficients
are exactly equal. Each integrator uses a two-stage Miller OTA with
continuous-time resistive common-mode feedback. Each of the two comparators
samples v2 less its ladder tap on a switched-capacitor front end ahead of a
latch. A non-overlapping clock generator divides the 10.24 MHz master clock
by two.

The loop runs the equations below, with x, y and the states in units of
full scale (FS = VREF = 0.8 V differential).

::

    v1[n+1] = v1[n] + 1/2 (x[n] - y[n])
    v2[n+1] = v2[n] + 1/2 (v1[n] - y[n]) + 1/2 x[n]
    y[n]    = +1 if v2[n] > +1/4,  -1 if v2[n] < -1/4,  else 0

The three-level code is y = q_high + q_low - 1. Integrator 1 with its OTA,
and the OTA of integrator 2, are simulated from their Magic extractions
(capacitance only). Every other block is simulated from its schematic with
junction areas and estimated wire loads.

2. Pins
=======

The modulator's pins are listed in the order of its subcircuit, followed by
the two outputs of the decimator.

==============  =========  ===================================================
Pin             Direction  Description
==============  =========  ===================================================
vdd             supply     1.62 V to 1.98 V
vss             supply     ground
inp, inn        input      differential input, 1.6 Vpp differential full
                           scale, common mode VCM
refp, refn      input      0.8 V differential reference centred on vdd/2
ibias           input      10 uA bias current into the pin
clk             input      10.24 MHz master clock, 40% to 60% duty
rst_n           input      active-low reset, released synchronously to clk
en              input      enable, which powers the bias, OTAs and
                           comparators down and holds the loop in reset
                           while low
q_high          output     quantizer bit, high when v2 > +VREF/4, held
                           from the strobe's fall through phase 2
q_low           output     quantizer bit, high when v2 > -VREF/4, held
                           from the strobe's fall through phase 2
clk_bit         output     5.12 MHz bit clock, whose rising edge starts
                           phase 2 with both bits stable
clear_n         output     low while the loop is in reset, the decimator's
                           asynchronous clear
data[15:0]      output     decimator word, two's complement, +FS reads 32767
                           and -FS reads -32768
valid           output     decimator strobe, one pulse every 128 bit clocks,
                           low until the third word after a release
==============  =========  ===================================================

3. Operating conditions
=======================

3.1 Ranges
----------

The IP is specified over the conditions below.

========================  ========  ========  ========  ======
Parameter                 Minimum   Typical   Maximum   Unit
========================  ========  ========  ========  ======
Supply, vdd               1.62      1.8       1.98      V
Temperature               -40       27        85        C
Master clock, clk                   10.24               MHz
Bit rate                            5.12                MHz
Reference, refp - refn              0.8                 V
Bias current, ibias                 10                  uA
Full scale (FS)                     +-0.8               V
Input common mode         VCM-0.1   VCM       VCM+0.1   V
Usable input                        0.95                FS
Band                                20                  kHz
Oversampling ratio                  128
Output word rate                    40                  kS/s
========================  ========  ========  ========  ======

The reference and the input are centred on vdd/2, and the input's common
mode is nominally VCM, the middle tap of the quantizer's ladder. An input
common mode away from VCM reaches OTA1's inputs through Cs1 in proportion
to the share of codes at +-1, and moves them by up to the same amount the
other way (design note 1.102). With the input 100 mV below VCM, OTA1's tail
cascode keeps 92 to 109 mV above Vdsat at tt, ss_hot and ff_cold but falls
18.5 mV below it at ss_cold, and with the input 100 mV above VCM the tail
and pair keep 92.8 mV or more at every corner (rows input_cm_low and
input_cm_high, run ccb7031). The low end of the range is therefore not yet
met at ss_cold and stands in signoff/pending. The whole modulator was run
at ss_cold with +0.25 FS in and the input common mode 100 mV below and
100 mV above VCM (`make input-cm`, build/sim/input_cm, on the circuit of
ccb7031). Both runs gave a mean of codes 32 to 287 of exactly 0.25 FS, the
decimator's word equal to the model's, a state agreement of 0.0056 and
0.0052 FS, and no late flip, so the codes hold at both ends even where the
tail's cascode has left saturation. A level of 0 dBFS is
a sine of 0.8 V peak differential, and -6 dBFS is 0.4 V peak. The loop
stays stable to about 0.95 FS and overloads at 0 dBFS, so 0.95 FS is the
usable range. The clock's duty cycle may lie anywhere from 40% to 60%,
because the phases come from a divide-by-two.

3.2 Source impedances
---------------------

The figures of this datasheet hold with the pins driven through the source
impedances below, which every bench uses.

========================  ====================================================
Pin                       Source
========================  ====================================================
inp, inn                  ideal source behind 1 kOhm a side, 5 pF at the pin
refp, refn                ideal source behind 10 Ohm, 100 nF decoupling,
                          5 pF at the pin
ibias                     10 uA source in parallel with 10 MOhm and 2 pF
clk, rst_n, en            1 ns edges behind 50 Ohm, 2 pF at the pin
q_high, q_low, clk_bit    20 fF load
========================  ====================================================

3.3 Corners
-----------

Every figure is judged at the corners below. Resistors and capacitors are
at their high corner with slow transistors and at their low corner with fast
ones.

=========  =======  ======  ===========  ====================
Corner     Process  Supply  Temperature  Resistors, MIMs
=========  =======  ======  ===========  ====================
tt         tt       1.8 V   27 C         typical
ss_cold    ss       1.62 V  -40 C        high
ss_hot     ss       1.62 V  85 C         high
ff_cold    ff       1.98 V  -40 C        low
=========  =======  ======  ===========  ====================

4. Electrical characteristics
=============================

Every measured figure in this section comes from one run of the CI script
on a clean clone of commit ccb7031, which ran `signoff run` on
signoff/vensig.toml and on signoff/integrator1.toml. The tables call it run
ccb7031. The source column names the view that a figure was taken on.
Extracted means integrator 1 and the OTAs from their extractions with the
rest on schematics, schematic means the block on its schematic, model
means the Python model fed by block simulations at the same corner, RTL
the decimator in Icarus and layout the decimator routed by the OpenROAD
flow.

4.1 Converter
-------------

The converter's figures are given below against the specification's
limits. Mean code errors are the mean of codes 32 to 287 of a
whole-modulator run (383 periods at +0.25 FS, 287 at the other inputs)
against the ideal. The model's figures
at -6 dBFS come from 65,536 codes of a coherent tone at 4765.6 Hz, the one
nearest 4.7 kHz.

==================  ========================  ===========  ==================  ==========  =======
Parameter           Condition                 Limit        Worst figure        Source      Run
==================  ========================  ===========  ==================  ==========  =======
SNDR                -6 dBFS, 4.7 kHz, 20 kHz  >= 76 dB     82.21 dB (tt)       model       ccb7031
                    band, every corner
SNDR, typical       as above, tt (stretch)    >= 82 dB     82.21 dB            model       ccb7031
Input noise         in band, .noise of        printed      20.28 uV (ss_hot)   extracted   ccb7031
                    integrator 1 with kT/C,
                    an estimate (stretch)
OTA1 flicker noise  78 Hz to 20 kHz, input    <= 10 uV     8.38 uV (ss_hot)    extracted   ccb7031
                    referred (own)
Mean code error     +0.25 FS, every corner    <= 0.02 FS   0 FS at every       extracted   ccb7031
                                                           corner
Mean code error     -0.5 FS and 0 FS, tt      <= 0.02 FS   0 FS at both        extracted   ccb7031
Model agreement     mean code, +0.25 FS,      <= 0.01 FS   0 FS at every       model       ccb7031
                    every corner                           corner
State agreement     v2 against the model      <= 0.015 FS  0.0067 FS (tt),     model       ccb7031
                    replayed, +0.25 FS (own)               0.0050 (ss_cold)
Late flips          bit changes from clk_bit  0 (own)      0 at every corner   extracted   ccb7031
                    to the next strobe,
                    +0.25 FS
Power               tt, +0.25 FS, modulator   <= 2.5 mW    0.928 mW            extracted   ccb7031
                    and clock generator
Decimator in the    words against the         0 (own)      0 at every corner   RTL         ccb7031
loop                model's sinc3, every
                    corner
Decimator errors    cocotb on Icarus,         0            0                   RTL         ccb7031
                    words against the model
Decimator reset     Icarus, unknown output    0            0                   RTL         ccb7031
                    bits after reset
Slack, slow         OpenROAD flow, slow       >= 0 ns      0.913 ns            layout      ccb7031
                    Liberty corner, 5%
                    derate
Slack, fast         fast Liberty corner,      >= 0 ns      0.286 ns            layout      ccb7031
                    5% derate
Route violations    routed decimator          0            0                   layout      ccb7031
==================  ========================  ===========  ==================  ==========  =======

4.2 Blocks
----------

The blocks' figures are given below. Limits marked "own" belong to the
project's design rows, not to the specification. Rows with 30 samples are
fixed-seed mismatch runs at ss_cold, and the others hold every corner with
no mismatch.

=======================  ========================  ===============  ===================  ==========  =======
Parameter                Condition                 Limit            Worst figure         Source      Run
=======================  ========================  ===============  ===================  ==========  =======
OTA DC gain              30 samples                >= 60 dB         71.7 dB (sample 4)   extracted   ccb7031
Settling, 0.4 V step     to 0.1%, integrator       <= 85 ns         60.3 ns (sample 13)  extracted   ccb7031
                         load, 30 samples
Settling, largest step   0.78 V to 0.1%, real      <= 85 ns (own)   70.9 ns (ss_hot)     extracted   ccb7031
                         phases
Threshold error          each threshold from       <= 40 mV         10.5 mV (sample 19)  schematic   ccb7031
                         +-VREF/4, 30 samples
Threshold error          three common modes of v2  <= 40 mV (own)   6.24 mV (ff_cold)    schematic   ccb7031
Wrong decisions          first code other than     0 (own)          0, and 0 in 30       schematic   ccb7031
                         level 0, or v2 beyond                      samples
                         40 mV of both thresholds
Late flips               bits changed from the     0 (own)          0, and 0 in 30       schematic   ccb7031
                         strobe's fall to the end                   samples
                         of the next phase 2
Phase margin, OTA1       differential, integrate   >= 55 deg        85.6 deg (ff_cold)   extracted   ccb7031
Phase margin, OTA1       common mode, integrate    >= 50 deg        63.3 deg (ff_cold)   extracted   ccb7031
Phase margin, OTA1       differential, hold        >= 55 deg (own)  62.7 deg (ss_cold)   extracted   ccb7031
Phase margin, OTA1       common mode, hold and     >= 50 deg (own)  63.3 deg (ff_cold)   extracted   ccb7031
                         reset
Phase margin, OTA2       differential, integrate   >= 55 deg (own)  97.3 deg (ff_cold)   extracted   ccb7031
Phase margin, OTA2       common mode, integrate    >= 50 deg (own)  63.8 deg (ff_cold)   extracted   ccb7031
Phase margin, OTA2       differential, hold        >= 55 deg (own)  90.1 deg (ff_cold)   extracted   ccb7031
Phase margin, OTA2       common mode, reset        >= 50 deg (own)  61.6 deg (ff_cold)   extracted   ccb7031
OTA tail margin          Vds above Vdsat           >= 50 mV (own)   61.4 mV (ss_cold)    extracted   ccb7031
Input range, low end     input at VCM - 100 mV,    >= 50 mV (own)   -18.5 mV (ss_cold,   extracted   ccb7031
                         tail and pair margin                       unmet)
Input range, high end    input at VCM + 100 mV,    >= 50 mV (own)   92.8 mV (ff_cold)    extracted   ccb7031
                         tail and pair margin
OTA common-mode error    output from vcm           <= 10 mV (own)   4.47 mV (ss_hot)     extracted   ccb7031
OTA common-mode error    30 samples                <= 10 mV (own)   6.71 mV (sample 18)  extracted   ccb7031
Output common mode at    from vcm, release         <= 100 mV (own)  317.7 mV (ss_cold,   extracted   ccb7031
release                  through 20 periods                         unmet), 81.3 mV
                                                                    elsewhere
CMFB tail margin         Vds above Vdsat           >= 50 mV (own)   113.9 mV (ss_cold)   extracted   ccb7031
CMFB tail margin         30 samples                >= 50 mV (own)   110.6 mV (sample 6)  extracted   ccb7031
v2 common mode           from vcm before each      <= 20 mV (own)   4.04 mV (ss_hot)     extracted   ccb7031
                         strobe, +0.25 FS
Switch on-resistance     0.41 V to 1.21 V          <= 1 kOhm (own)  0.754 kOhm           schematic   ccb7031
                                                                    (ss_cold)
Clock non-overlap        between phase families    >= 2 ns (own)    2.69 ns (ff_cold)    schematic   ccb7031
Clock non-overlap        between phase families    <= 5 ns (own)    4.52 ns (ss_hot)     schematic   ccb7031
Sleep sequence errors    en low, en raised         0 (own)          0                    schematic   ccb7031
                         without rst_n
DAC decoding errors      against the truth table   0 (own)          0                    schematic   ccb7031
=======================  ========================  ===============  ===================  ==========  =======

The samples named in the table are the worst of the 30. The threshold rows
use the schematic quantizer with the extracted OTA of integrator 2 driving
it. The first code after a release is held at level 0 by design and is
checked apart from the threshold searches (design note 1.90). The output
common mode at the release misses its row at ss_cold, where the OTAs' bias
is not yet up 2.06 us after en (design notes 1.103 and 1.106).

5. Error budget
===============

The in-band error power of the SNDR at -6 dBFS (0.4 V peak, 0.08 V^2) is
broken down below at ss_hot, the corner of lowest SNDR, against the noise
budget of the architecture plan (Vensig architecture, section 7). The
model's figures are the budget.txt of the sndr bench in run ef40cbe. The
quantization, threshold, leak and settling lines are model runs with that
term alone switched on, so each of the last three includes the
quantization line. The kT/C, thermal and flicker lines are integrals of
the noise that the model injects. Distortion is the power in the bins of
harmonics 2 to 9 of the whole model, noise in those bins included, and the
total is the whole model at the judged tone.

=====================  ========================  ============  ===================
Contributor            Planned in-band power     Planned SNR   Model, ss_hot
                                                 alone
=====================  ========================  ============  ===================
Quantization           1.0e-10 to 2.0e-10 V^2,   86 to 89 dB   1.07e-10 V^2
                       thresholds anywhere                     (88.8 dB)
                       inside the 40 mV row
Threshold error        within the quantization                 0.99e-10 V^2
                       line                                    (89.1 dB)
kT/C, integrator 1     1.0e-10 V^2, 4kT/(Cs1     89.0 dB       1.03e-10 V^2
                       OSR) at 85 C                            (88.9 dB)
OTA1 thermal noise     1.0e-10 V^2, Cc of 0.6    89.0 dB       2.38e-10 V^2
                       pF or more                              (85.3 dB)
OTA1 flicker noise     1.0e-10 V^2 at most, 78   89.0 dB       0.70e-10 V^2
                       Hz to 20 kHz                            (90.6 dB)
Leak (finite gain)     no line                                 1.10e-10 V^2
                                                               (88.6 dB)
Settling               no line                                 1.16e-10 V^2
                                                               (88.4 dB)
Distortion             below -85 dBc, 2.5e-10    85.0 dB       0.38e-10 V^2
                       V^2                                     (93.3 dB)
Total, model SNDR      6.5e-10 to 7.5e-10 V^2    80 to 81 dB   5.47e-10 V^2
                                                 at ss_hot     (81.67 dB)
=====================  ========================  ============  ===================

OTA1's thermal noise is over its planned line by a factor of 2.4. It is an
estimate from .noise of integrator 1's integrate network, spread over the
band as sampled white noise, and a third of it lies above 100 MHz
(design note 1.63). The flicker line meets its allotment since the
first-stage loads were lengthened (design notes 1.80 to 1.83). Leak and
settling each add less than 1e-11 V^2 to the quantization line. The model
keeps a
5.7 dB margin on the 76 dB limit at ss_hot in run ef40cbe. In run ccb7031
the lowest SNDR is 82.21 dB at tt (82.25 dB at ss_hot), a 6.2 dB margin,
and the 82 dB stretch row is met at typical.

6. Noise transfer and quantizer gain
====================================

The quantizer's thresholds sit at a quarter of the reference, so its
small-signal gain is 2 where a plain second-order loop with coefficients of
1/2 assumes 4. The realised noise transfer function is therefore the one
below (Vensig design review, finding 9).

::

    NTF(z) = (1 - z^-1)^2 / (1 - z^-1 + 0.5 z^-2)

Its two zeros stay at DC, and its poles lie at 0.5 +- 0.5j (radius 0.707).
In the band its gain is twice that of (1 - z^-1)^2, which costs about 6 dB
of quantization noise. Its largest gain is 2 (6 dB), at a sixth of the bit
rate. The signal transfer has a DC gain of 1. The sndr bench fits the
quantizer's effective gain k from the model's bitstream at -6 dBFS and
prints the NTF denominator 1 + a1 z^-1 + a2 z^-2 that it implies. The
table gives the design values (Vensig architecture, section 1) and the
figures of run ef40cbe. The fitted gain lies a little above the plan's
range of 1.8 to 2.1, and the poles sit correspondingly closer to the unit
circle's centre than the design's.

============================  ===========================  ==========================
Quantity                      Design                       Model, four corners
============================  ===========================  ==========================
Quantizer gain k              2 (1.8 to 2.1 in the         2.152 (ff_cold) to 2.174
                              running loop)                (tt)
NTF denominator, a1           -1                           -0.924 to -0.913
NTF denominator, a2           0.5                          0.456 to 0.462
Ideal SQNR, -6 dBFS, 20 kHz   89.5 dB                      89.3 dB (model test)
============================  ===========================  ==========================

7. Spectrum and SNDR against input level
========================================

`make datasheet RUN=FOLDER` draws the two pictures below from the sndr
bench of a sign-off run (default build/signoff/vensig). Each one shows the
typical corner and the corner of lowest SNDR at -6 dBFS, and its title names
the run folder and the run's verdict. The pictures below were drawn from
run ccb7031, whose sign-off folder was copied to build/ci_ccb7031. At -6
dBFS the lowest SNDR of that run is at tt, so the one curve is both.

The first picture is the one-sided output spectrum at -6 dBFS with the
20 kHz band marked.

.. image:: datasheet_spectrum.png
   :width: 80%

The second picture is the SNDR in the 20 kHz band against the input level
of the 4.7 kHz tone.

.. image:: datasheet_sndr_level.png
   :width: 80%

8. Power-down and reset
=======================

8.1 Start-up
------------

In normal operation en and rst_n are high. The start-up sequence raises en
with rst_n low, waits 2 us for the bias, then releases rst_n, which the
clock generator takes in on a falling edge of clk. The first code after the
release is level 0, and the first decision is taken in the first whole
phase 1 after it. Each decision is held at the pins from the strobe's fall
through the next phase 2, where the DAC takes it. The decimator's valid stays low until the first word
whose kernel holds only codes taken after the release, the third. The modulator bench starts
every corner from a supply ramp with en and rst_n low.

8.2 Modes
---------

The clock generator forms one internal reset from both pins and a sleep
latch, which is set while en is low and cleared only while rst_n is low
with en high. The modes are given below.

======  ======  ======  ====================================================
rst_n   en      Sleep   State
======  ======  ======  ====================================================
low     low     set     reset, with the bias, OTAs and comparators off
high    low     set     the same
low     high    clear   reset with the bias on (the 2 us start-up wait)
high    high    set     reset held, because en rose without a fresh rst_n
                        pulse
high    high    clear   normal operation
======  ======  ======  ====================================================

In reset each OTA's inputs are tied to VCMI and its outputs are shorted
together, which clears the integrating capacitors. The comparators'
latches and the bit register read level 0, the divider is held in phase 1 and the decimator is cleared. A rise
of en alone never restarts the loop. In run ccb7031 the clock_phases bench
found no wrong phase, strobe, bit-clock edge or latch state in these
sequences at any corner (section 4.2).

8.3 Power-down currents
-----------------------

The power_down bench holds en and rst_n low with the clock running and reads
the currents below (extracted, run ccb7031). The quantizer's ladder stays
across refp and refn in power-down, so the reference keeps supplying about
10 uA until it is switched off outside the IP.

=========  ==============  ==============
Corner     Supply current  Reference
                           current
=========  ==============  ==============
tt         0.72 uA         10.00 uA
ss_cold    0.55 uA         9.14 uA
ss_hot     0.64 uA         8.61 uA
ff_cold    0.97 uA         11.93 uA
=========  ==============  ==============

9. Offset
=========

The offset is not trimmed, and no figure of it with mismatch has been
measured. The modulator bench runs without mismatch samples, and at tt
with the input at 0 FS the mean of codes 32 to 287 was exactly 0 (run
ccb7031). A mean of 256 three-level codes moves in steps of 1/256 FS (3.1
mV), so that
figure bounds only the offset of the nominal circuit, and only to about that
step.

10. Layout
==========

Integrator 1 with its OTA is drawn in Magic from the kit's device
generators, and run ccb7031 found no DRC violation and an LVS match in
both cells. From the bottom, the cell holds the OTA, one row of switches and the
common-centroid capacitor array (Integrator 1 layout, section 1). The
picture below is drawn by `make layout-image` from the GDS that
`make layout` writes.

.. image:: integrator1_layout.png
   :width: 40%
