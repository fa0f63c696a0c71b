.. ---------------------------------------------------------------------------
.. layout.rst    Drawn layout of integrator 1 and its OTA
.. ---------------------------------------------------------------------------

==========================
Integrator 1 layout
==========================

1. Floorplan
============

Integrator 1 is drawn by layout/integrator1.tcl with the kit's device
generators in Magic, and its OTA is a cell of its own drawn by
layout/ota.tcl. `make layout` writes build/layout/integrator1.gds and
build/layout/ota.gds, and `make layout-image` the picture below. From the
bottom, the cell holds the OTA, one row of switches and the capacitor
array.

.. image:: integrator1_layout.png
   :width: 50%

The sizes are those of the written GDS, and the areas those that LVS
reports in the run build/sim/flk_checks.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
   * - integrator1
     - 231.3
     - 618.6
     - 143 080
   * - ota
     - 162.7
     - 454.3
     - 73 900

Every device row has a channel of met3 tracks above and below it. Drains
and gates are brought up to the upper channel and sources, bulks and the
terminals of resistors and capacitors down to the lower one, on met2 stubs
(met4 for MIM plates). A net used in more than one channel joins them on a
vertical met4 spine at the left of the OTA, or beside the array for the
array's nets. The p-side nets of the array leave it on the left and the
n-side nets on the right, in mirror image.

2. Capacitor array
==================

The sampling and integrating capacitors are twelve cap_mim_m3_1 units of
19.32 um by 19.32 um (0.761 pF with the kit's perimeter term), so Cs1 is two
units and Ci1 four on each side, and Cs1/Ci1 is exactly 1/2. The schematic
keeps one 27.4 um capacitor for Cs1 and two for Ci1, which LVS matches to
the units after merging parallel devices. The units sit in two rows of six
inside a ring of twenty dummies, whose plates are shorted and tied to vss.

The order of the units is given row by row from the bottom, with c for a
sampling unit, i for an integrating unit and d for a dummy.

.. list-table::
   :header-rows: 1

   * - Row
     - Units, left to right
   * - 4
     - d d d d d d d d
   * - 3
     - d in cn in ip cp ip d
   * - 2
     - d ip cp ip in cn in d
   * - 1
     - d d d d d d d d

Each group has its centroid at the centre of the array, and a left-right
mirror exchanges the p and n groups, so a linear gradient leaves both the
ratio and the two sides equal. Bottom plates (met3) go down to met2 tracks
and top plates (met4) up to met5 tracks in the gaps between rows. The met2
tracks start 2 um above the plates below them, because a MIM must keep
1.34 um from unrelated met3.

3. Matching in the OTA
======================

The matched devices of the OTA are built from equal units, placed as the
table gives. The unit sizes stand in one table at the top of
layout/ota.tcl. Each finger is a transistor of its own in the extraction,
and both integrators' OTAs are simulated from it in every loop bench, so
the units have as few fingers as a row height of about 40 um allows. With
two fingers in place of four the extracted OTA held 79 transistors instead
of 148 (96 with the present sizes), and a 20-period modulator run at tt took 121.5 s of CPU instead of
171.1 s (Vensig sign-off runs: CPU time, section 3).

.. list-table::
   :header-rows: 1

   * - Group
     - Unit
     - Placement
   * - Input pair
     - 32/1 in two fingers, two units a side
     - ABBA, in a well of its own tied to tailmid
   * - CMFB error pair
     - 80/1 in two fingers, two units a side
     - ABBA, in a well of its own tied to etail
   * - PMOS sources on sourcegate (bias, tail, second-stage sources)
     - 80/4 in two fingers, 21 units
     - common centroid in three rows of seven
   * - Cascodes on ib (bias, tail)
     - 80/4 in two fingers, 5 units
     - the tail's four units about the bias cascode
   * - First-stage loads and CMFB diode
     - 4/6, 6 units
     - ABBA about the diode's two units
   * - Common-mode loads
     - 3.5/8 LVT, 4 units
     - mirror image, diodes outside
   * - CMFB sensing resistors
     - two halves of 255 um a resistor
     - ABBA about the cascode resistor

The 21 source units are placed as below, with a and b the two second-stage
sources, t the tail and d the bias unit. The top row is the bottom row
turned end for end and the middle row reads the same both ways, so every
group has its centroid on the bias unit across the rows, and within 0.4 um
of it up the block, because the middle row's upper channel holds one track
more than the others.

.. list-table::
   :header-rows: 1

   * - Row
     - Units, left to right
   * - 3
     - b a b t a b a
   * - 2
     - b t a d a t b
   * - 1
     - a b a t b a b

The resistors are drawn with the generator. Magic extracts a snake shorter
than the sum of its segments, so the sensing resistor's segments are drawn
at 64.69 um, which gives 255 um per half after extraction. The zero and
cascode resistors are single straight segments of 3 um and 30 um.

4. Ports
========

Every port of the schematic is labelled on metal in the top cell: the phase
lines, references, inputs, vcmi, vdd and vss on their met3 tracks, outp and
outn on their met4 spines, and ib, vcm and en on met4 above the OTA. p2d
and p2d_b are in the port list but drive nothing in integrator 1, so they
are labelled on short met3 pieces of their own.

5. Results
==========

The figures below come from one `signoff run signoff/integrator1.toml`
(report in build/signoff/integrator1/report.json), which ended in SIGNOFF
PASS. Extraction is capacitance only. The settling row simulates the
extracted integrator 1, with its OTA, loaded by integrator 2 on the
schematic and fed by the bias on the schematic.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck and Magic full rules
     - no violation in integrator1 or ota
   * - LVS
     - integrator1: 64 devices and 28 ports match; ota: 36 devices and 9
       ports match
   * - Extracted wiring capacitance
     - 4179 fF in integrator1, 2966 fF in ota
   * - Settling of a 0.4 V step to 0.1%, ss_cold, 30 mismatch samples
     - 74.6 ns to 80.0 ns (at most 85 ns)
   * - Planted fault (one integrating unit drawn as a dummy)
     - caught by LVS of integrator1

The planted fault is tests/faults/array_unit_as_dummy.patch, which the run
applies to layout/integrator1.tcl before `make layout`.

Single runs with no mismatch (`signoff sim signoff/integrator1.toml
integrator_step --corner CORNER --samples 0`) give the settling time at each
corner of the configuration, and one run with --schematic gives it before
extraction at ss_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted (ns)
     - Schematic (ns)
   * - tt
     - 62.1
     - not run
   * - ss_cold
     - 75.6
     - 74.0
   * - ss_hot
     - 73.8
     - not run
   * - ff_cold
     - 52.2
     - not run

One run of the bench on the extraction takes about 2.3 minutes of CPU time
on one thread.
