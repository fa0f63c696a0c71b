.. ---------------------------------------------------------------------------
.. design_review.rst    Design review findings and their coverage
.. ---------------------------------------------------------------------------

=========================
Vensig design review
=========================

1. Review
=========

The architecture plan was reviewed before any circuit design by reviewers who
had only the specification and the plan. Each one worked concrete cases
through it (headroom, range, stability and start-up at the worst corner, the
logic's sequences, the CPU time of the longest run) and reported only faults
it could show. A second reading of the plan added two cases (rows P1 and P2),
and the changes that followed were reviewed again in the same way (rows C1
onwards). The first circuit on transistors was then reviewed in the same
way, on the schematic, with its benches and the whole-modulator run (rows R1
onwards), and its changes to the plan (the quantizer's front end and the
first code after a release) were reviewed by a reviewer who had only the
specification and the changed plan (rows C6 onwards). The OTA's larger
second stage was reviewed in the same way after it was built (rows C10 to
C12). The decimator's clear, the state agreement's replay and the OTA's
longer loads were reviewed in the same way after they were built (rows C13
to C19). The built design was then reviewed again by three reviewers who
read its netlists, benches, notes and datasheet beside a clean-clone CI
run and whole-modulator runs at crossed corners (rows B1 to B9). The
changes that followed are those of the plan's section on the review of the
built design, which was itself reviewed with the plan. The table below
keeps each finding with its failing case, its severity, the fix and the
test or run that covers it. A row that is
still unmet stands in signoff/pending.

2. Findings
===========

The findings are listed in the order of the review, serious ones first.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At +1 FS the sinc3 sum reaches 2^21 and a 22-bit register wraps it to
       -32768, and a model with the same rule agrees.
     - serious
     - 23-bit integrators and combs, a model sinc3 in unbounded integers.
     - decimator.failures (cocotb on Icarus against the reference sinc3)
       with 400 codes of +1, -1 and 0 and a step from -1 to +1, and the same
       cases in the reference's own tests; the planted fault with 22-bit
       registers fails decimator_bench.
   * - 2
     - clk_bit stops while rst_n is low, so a synchronous clear never acts,
       the first two words are partial but flagged valid, and a 288-period
       run holds no full word.
     - serious
     - Asynchronous clear, valid from the third word, the decimator in the
       modulator run through d_cosim with 400 periods.
     - decimator.unknown_outputs (Icarus reset test with clk_bit held
       still), and modulator.word_errors (row decimator_in_loop): the
       modulator run takes the decimator through d_cosim for 400 periods
       and compares its third word with the model's sinc3 at every
       corner.
   * - 3
     - The mean of codes 32 to 287 moves only with input offset, so wrong
       coefficients or a 40 dB OTA still give the ideal mean and the
       agreement row cannot fail on a model fault.
     - serious
     - Keep the locked row and add modulator.state_error_fs, the RMS
       difference of v2 at each strobe against the model replayed from the
       same codes.
     - modulator.model_error_fs (locked row) and modulator.state_error_fs
       (row state_agreement) at every corner, the model run with its noise
       off on the sampled input. The replay restarts from the measured
       states and runs one to eight periods, because a replay of the
       whole run integrates any offset twice (design note 1.64). The fault of Ci1
       10% high is run outside CI (make fault-state): on the schematic at
       tt it gave 0.036 FS against 0.00039 FS without it, with the mean
       code and the model's mean both at 0.25 exactly
       (build/sim/state_ci1 and build/sim/state_ci1_nominal, figures of
       the replays of one to eight periods).
   * - 4
     - OTA1's flicker noise with an NMOS pair of 10/0.5 is about 2.4e-9 V^2
       in band and alone breaks 76 dB.
     - serious
     - PMOS input pair of at least 40 um^2 a device, a flicker line in the
       budget, OTA1's .noise in the model.
     - sndr.flicker_uv (row flicker_noise, at most 1e-10 V^2) and
       sndr.noise_uv from .noise of integrator 1 at every corner, both fed
       to the model. The first-stage NMOS loads, not the input pair, set
       the line, and were lengthened to 4/6 to meet it (design notes 1.61
       and 1.80 to 1.83). The planted fault with small load devices fails
       sndr.
   * - 5
     - About 300 MOSFETs and 800 to 1,000 points a period suggest 12 to 15
       minutes a modulator run, beyond the CI budget.
     - serious
     - Time a 20-period run at tt and ff_cold first, KLU, six modulator
       points, no planted fault on a modulator row.
     - make time-modulator; the figures are in the CPU time note
       (doc/cpu_time.rst) and the CI log.
   * - 6
     - A common-mode break at the OTA input sees no unity crossing, and a
       failed measure keeps its old value; with no DC path an offset drives
       the output to a rail.
     - serious
     - Break the CM loop inside the CMFB, the DM loop at the input with a
       DC path kept; print each figure only when its crossing was found.
     - ota_loop at every corner; the phase-margin tests on a known two-pole
       network. The planted fault without the sensing capacitors is not
       caught (68 to 72 degrees remain) and is listed as a miss.
   * - 7
     - nfet_01v8_lvt with the standard pfet_01v8 reaches 45 kOhm at 1.01 V
       at ss_cold.
     - serious
     - Transmission gates of LVT devices on both sides, top-plate switches
       at VCMI as single NMOS.
     - tgate_ron from 0.41 V to 1.21 V at every corner (row
       tgate_on_resistance), then integrator_step with the real switches;
       the planted fault with the standard PMOS fails tgate_on_resistance.
   * - 8
     - An NMOS pair at VCM has no tail headroom at ss_cold, and reset with
       Ci shorted had a second stable state with every node at 0 V.
     - serious
     - PMOS input pair at VCMI, reset ties the inputs to VCMI and shorts the
       outputs, the CMFB margin printed for hold and reset.
     - ota_loop.tail_margin_mv and ota_loop.pm_cm_hold_deg at every corner;
       the modulator run from a supply ramp.
   * - 9
     - With coefficients of 1/2 and thresholds at VREF/4 the NTF is
       (1-z^-1)^2 / (1 - z^-1 + 0.5 z^-2), about 6 dB above the plain one.
     - minor
     - Kept as specified; the datasheet states the NTF and the gain.
     - sndr.quantizer_gain and sndr.ntf_a1, sndr.ntf_a2 from the model's
       bitstream at every corner, stated in the datasheet.
   * - 10
     - The quantization line assumed exact thresholds; at the edges of the
       40 mV row SQNR falls to 81.6 dB.
     - minor
     - Budget of 86 to 89 dB.
     - Model test with the thresholds at +-0.30, +-0.20 and skewed
       (tests/test_model.py).
   * - 11
     - 150 uA cannot give 60 MHz at 65 degrees.
     - minor
     - GBW 35 MHz, Cc of 0.6 pF or more, 180 uA.
     - ota_loop (crossover and supply current) at every corner,
       integrator_step.
   * - 12
     - v1's end states and 80 uV of input difference each move a 256-code
       mean by about 0.004 FS.
     - minor
     - As finding 3; the window term goes into the error budget.
     - Model test at x = 0.25 and 0.2501 that prints both window terms
       (tests/test_model.py).
   * - 13
     - Each threshold moves about 2 mV per mV of OTA2 output common-mode
       error, and a device on the 0.71 V tap is cut off at ss_cold.
     - minor
     - Comparator input pairs in saturation at both taps at ss_cold.
     - quantizer_threshold with the v2 common mode at -20, 0 and +20 mV.
   * - 14
     - A 1 MOhm ibias source resistance took 7.5% of the bias current.
     - minor
     - 10 MOhm in every bench.
     - Every bench's ibias source; the mirrored currents in ota_loop.
   * - P1
     - en lowered during conversion with rst_n high leaves the latches on
       their last code and the integrators floating, so the words that
       follow mix codes from before and after the sleep and are marked
       valid.
     - serious
     - en low acts as a reset in the clock generator (divider held,
       latches at level 0, OTA inputs at VCMI), rst_n must be low when en
       rises; the decimator clears on the same condition.
     - clock_phases.sleep_errors at every corner.
   * - P2
     - A CM break with a large L and C removes the error amplifier's gate
       load from the sensing resistors, so a 55 degree reading can be about
       41 degrees in the circuit.
     - serious
     - Keep the connection and inject at the break (Tian's method).
     - ota_loop.pm_cm_deg by injection, with the error amplifier's gate
       left on the sensing node; a known network with a finite load at the
       break in the phase-margin tests. The planted fault without the
       sensing capacitors is not caught (a listed miss).
   * - C1
     - With the first form of the enable change, en rising with rst_n high
       released the loop on the next clk edge, so about ten codes came from
       a bias that was still settling and the decimator kept them.
     - serious
     - A sleep latch, set while en is low and cleared only while rst_n is
       low with en high, holds the reset until a fresh rst_n pulse.
     - clock_phases.sleep_errors, the case in which en rises with rst_n
       high.
   * - C2
     - The release edge was not named, so a release on the falling edge
       would give a half-length first phase 1 and a runt strobe.
     - minor
     - The reset is asserted at once and released through two flip-flops on
       the falling clk edge inside the held phase 1, and the strobe is gated
       by it, so the first strobe and the first phase 2 are whole.
     - clock_phases: the first phase 2 after a release against a normal
       one.
   * - C3
     - A decimator that forms its own reset from the pins can miss a runt
       on en that the clock generator sees.
     - minor
     - The clock generator's internal reset is brought out as the
       decimator's only reset.
     - decimator.failures with en held low for 2 us and an en pulse of
       30 ns, through a model of the clock generator's reset path; the
       modulator run drives the decimator from the modulator's clear_n.
   * - C4
     - A common-mode injection bench with floating summing nodes has no
       defined operating point.
     - serious
     - Each summing node gets its DC level through a large L from its own
       output, shifted to VCMI, and the operating point is checked before
       any margin is printed.
     - ota_loop: the operating-point check (output common mode and
       differential output) that stops the run when it fails.
   * - C5
     - At DAC level 0 the sampling capacitors float for common mode, so
       the common-mode load differs from levels +1 and -1.
     - minor
     - The common-mode margin is taken at level +1 and at level 0, and the
       smaller one is the row's.
     - ota_loop.pm_cm_deg (both networks; the level-0 margin is in the
       post log).
   * - R1
     - With no mismatch the OTA's output common mode sat +49 to +68 mV from
       vcm at tt, ss_hot and ff_cold (+48 to +83 mV over 30 samples at tt),
       and v1 and v2 sat about 60 mV above vdd/2 in the loop, because local
       common-mode loads and the drivers set the first-stage currents and
       the CMFB's error pair had too little gain to correct them.
     - serious
     - A cascoded input tail, first-stage loads that all follow the CMFB
       diode, an error amplifier whose difference current sets that diode's
       current about a fixed 9 uA, and a small diode and cross-coupled pair
       on each first-stage node that lower only its common-mode impedance
       (design notes 1.22 to 1.29).
     - ota_loop.cm_error_mv at most 10 mV at every corner and in 30 samples
       at ss_cold (rows cm_error and cm_error_mismatch);
       modulator.v2_cm_error_mv at most 20 mV at every corner (row
       v2_common_mode).
   * - R2
     - The CMFB error pair needed Vsg = 0.71 V at vcm at ss_cold, which left
       its tail 13 mV inside triode.
     - serious
     - Error pair in weak inversion (80/0.5), its tail biased from the
       cascoded current-source line.
     - ota_loop.cmfb_tail_margin_mv at least 50 mV at every corner and in
       30 samples at ss_cold (rows cmfb_tail_margin and
       cmfb_tail_margin_mismatch).
   * - R3
     - The four-input latch moved its thresholds by 0.43 to 0.95 mV per mV
       of v2's common mode and had an offset sigma of 7 to 8 mV, so the
       thresholds row was missed (53.1 mV at ss_cold), and in the loop the
       thresholds sat at +-186 to 229 mV.
     - serious
     - A switched-capacitor front end that subtracts the tap difference
       from v2 and hands a single-pair latch a fixed common mode.
     - quantizer_threshold.threshold_error_mv in 30 samples at ss_cold
       (row thresholds) and at every corner without mismatch (row
       threshold_corners).
   * - R4
     - The threshold bench drove v2 from a behavioural source with its
       common mode tied to the ladder, so it saw neither the kickback onto
       OTA2's output nor the in-loop common mode.
     - serious
     - quantizer_threshold is built on integrator 2 with OTA2 and the clock
       generator's phases, and v2's common mode is moved by -20, 0 and
       +20 mV about the level that OTA2's CMFB sets.
     - quantizer_threshold at every corner and in 30 samples at ss_cold;
       modulator.v2_cm_error_mv in the loop.
   * - R5
     - OTA2 and OTA1's hold phase were never checked for stability (OTA2
       integrates at a feedback factor of about 0.39, OTA1 holds at about
       0.9 while Cs2 switches in).
     - minor
     - No circuit change was needed.
     - ota2_loop.pm_dm_deg and pm_cm_deg, ota_loop.pm_dm_hold_deg at every
       corner (rows phase_margin_ota2, phase_margin_cm_ota2,
       phase_margin_hold).
   * - R6
     - codes.txt recorded v2 after the strobe's kickback; integrator_step
       used ideal phases and only the 0.4 V step while the loop steps up to
       0.78 V; the DAC lines were not in the gap check; power-down currents
       were not printed; row 4 above named the wrong input pair.
     - minor
     - v2 is read 1 ns before the strobe rises; integrator_step takes its
       phases from the clock generator and its levels from the DAC decoder;
       a power-down bench; row 4 corrected; the DAC lines in the gap check,
       whose delays now read a discharging RC (design note 1.55).
     - codes.txt columns v2_strobe_v and v2_cm_strobe_v; row
       settling_largest (0.78 V to 0.1% in 85 ns at every corner, met on the
       drawn OTA after the changes of design notes 1.50 to 1.52);
       power_down.idd_off_ua and iref_off_ua at every
       corner, printed with no limit; rows clock_gap_min and clock_gap_max
       with the DAC lines. The ladder keeps drawing about 10 uA
       from the reference in power-down, by choice, because a switch in the
       ladder would sit in series with the thresholds.
   * - R7
     - On a fresh machine `make test` failed, because only CI made the
       Python environment.
     - minor
     - The Makefile makes build/venv from requirements.txt before any
       target that needs it.
     - .ci/run calls `make test` on a clean clone with an empty HOME.
   * - R8
     - CI ended SIGNOFF FAIL on a slower machine of the same kind, because
       the modulator run at ff_cold outran its 30-minute time-out; trtol=1,
       kept so that one time step cannot span a latch decision, doubled the
       run's CPU time.
     - serious
     - A latch decision that does not depend on the time step, so that the
       modulator run uses the default truncation-error bound, and time-outs
       of three times the longest run measured under CI load.
     - make check-step at tt and ff_cold against a run at trtol=1 with a
       0.2 ns step: the same codes, v1 within 0.103 mV and v2 within
       0.41 mV 1 ns before the strobe after 20 periods, which misses 0.1 mV
       and stands in signoff/pending; the CPU time note; the CI log. The
       OTA drawn in two fingers took 30% off the modulator run, but the CI
       run still took 62 minutes, set by the ff_cold modulator run (57.8
       minutes of CPU), so the CI time asked for is missed (pending).
   * - C6
     - If each bottom plate held only through the input capacitor in series
       with the pair's gate (about 26 fF), the charge of its tracking gate
       (about 0.18 fC between the sides at +VREF/4, ss_cold) would move the
       thresholds inward by 3 to 12 mV.
     - minor
     - Each plate is held on a 150 fF MIM capacitor to vss of its own, as
       the plan now states.
     - quantizer_threshold: with the hold capacitors the thresholds sit 1
       to 8 mV inside +-VREF/4 with no mismatch (design note 1.37), within
       the 40 mV row. The run with the tracking gates doubled is not made.
   * - C7
     - The gates' common mode moves by about 0.86 of v2's common-mode
       error, not by none as the plan said, and a bench whose v2 comes
       from integrator 2 can only move v2's common mode through OTA2's
       CMFB reference.
     - minor
     - The plan is corrected. The threshold bench moves OTA2's CMFB
       reference alone by -20, 0 and +20 mV, a bench stimulus that stands
       between no two blocks of the IP, and the pair sees the common mode
       on both gates alike.
     - quantizer_threshold prints the thresholds at the three common modes
       (within about 6 mV of each other at tt); the gates' common mode is
       not printed.
   * - C8
     - The plan gave no run length for the threshold bench; each comparison
       costs a whole period of integrator 2, the clock generator and both
       comparators.
     - minor
     - A bisection on measured v2 of five decisions a threshold in the
       first block and four in the two later ones, and twelve full-range
       decisions, 39 periods in all (design note 1.43).
     - The bench's CPU time in the CPU time note, section 6: about
       3.6 minutes a run at ss_cold, above the two minutes planned; the
       CI time stands in signoff/pending.
   * - C9
     - The forced level 0 holds only if the strobe falls and the
       comparators are back in precharge before the first phase 2 releases
       the hold.
     - minor
     - The strobe ends with phase 1, ahead of the non-overlap gap.
     - The modulator runs read level 0 as the first code after the release
       at every corner. A check through the whole first phase 2 at 40% and
       60% clk duty is not built.
   * - C10
     - The plan's change to 80 uA sources gave no settling figure, and a
       hand estimate of the 0.78 V step's slewing on about 2 pF a side
       saves only 6 to 12 ns of the 31 ns missed at ss_cold, so most of
       the 116 ns would come from the common-mode loop.
     - serious
     - The common-mode loop was the cause: with the rising side the slower
       one, the CMFB raised the loads and starved the falling side. With
       80 uA sources the rising side is the faster one and the CMFB lowers
       the loads during the slew (design notes 1.50 to 1.52). The figures
       are now in the changed plan.
     - integrator_large.settle_ns on the extraction at every corner (row
       settling_largest, 70.6 ns at most) and at the six crossed corners
       (67.1 ns at most); integrator_step in 30 samples at ss_cold (row
       settling). The largest step is not run in mismatch samples, and its
       peak output common-mode error is not printed.
   * - C11
     - With two OTAs at 460 uA the plan's power of about 1 mW at typical
       becomes about 1.2 mW, and its OTA budget of 180 uA is exceeded by
       28%.
     - minor
     - The changed plan states 231 uA for each OTA and about 1.2 mW in
       all, against 2.5 mW allowed.
     - modulator.power_mw at tt (row power). The split of the supply
       current by block is not printed.
   * - C12
     - The well tie raises the input pair's threshold by about 45 mV where
       the cascode's Vds is large, which comes out of the tail's headroom
       at ss_cold, and the corner for which the change was made is not a
       sign-off corner.
     - minor
     - No further change. The tail's headroom is a row at the locked
       corners, and the fast PMOS, 85 C, 1.62 V crossing is run outside
       CI.
     - ota_loop.tail_margin_mv at every corner (row tail_headroom, 61.4 mV
       at ss_cold); ota_loop at the six crossed corners (the crossed-corner
       note), where sf_cold_low keeps 42 mV and stands in signoff/pending.
       The input pair's own Vds less Vdsat is not printed.
   * - C13
     - At +0.25 FS the loop repeats its codes every eight periods, so an
       eight-period replay from the measured states cancels any error in
       Ci2 (Ci2 doubled reads 0 FS).
     - serious
     - Every replay length from one to eight periods counts in
       state_error_fs.
     - A model test with Ci2 doubled (tests/test_agreement.py, 0.091 FS);
       the bench's figure at every corner (row state_agreement).
   * - C14
     - The decimator's clear is low from time zero with clk_bit still, and
       an RTL simulator may see no edge, so its registers stay unknown.
     - serious
     - The modulator bench holds the decimator's clear high for its first
       nanosecond (design note 1.65), and the decimator runs from time
       zero.
     - modulator.word_errors at every corner (row decimator_in_loop). No
       cocotb case starts with the clear low at time zero, since Icarus
       shows unknowns there by its own rule.
   * - C15
     - OTA offsets add to the state figure, about 0.009 FS a millivolt of
       OTA1 offset, and no modulator run samples mismatch.
     - minor
     - None. The model carries no offset, and the limit was set from runs
       without mismatch.
     - Row state_agreement at the four corners without mismatch.
   * - C16
     - Thresholds at +-0.1 FS and an OTA of 40 dB barely move a replay
       that takes the transistors' codes.
     - minor
     - None in the replay. The thresholds and the OTA gain have rows of
       their own.
     - Rows thresholds, threshold_corners and ota_gain.
   * - C17
     - The decimator's clear has no timing check in the flow.
     - minor
     - The clear carries the same input delay as the bits (80% of the bit
       period at most, 75% at least) in the flow's constraints, so its
       paths into the registers are constrained.
     - flow.slack_slow_ns and flow.slack_fast_ns.
   * - C18
     - The first code after a release could change at the clk_bit edge
       that the decimator samples.
     - minor
     - None. The modulator run compares every word with the model's
       sinc3 of the codes read at the clk_bit edges, so such a race would
       show as a differing word.
     - modulator.word_errors at every corner (row decimator_in_loop).
   * - C19
     - The 4/6 loads take more headroom and put more gate area on the
       mirror node, which lowers its pole.
     - minor
     - None beyond the change.
     - ota_loop's CMFB margins in the hold and reset networks and
       integrator_large at every corner, and at the crossed corners, where
       the common-mode range fails at fs_hot_low (design note 1.84,
       signoff/pending).
   * - B1
     - In the ss_cold modulator run one accepted step of 1.15 ns spanned
       p2's rising edge, and in it the high comparator's set-reset latch
       went to its other state with set, reset and hold at 0 V. q_high fell
       6 ns into phase 2, so the DAC applied level 0 to a code of +1
       (state_agreement 0.133 FS).
     - serious
     - The bits pass a latch in the quantizer that closes at the strobe's
       fall and stays closed through phase 2, so the DAC, the pins and the
       decimator take one decision (architecture changes, section 8). The
       modulator bench sets breakpoints every 1 ns from 3.5 to 9.5 ns after
       each rising clk edge from a source that drives nothing, so no step
       spans a phase edge (0.34 ns at most, design note 1.110).
     - modulator.late_flips at every corner (row late_flips) and
       modulator.state_error_fs (row state_agreement) in the sign-off run.
       make check-codes CORNER=ss_cold against trtol 1 (design note 1.113):
       no late flip in either run, and the codes part at code 82 after v2
       drifts 12.2 mV apart, which stands in signoff/pending (check_codes),
       as does make check-step (step_check).
   * - B2
     - Sample 30 of the threshold bench at ss_cold gave the thresholds row
       its worst figure (29.97 mV) and one wrong decision, and
       quantizer_decisions was judged at the corners only.
     - serious
     - The wrong decision was the first code after the release, held at
       level 0 by design and judged as a decision (design note 1.90). The
       post-processing now checks that code apart, the search's window
       closes at the strobe's fall, and the comparators' gate reset
       switches are 2 um wide, so no decision is left on the gates at
       ss_cold (note 1.92).
     - Rows quantizer_late_flips and quantizer_decisions at every corner,
       quantizer_late_flips_mismatch and quantizer_decisions_mismatch in
       the 30 samples at ss_cold, and thresholds.
   * - B3
     - The CMFB error device's drain sat on cmfb with about 0.14 V across
       it at fs_hot_low, and the output common mode fell 46.6 mV.
     - serious
     - Error drains on LVT diodes with a copy of the error tail and a
       delayed mirror were built, drawn and met every OTA row at the locked
       corners, and 0.96 mV at fs_hot_low, but drove the outputs to the
       supply before every release and were not kept (design notes 1.100
       to 1.108).
     - ota_loop.error_sense_margin_mv and error_reference_margin_mv
       (printed at every corner and in make crossed); crossed_cm_range in
       signoff/pending.
   * - B4
     - Every bench drove the input at vdd/2, while the input's common mode
       reaches OTA1's inputs through Cs1 in proportion to the share of +-1
       codes.
     - serious
     - The datasheet states the input common-mode range as measured. The
       low end, VCM - 100 mV, leaves the tail's cascode out of saturation
       at ss_cold (design notes 1.102, 1.107).
     - Rows input_cm_low and input_cm_high (ota_loop, every corner;
       input_cm_low in signoff/pending); make input-cm runs the whole
       modulator at VCM +-100 mV at ss_cold.
   * - B5
     - The same CI took 48 minutes on one machine and 106 on another, the
       ff_cold modulator run costing twice the others.
     - serious
     - A clock generator of 148 MOSFETs without p1_b and p2_b drivers, runs
       as long as their rows need (383 periods at +0.25 FS, 287 at the
       transfer inputs with no model), a threshold search for the model
       that stops after its middle block, and the small-load fault aimed at
       the noise bench.
     - The CPU time note's table of every item of the clean-clone run, and
       20-period runs side by side (ff_cold 1.39 times tt, newton_ff_cold
       in signoff/pending).
   * - B6
     - At the release v1's common mode sat 54 to 182 mV below vdd/2 at the
       locked corners and swung to the supply at sf_cold_low.
     - serious
     - Not fixed. At ss_cold the OTAs' bias is not up 2.06 us after en
       (design notes 1.103, 1.106).
     - Row release_cm (integrator_release, every corner), in
       signoff/pending at ss_cold.
   * - B7
     - The OTA-noise estimate integrates too wide and scales by
       (Cs+Cp)/Cs.
     - minor
     - None so far. The estimate stands as it was computed.
     - sndr.noise_uv (stretch row input_noise), printed as an estimate.
   * - B8
     - OTA2 is a full copy of OTA1 at a sixth of the load, about 0.3 mW
       that a third of its current would save.
     - minor
     - None so far.
     - Row power.
   * - B9
     - comparator.spice named xreset_p and xreset_n twice, OTA2's hold and
       reset margins were not shown, and the transfer runs and the model's
       threshold deck ran more than their rows read.
     - minor
     - The gate reset switches are xgate_rst_p and xgate_rst_n. ota2_loop
       prints OTA2's hold and reset margins. The transfer runs skip the
       model, and its threshold deck ends after the middle block.
     - Rows phase_margin_hold_ota2 and phase_margin_cm_reset_ota2 at every
       corner; tests/test_sndr_bench.py for the shortened deck.

