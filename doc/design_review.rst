====================================
draftsizer and mso3: design review
====================================

1. Findings of the first review
===============================

The plan was reviewed once before design work started (Design review of the architecture, section 1). The table below gives each finding with its failing case, the fix now in the plan and the test or run that covers it. A part that is not built yet is named with its pending row.

.. list-table::
   :header-rows: 1
   :widths: 7 27 7 27 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Matched buffer pairs cancel their own compression, so the ring clips at 375 to 591 mVpp with 19 to 25 % THD.
     - high
     - Amplitude loop on R1b with a triode nfet, a detector and an integrator.
     - The loop is built at schematic level (mso3_agc and mso3_core, mso3 datasheet, section 7). benches/loop.sp holds the ring at 219.5 to 276.5 mVpp at the four points with bench bias (``make loop`` on commit 27d632c, doc/loop_tables.rst), with THD of 0.26 to 0.78 % and at most 1.79 % over 20 samples. CI's ``signoff run`` judges the rows with osc.sp on the mso3 schematic (items ROW/schematic), and every row but the frequency at ff_cold holds at tt, ss_hot and ff_cold and over the 20 samples (mso3 datasheet, section 9). The loop's layout waits for its own issue (build:mso3_agc).
   * - DR-2
     - Buffer lag lowers the gain threshold below R1 = R2, so the R1 fault keeps oscillating.
     - high
     - The tool computes the threshold from the buffer lag, the buffer gain and the OTA output conductance, and holds it between 0.80 and 1.15 and 0.1 above the swapped ratio (after DR-18).
     - The threshold with all three terms is ``theory.predict``, held against the behavioural ring at 29 points by ``python -m draftsizer nonideal`` (doc/nonideal_study.rst, section 3) and 0.05 either side of one threshold in tests/test_study.py (test_ring_follows_the_tool_threshold). The buffer sizing refuses a threshold outside the window at any sign-off corner, and tests/test_buffer.py checks both edges of the window. The committed ring tables from ``python -m draftsizer ring`` put the transistor ring's threshold within 0.006 of the tool's at the four points tt, ss_hot, ff_cold and ss_cold (doc/buffer.rst, section 4). The r1_below_r2 entry of signoff/mso3.toml patches a copy's size step to swap R2 with R1a + R1b after its checks and renews the copy's schematics (``make cells``); CI's ``signoff run`` catches it by spec:swing/schematic, 0 mV at tt, ss_hot and ff_cold (the clean-clone CI run of commit de8ad69).
   * - DR-3
     - A decaying ring still reads a valid frequency, spacing and THD.
     - high
     - Below 20 mVpp a phase counts as stopped, and the swing row catches it.
     - The decaying ring at R1/R2 = 0.909 is a pytest case of the behavioural ring (tests/test_study.py, test_decaying_ring_below_the_ideal_threshold). draftsizer.measure prints only amp_mvpp for a phase under 20 mVpp and gives a decaying ring no settling time (tests/test_measure.py, test_stopped_phase_gives_swing_alone and test_changing_ring_is_given_no_settle). CI's osc.sp judges the swing row on the mso3 schematic, and the r1_below_r2 entry is caught there by spec:swing/schematic (DR-2).
   * - DR-4
     - A patch planted in a copy never reaches an installed tool.
     - high
     - draftsizer runs as ``python -m draftsizer`` from the project root and is never installed, and every fault entry rebuilds with ``make``.
     - The tan_sec_swap entry (build ``make``, command ``make board``) is caught in ``signoff run signoff/mso3.toml --only faults``, where the patched copy printed 'board check missed'. The run outside CI with different unit counts and cap GDS needs the MiM fault (fault:mim_halved).
   * - DR-5
     - The sign-off run did not fit in 60 minutes.
     - high
     - 5 ns step limit, 52 us runs, at most 20 resistor units a stage, and a timed first extracted osc run.
     - The 20-unit limit is enforced by the design file checks (tests/test_inputs.py, case res_units_over_stage). The osc run is not built yet (build:mso3).
   * - DR-6
     - The phase sequence runs opposite to the pin numbers, so a correct ring reads 240 degrees.
     - medium
     - phase_deg is the lead of p(i+1) over p(i).
     - ``theory.phase_step`` gives the lead of 120 degrees a stage (tests/test_theory.py). draftsizer.measure reads the lead of p(i+1) over p(i), and tests/test_measure.py holds unequal spacings in both orders and a ring in the reverse sequence reading 240 (test_reverse_sequence_reads_240). The row itself needs osc.sp (mso3:spec:phase_spacing*).
   * - DR-7
     - The OTA's large-signal transconductance lowers the frequency by 8 to 16 %.
     - medium
     - The frequency is predicted from the large-signal transconductance at the regulated amplitude.
     - The OTA sizing predicts the frequency from the large-signal Gm at the regulated amplitude. The tool's large-signal Gm at 90 mV and 130 mV lies within 1.8 % of the OTA bench (``signoff sim signoff/mso3.toml ota --schematic``) at the three corners (doc/ota.rst, section 3). The extracted osc bench at ss_hot needs the whole block (build:mso3).
   * - DR-8
     - Sizing that reads extraction output builds a different design in CI.
     - medium
     - The wiring estimate runs as a step of its own (``draftsizer wiring``) after a layout change, and its file is committed, so the flow has no loop.
     - The committed schematics are held equal to the rebuilt ones by signoff's rebuilt check. Two builds give identical GDS and schematics for every generated file (tests/test_inputs.py, test_two_builds_are_identical), which covers the mso3_cap, mso3_res and mso3_ota GDS and the mso3_cap, mso3_res, mso3_ota and mso3_buf schematics. The sizing reads the committed wiring file (designs/mso3_wiring.toml), and the wiring step that writes it is not built yet (build:mso3).
   * - DR-9
     - The power-down bench could not see floating bias lines.
     - medium
     - en low pulls every bias gate to its rail, and the bench measures from 20 us after en falls.
     - Not built yet (build:mso3_bias, and powerdown.sp with build:mso3).
   * - DR-10
     - An open switch cannot refuse the reference current, and ibias rises far above vdd.
     - medium
     - Power-down shunts the reference to vss, and every bench prints v(ibias) at the en-low point.
     - Not built yet (build:mso3_bias, build:mso3).
   * - DR-11
     - The buffer's gain spread breaks amplitude matching.
     - medium
     - Tail mirrors sized for a gain spread of 0.8 % or less, checked by a 20-seed mismatch run.
     - The buffer sizing takes the tails' mismatch from the kit's threshold term with gm/ID and the strings' from its res_xhigh_po term, and refuses a predicted gain spread above a 0.65 % aim under the 0.8 % limit, and tests/test_buffer.py checks that aim's edge. The 20-sample mismatch run of benches/buf.sp (``signoff sim signoff/mso3.toml buf --schematic --corner tt --samples 20``) gives 0.59 % at 125 mV, 0.57 % over 100 samples and 0.63 % on the extracted cell (doc/buffer.rst, sections 3.1 and 6). The netlist and layout steps refuse a resistor string whose centroid lies more than half a pitch from the array centre (tests/test_res_array.py), and the buffer's pairs, tails and strings are drawn common-centroid (tests/test_buf_layout.py). amplitude_mismatch_mc needs the block (mso3:spec:amplitude_mismatch*).
   * - DR-12
     - The OTA numbers did not fit together.
     - medium
     - gm Rs between 1 and 1.5 and C about 7 pF a stage.
     - C is 7.09 pF a stage in mso3_cap as ``python -m draftsizer netlist`` prints it, within 1 % of ngspice (tests/test_nominal.py). The OTA sizing keeps gm Rs between 1 and 1.5 at tt (tests/test_ota.py), and ``python -m draftsizer size`` prints gm Rs and the predicted frequency at every corner (doc/ota.rst, section 2). ``make crossings`` (out of CI) runs osc.sp on the mso3 schematic at the corners and crossings, from 0.863 MHz at ss_hot to 1.4776 MHz at ff_cold, over the 1.3 MHz row there and at ff, 85 C, 1.98 V with low passives (mso3:spec:frequency/schematic, miss:crossing_frequency_ff_hot; mso3 datasheet, section 11).
   * - DR-13
     - The bench load and buffer current were inconsistent.
     - medium
     - 0.1 pF a phase and the buffer current from its own AC run.
     - benches/buf.sp loads w with 0.1 pF beside R1 + R2 and the next OTA's input, and prints the buffer's supply current without its reference (doc/buffer.rst, section 3). The buffer sizing refuses a buffer above 45 uA (tests/test_buffer.py). The supply_current row needs the block (mso3:spec:supply_current*).
   * - DR-14
     - Bad targets gave plausible designs.
     - low
     - Even or too small phase counts and unreachable targets are refused, and the searches are capped.
     - The theory module refuses n = 0, 1, 2 and 4 and a gm, C or resistance that is not positive and finite, and its threshold search runs a fixed number of steps and refuses a gain it cannot reach (tests/test_theory.py). The design file refuses an even phase count (tests/test_inputs.py, case phases_even). The OTA sizing refuses a predicted frequency outside the 0.7 to 1.3 MHz row and a design without headroom (tests/test_ota.py). Sizing the passives from the frequency target is not built yet (build:draftsizer_sizing).

2. Findings of the second review
================================

Three further findings came from a second reading of the plan and the specification (Design review of the architecture, section 1.1). Each part that they concern is not built yet, so the table gives the rule for the part and the pending row that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 7 27 7 27 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - A positive strike on the pad with vss grounded and vdd floating flows through the upper diode into vdd, and no planned cell carries it to vss. A bench with an ideal vdd source absorbs the current and passes.
     - high
     - amux3 gets a project-drawn vdd-to-vss clamp sized for 1.33 A. The clamp voltage is measured pad to vss with vdd floating and pad to vdd with vss floating, in both polarities.
     - Not built yet (amux3:spec:clamp_vdd_floating, amux3:spec:clamp_vss_floating).
   * - DR-16
     - The crossings of the corners run only the shortest bench, which is power-down, so the oscillator is never checked at ss, -40 C and 1.62 V, and power-down leakage never at ff, 85 C and 1.98 V.
     - medium
     - osc.sp and powerdown.sp both run at every crossing, every row of each is checked, and ff at 85 C and 1.98 V is added to the crossings.
     - ``make crossings`` (out of CI) runs osc.sp and powerdown.sp on the mso3 schematic at the three corners, at ss, -40 C, 1.62 V and at the eight crossings, ff at 85 C and 1.98 V among them, from signoff/mso3_crossings.toml, and every row of both benches is judged at each. Every row holds at every crossing but the frequency at ff_cold and at ff, 85 C, 1.98 V with low passives (miss:crossing_frequency_ff_hot), and power-down there draws 0.148 nA (mso3 datasheet, section 11). On the extracted block they wait for its layout (build:mso3).
   * - DR-17
     - bias_span counts 10 uA as good although the supply current then exceeds its limit. The budget of 180 uA for mirrored parts at 5 uA doubles to 360 uA, which with 20 uA for vcm gives about 380 uA against 250 uA.
     - medium
     - bias_span counts a bias only where the supply_current and startup rows hold as well as phase, mismatch, THD and amplitude. Only the OTA tails follow ibias, and the buffers, detector and vcm run from a self-biased reference in mso3_bias. With everything mirrored from ibias the span is at most 2.
     - mso3_bias mirrors ibias to the OTA tails only, and the buffers, the detector and the vcm buffer run from its self-biased reference. benches/tuning.sp runs the block at 2.5, 5 and 10 uA, and draftsizer.tuning counts a bias only where phase, mismatch, THD, swing, start-up and supply current all hold; tests/test_bias.py computes the span on tables where one bias breaks only the supply row and one only start-up. ``make block`` gives 161.64 uA at 10 uA of ibias at ss_hot. CI's ``signoff run`` runs tuning.sp on the mso3 schematic and gives a span of 2, 4 and 1 at tt, ss_hot and ff_cold, broken by THD alone (mso3 datasheet, section 9; miss:bias_tuning_schematic).

3. Findings of the buffer plan review
=====================================

Five findings came from a review of the buffer, bias and amplitude-loop parts of the plan (Design review of the architecture, section 1.2). They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 27 7 27 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-18
     - Only the OTA output conductance lifts the threshold, so every buffer under 45 uA misses a lower edge of 1.02 and the sizing always refuses.
     - high
     - The threshold lies between 0.80 and 1.15 and 0.1 above the swapped ratio of 0.67, no loss is added to lift it, and the capacitance at v enters the threshold.
     - The capacitance at v is a term of ``theory.predict`` (doc/nonideal_study.rst, section 3.5). The review's exact roots of 1.012, 0.982 and 0.932 are reproduced within 0.0005 in tests/test_theory.py (test_review_figures), and all four with 1.044 by ``python -m draftsizer nonideal`` (doc/nonideal_study.rst, section 3.9). The buffer sizing refuses a threshold outside the window or within 0.1 of the swapped ratio at any sign-off corner, and tests/test_buffer.py checks the edges of both. The committed ring tables from ``python -m draftsizer ring`` put the transistor ring's threshold within 0.006 of the tool's at the four points tt, ss_hot, ff_cold and ss_cold (doc/buffer.rst, section 4).
   * - DR-19
     - The buffer pairs carry the whole phase amplitude, so weak-inversion pairs give buffer gains of 0.88 to 1.12 at 150 mV and -40 C.
     - high
     - Moderate inversion or degeneration for a linear range past the regulated peak, the headroom check with the gate-source voltage that range needs, and the gain spread from a mismatch run at the regulated amplitude.
     - The buffer's pairs are degenerated split-tail pairs, the headroom check runs with the phase at its peak at ss_cold and 1.62 V, and the gain spread is taken at the regulated amplitude, by the tool and by the 20-sample run of benches/buf.sp (``signoff sim signoff/mso3.toml buf --schematic --corner tt --samples 20``, doc/buffer.rst, section 3.1), which meets the 0.8 % limit at 0.59 %.
   * - DR-20
     - A constant-gm reference on res_xhigh_po runs hot, for totals of 231 to 304 uA against 250 uA.
     - high
     - A positive-coefficient resistor in series until the current moves by 15 % or less, the supply budgeted at its worst crossing, or everything back on ibias with bias_span as a listed miss.
     - The reference's res_generic_nd has the positive coefficient, and its current moves by -10.3 to +8.2 % over temperature at tt. ``make block`` (in CI) budgets the supply at every corner and crossing at the reference's current and refuses one over 250 uA: 173.25 uA at its worst (ss, 85 C, low resistors) and 161.64 uA at 10 uA at ss_hot, at the operating point (mso3 datasheet, section 8). osc.sp at the corners and crossings (``make crossings``, out of CI) draws 113.63 to 173.18 uA, the most at ss, 85 C with low passives (mso3 datasheet, section 11).
   * - DR-21
     - Near threshold the envelope moves by under 1 % a microsecond, so a kicked ring just below threshold still shows 186 mVpp after 50 us.
     - medium
     - The threshold comes from the sign and rate of the fitted envelope growth after a kick of 10 mV or less, interpolated between two bracketing ratios.
     - The growth fit is ``draftsizer.envelope.fit``, checked on synthetic growing and decaying sines of known rate (tests/test_envelope.py, tests/test_buffer.py) and used with a 10 mV kick by the non-ideal study and by benches/ring.sp through ``python -m draftsizer ring`` (doc/buffer.rst, section 4).
   * - DR-22
     - The control nfet loses its gate drive at vcm, so at ss, -40 C and 1.62 V the smallest R1/R2 is 1.05 and the ring clips.
     - medium
     - nfet_01v8_lvt control devices, an integrator output within 0.1 V of vdd, and the smallest-gain check at that crossing.
     - The size step's control range check (DR-23) holds the smallest R1/R2 with vc at vdd - 0.1 V at ss, -40 C, 1.62 V. loop.sp at that point (``make loop``, ss_hot at -40 C) regulates at 231.6 mVpp with vc at 0.966 V at the end of the run, under the 1.52 V (vdd - 0.1 V) that the range check allows it, so the ring no longer clips there (mso3 datasheet, section 7). With every phase held 0.3 V over vcm, mso3_agc drives vc to within 0.2 mV of vdd at ss_hot and ss_cold (tests/test_agc.py, test_vc_reaches_within_01_v_of_vdd).

4. Findings of the review of the sized OTA and buffer
=====================================================

Five findings came from a review of the sized OTA and buffer in a stand-in ring (Design review of the architecture, section 1.3). They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 27 7 27 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-23
     - The control device cannot pull the gain down to the threshold at ss_hot and at ss, -40 C, 1.62 V, so the ring runs at 454 and 679 mVpp.
     - high
     - The tool picks the R1a and R1b counts and a control device without body effect, with 100 mV of vc to spare, checked with the resistors at their simulated and silicon values.
     - ``python -m draftsizer size`` picks the R1a and R1b counts and the control device (a body-tied nfet_01v8_lvt in its own deep n-well or a native nfet_03v3_nvt, the less area that holds) and prints, at tt, ss_hot, ff_cold and ss, -40 C, 1.62 V with simulated and silicon resistors, the largest gain over the threshold gain, the smallest R1/R2 with vc at vdd - 0.1 V in sigmas of a 40-stage mismatch run, the vc spare and the swapped ratio; it exits non-zero where none holds (mso3 datasheet, section 2). tests/test_control.py holds each limit just inside and just past, unequal thresholds in both orders, and the tool's R1/R2 against the mso3_res schematic with the mso3_agc devices at the four points with both resistor values, within 0.01. loop.sp at the crossing needs the loop (build:mso3_agc).
   * - DR-24
     - At ss, -40 C, 1.62 V with vcm at vdd/2 a loop-less ring started from 300 mV settles into a clipped mode of about 630 mVpp below its small-signal threshold.
     - high
     - vcm chosen with headroom at the largest start-up swing, and the ring bench started from a large imbalance.
     - ``python -m draftsizer size`` tries vcm from 0.50 to 0.62 of vdd and keeps the lowest that gives every device of the OTA and the buffer 50 mV of headroom at the 300 mVpp start-up swing at the four points, and prints the least headroom, its device and the swing at each. ``python -m draftsizer ring`` starts the ring with z1 300 mV above vcm at 0.02 under its own threshold at the four points and fails when the swing after 30 us is 250 mVpp or more (doc/ring_tables.rst). tests/test_operating.py holds the vcm range at its edges, tests/test_ota.py the 50 mV headroom at its edge and tests/test_ring.py the swing limit at its edge. With the drawn cells' wiring counted the size step keeps vcm = 0.55 of vdd, and the large start at ss_cold still swings 1063 mVpp after 30 us (tt, ss_hot and ff_cold fall to 58, 106 and 26 mVpp), so the clipped mode is back at that point, listed as miss:ring_large_start. loop.sp at ss_cold, started from the preset with vc precharged, settles at 231.6 mVpp in 1.88 us and does not reach that mode (``make loop``, mso3 datasheet, section 7), but its start-up peak passes the 300 mVpp that the headroom holds at tt and ff_cold (302.0 and 347.0 mVpp), listed as miss:loop_startup_peak.
   * - DR-25
     - The tool ran 2.1 to 2.9 % fast against the transistor ring, which leaves a thin margin at ss_hot.
     - medium
     - The OTA's own small-signal run in the stage, as the buffer's.
     - The size step runs the sized OTA in AC at every corner and takes its transconductance, input capacitance and a mirror pole that carries the OTA's whole lag at 1 MHz into the stage (tests/test_ota.py holds the fit to a closed-form case). The ring study judges the small-signal frequency against 2 % at the four points (doc/ring_tables.rst). The extracted loop bench at ss_hot needs the block (build:mso3).
   * - DR-26
     - ngspice keeps res_xhigh_po flat with temperature, so the corners see no resistor slope and silicon will.
     - medium
     - The ring, the loop and the range check rerun with every res_xhigh_po at its silicon value.
     - The silicon value is the kit's body sheet scaled by the model's tc1 and tc2 at the corner's temperature, set in every deck that asks for it (``draftsizer.corners.header``), and tests/test_control.py holds the unit's value against a hand calculation at the four points. The size step reruns the OTA and buffer with it and prints the threshold and frequency both ways, and the range check runs both ways (mso3 datasheet, sections 2 and 3). ``make ring-silicon`` (out of CI) runs the loop-less ring at the four points with silicon resistors, within 0.005 of the tool's threshold and 0.7 % of its small-signal frequency (doc/ring_silicon.rst). ``make loop-silicon`` (out of CI) runs loop.sp at the four points with silicon resistors, through ``python -m draftsizer loop --silicon`` with the same header: the frequency lies within 1.20 % and the amplitude within 2.97 % of the tool's silicon figures, and THD at ss_cold rises to 3.695 % (doc/loop_tables.rst). ``make osc-silicon`` (out of CI) runs osc.sp on the whole mso3 schematic at the four points with silicon resistors: 1.1202, 0.9263, 1.3857 and 0.8714 MHz with THD of at most 2.92 % at ss_cold, beside 1.1177, 0.8632, 1.4783 and 0.9520 MHz simulated; no row holds in simulation and fails with the silicon values at these points (mso3 datasheet, section 9). ``make crossings`` (out of CI) runs osc.sp at the crossings with the simulated resistors only (mso3 datasheet, section 11).
   * - DR-27
     - The device tables misstate the current by up to 6 % below 0.15 V of VDS, where the headroom test reads them.
     - low
     - A VDS step of 10 mV below 0.3 V, and the review's worst point as a test case.
     - ``python -m draftsizer gmid`` sweeps VDS in 10 mV steps from 0.01 to 0.3 V and in 50 mV steps above. tests/test_gmid.py holds the review's worst point (nfet_01v8, ss_hot, L 0.5 um, VGS 0.5755 V, VDS 0.086 V) against a direct operating point within 1 % in ID and gm and 3 % in gds.

5. Findings of the review of the loop, bias and block plan
==========================================================

Five findings came from a review of the plan for the amplitude loop, the bias, the enable and the whole block (Design review of the architecture, section 1.4). They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 27 7 27 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-28
     - An integrator in front of the ring's own integrating envelope settles in 52 us and swings from 39 to 644 mVpp.
     - high
     - A resistor in series with the integrating capacitor and a ripple capacitor across both, sized from the envelope slope, the control device's slope and the detector's gain.
     - The size step picks the integrating MiM, the zero resistor and a ripple MiM from the envelope's growth slope against R1/R2, the control device's slope and the detector's gain, for settling within 10 us and 20 % overshoot (mso3 datasheet, section 7). tests/test_agc.py holds the loop's second-order form against a hand case and the linear loop's settling against a behavioural ngspice run of the same loop (1.800 against 1.795 us at tt). loop.sp settles in 0.9 to 2.9 us at the four points and at most 3.2 us over 20 samples, with no swing to 39 or 644 mVpp (commit 27d632c). vc still carries 64 to 70 mV at three times the frequency, which the gate filter of the third attempt keeps off the control gates (mso3 datasheet, section 7).
   * - DR-29
     - An n-well resistor extracts as one net and spreads by 27 %.
     - high
     - res_generic_nd in the reference, with the current budgeted over resistor corners and temperature.
     - mso3_bias's reference runs on 12 units of res_generic_nd (0.5 x 30 um). The size step runs it alone from a supply ramp at the three corners, ss_cold, the crossings and tt at -40 and 85 C, and prints its current: -10.3 to +8.2 % over temperature at tt, -24.0 to +28.9 % with the passives at the opposite extreme of the transistors. tests/test_bias.py holds the tt current against n Vt ln K / R within 15 %. ``make block`` (in CI) takes the supply at every point at the reference's own current, 173.25 uA at the worst point (mso3 datasheet, section 8). The size step runs the buffers again at the reference's own current of each corner and prints the ring's threshold and frequency with it: 0.8005 at ff_cold, 0.0005 over the 0.80 edge, against 0.8047 at 1 uA (tests/test_reference.py; mso3 datasheet, section 8). Its choices still take the figures at 1 uA (build:mso3_bias).
   * - DR-30
     - A rail-wide preset with vc at vss peaks at 837 to 1267 mVpp.
     - high
     - A preset of about 50 mV from a tap and vc precharged to a replica control device's turn-on.
     - mso3_agc presets z1 to a string tap 42.6 mV above vcm at tt while en is low and precharges vc through a replica control device at vcm to a floor of 0.69 to 0.96 V, which keeps 31 to 36 % of start gain (mso3 datasheet, section 7). loop.sp peaks at 262.7 to 347.0 mVpp at the four points, against 837 to 1267 mVpp in the failing case, but passes 300 mVpp at tt and ff_cold (miss:loop_startup_peak).
   * - DR-31
     - lvt pfets leak 51 nA in power-down with their drains pulled low.
     - medium
     - Standard-Vt pfet headers, no lvt device in the enable logic, and the leakage summed before layout.
     - One header of 48 pfet_01v8 fingers (W 5 um, L 0.35 um) cuts vdda, the supply of the core and of every bias branch but the enable logic, so no lvt pfet sits between vdd and a node pulled low in power-down; the enable logic, the ibias shunt and the header use standard-Vt devices of L 0.35 um, since at 0.15 um a pfet_01v8 leaks 31.6 nA a micrometre at ff, 85 C, 1.98 V (tests/test_bias.py holds the device types of the logic and header). ``make block`` (in CI) gives 0.12 nA from vdd with en low at ff, 85 C, 1.98 V by the schematic's operating point, and a leakage just over 100 nA is printed as a miss (tests/test_bias.py). powerdown.sp runs in CI from signoff/mso3.toml and gave 0.25, 0.20 and 0.25 nA at tt, ss_hot and ff_cold in the clean-clone CI of commit 22e3ab6 (mso3 datasheet, section 9).
   * - DR-32
     - Planted in the sizing, the R1-below-R2 swap meets the size step's own checks and the copy fails to build; a swap of R2 with R1a or R1b alone leaves a ratio that the loop regulates.
     - medium
     - The patch swaps R2 with R1a + R1b in the writer of design.json after every check.
     - tests/faults/r1_below_r2.patch does so, keeping R1a's share of the new R1 and even counts. tests/test_control.py (test_swapped_counts_build) applies it to a copy of the project, runs the size, netlist and layout steps there, and reads R2 of 12 units against R1a + R1b of 8 in its design.json and its mso3_res schematic. The size step refuses a choice whose swapped ratio lies less than 0.1 under the threshold at any point (test_swapped_ratio_just_inside_01_of_the_threshold_refused). The entry r1_below_r2 of signoff/mso3.toml plants it and is caught by spec:swing/schematic in CI's ``signoff run`` (DR-2).

6. Findings of the review of the wiring, the cell layouts and the whole block
=============================================================================

Five findings came from a review of the planned wiring step, the layouts of mso3_agc and mso3_bias and the whole block (Design review of the architecture, section 1.5). They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 27 7 27 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-33
     - With the extracted wiring folded in, the sized buffer's threshold falls under the 0.80 edge at every corner and the size step stops.
     - high
     - The buffer re-sized with the extracted capacitance in its model and its own run, the margins to 0.80 and 0.767 printed, and a shortfall listed without moving either edge.
     - The size step's models and the OTA's and buffer's own AC runs carry the wiring file's capacitances at z, v, w and the cells' inner nodes (mso3 datasheet, section 4), and the buffer was sized again with them: pairs of 8 fingers L 1 um, tails of 5 uA, 31 uA a buffer. The step prints the threshold's margins to 0.80 and to 0.767, +0.016, +0.028 and +0.005 and +0.049, +0.062 and +0.038 at tt, ss_hot and ff_cold, and a line ``threshold: shortfall`` where one lies under an edge (mso3 datasheet, section 5). tests/test_centring.py holds the buffer model's lag and Cv against the wiring and the AC run's deck. ``make ring-extracted`` (out of CI) reads the extracted ring's threshold within 0.009 of the tool's at the four points and its small-signal frequency 1.46 to 2.28 % under it (doc/ring_extracted.rst, miss:ring_small_frequency_extracted at tt and ff_cold). At ff_cold the extracted ring's small-signal threshold of 0.780 leaves the control range 1.8 sigma, listed as miss:control_range_extracted.
   * - DR-34
     - The wiring file can describe a layout that is never built, and nothing compares it with the layout that CI builds.
     - high
     - The file records the design choices it was extracted from, ``make wiring`` repeats until they stop changing, and CI rebuilds the file and fails on a difference.
     - The file records the choices it was extracted from, vcm and the OTA's and buffer's lengths among them. ``make wiring`` repeats size, layout, extraction and the wiring step within four passes; from a file extracted from the earlier design the choices settled after five passes over two runs of it, the searches keeping the file's choices while they meet every window. The size step prints ``wiring: miss:`` where design.json differs from the file and records it, and tests/test_centring.py fails where the default design's list is not empty. .ci/run writes the file from its own extraction after signoff and fails where a choice differs or a capacitance by more than 1 % or 0.5 fF (tests/test_wiring.py holds the comparison just inside and just past both).
   * - DR-35
     - Most of the wiring at v, w and the control node lies outside the three cells first read.
     - medium
     - The wiring step reads each net from the highest extracted cell that exists, mso3_res included.
     - ``python -m draftsizer wiring`` reads v, w and the control node from mso3_res beside mso3_buf and mso3_ota (mso3 datasheet, section 4), and the size step counts v and w in the buffer's model and run. Reading them from mso3_agc, mso3_core and mso3 waits for their layouts, and the control node's 25 to 31 fF is not yet in the control device's figures.
   * - DR-36
     - CI's time once every row runs extracted.
     - medium
     - ring-extracted out of CI, the MiM fault in the array generator, the device-voltage check on signoff's waveforms, slow runs made faster in the design.
     - ``make ring-extracted`` stays out of CI's targets. osc.sp and tuning.sp run in CI on the schematic at a 10 ns step limit with KLU's solver and with the strings and the zero resistor drawn as long units, which took one osc.sp run at tt from 283 to 298 s of CPU to 66 to 82 s beside a second run; .ci/run prints each step's 2-core estimate (mso3 datasheet, section 10). The extracted run's time, the MiM fault and the device-voltage check need the block (build:mso3).
   * - DR-37
     - An extraction output as a test fixture.
     - low
     - A small netlist in the extractor's format, written here, with values computed by hand in the test.
     - No extraction output is committed. tests/cases/wiring holds four small netlists written here in the extractor's format, and tests/test_wiring.py computes their values by hand.

7. Findings of the review of the loop's third attempt and the bench budget
==========================================================================

Six findings came from a review of the plan for the loop's third attempt and for the benches' place in CI (Design review of the architecture, section 1.6). They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 27 7 27 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-38
     - A filter ahead of the control gates lets the start-up peak pass the headroom amplitude.
     - high
     - The size step checks G dr tau against ln(300 mVpp over the regulated amplitude) at every point, and a filter that fails it is bypassed during the start or replaced.
     - The size step's start check at every point, printed with each point's G dr tau and room (``make size`` at commit 859ed0c: the gate filter fails it at all eight points and is bypassed by a timer through the start), and tests/test_agc_loop.py, which holds a filter just inside and just past the check. osc.sp prints the start-up peak in every CI run; the peaks left over 300 mVpp stay listed (miss:loop_startup_peak).
   * - DR-39
     - The ripple budget at 3f alone leaves the Monte Carlo rows open.
     - high
     - The ripple budget counts f, 2f and 3f with the detector's spread at the worst of 20 samples, and the spacing error is budgeted from the stages' own spreads.
     - The size step's ripple at f, 2f and 3f over 20 draws of the detector's mismatch, and its spacing budget from the stages' own spreads, both printed (``make size`` at commit 859ed0c; tests/test_agc_loop.py and tests/test_spacing.py), and the control gates' spectrum in loop.sp's runs (``make loop-gates``). The ripple stays over its budget (miss:loop_ripple); the _mc rows are met on the schematic over CI's 20 samples and the review's twelve (mso3 datasheet, sections 7 and 9).
   * - DR-40
     - The clipped-mode check starts where the mode does not occur.
     - high
     - The check starts inside the mode at the four points, the crossings and the samples' smallest ratio, and z and w are held at their presets until the OTAs and vcm settle.
     - ``make clipped``: clipped.sp starts the loop-less ring 0.6 V out of balance at each point's smallest ratio over 20 samples (mso3 datasheet, section 7). z and the buffers' v inputs are held at their presets until the core's enable, which follows en by about 4.5 us, and osc.sp prints the widest swing before the core's enable and in its last half microsecond.
   * - DR-41
     - The CPU budget did not give 60 minutes on 2 cores.
     - high
     - The budget as 2-core wall time, pytest in parallel processes, tuning.sp's 5 uA figures from osc.sp's run, the first extracted run timed with the other core busy.
     - .ci/run prints each step's wall and CPU time and its 2-core estimate, and the total; pytest runs in parallel processes (pytest-xdist); tuning.sp runs 2.5 and 10 uA and its post script reads osc.sp's 5 uA run of the same corner (tests/test_tuning.py). Clean-clone CI runs pinned to two cores took 2746 s at commit de8ad69 and 2501 s at commit 761873a, against estimates of 2435 and 2854 s from the same commits' runs on eight cores (mso3 datasheet, section 10). The timing of the first extracted run waits for the block's layout (build:mso3).
   * - DR-42
     - A coarser step can turn a THD failure into a pass.
     - medium
     - The step limit is accepted only where a quarter-step run of every corner and sample gives the same verdict on every row and the same outcome, within the tolerances of architecture section 8.2.
     - ``python -m draftsizer convergence``, run by ``make convergence`` on osc.sp and tuning.sp at 10 and 2.5 ns at the three corners and over the 20 samples (mso3 datasheet, section 10); tests/test_convergence.py holds each tolerance just inside and just past, verdicts that differ in either direction, figures and runs in one set only and a garbled log.
   * - DR-43
     - The clipped mode survives far below the control range under mismatch.
     - high
     - The smallest ratio lies 0.05 under the lowest surviving ratio over 20 samples at the four points, reached by a second shunt near the top of vc.
     - ``make clipped`` measures the mode at the four points' smallest ratio over 20 samples; the second shunt is not built (miss:clipped_mode_range), and the start no longer enters the mode in CI's 20 samples or the review's twelve.

8. Figures found sound
======================

The review recomputed some figures of the plan (Design review of the architecture, section 2). Those that the tool now makes are checked as given below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Check
   * - 523.76 kHz for 1.9 mS and 1 nF, 1.2649 MHz for 91.77 uS and 20 pF, 1.2543 MHz for 91 uS
     - ``python -m draftsizer board``, against a hand calculation in tests/test_board.py.
   * - 604.8 kHz with tan and sec swapped
     - The tan_sec_swap fault copy printed 604.79 kHz in ``signoff run signoff/mso3.toml --only faults``.
   * - Equation 18 as printed disagrees with equation 17
     - doc/nonideal_study.rst, section 4.
