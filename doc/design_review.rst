====================================
draftsizer and mso3: design review
====================================

1. Findings of the first review
===============================

The plan was reviewed once before design work started (Design review of the architecture, section 1). The table below gives each finding with the fix now in the plan and the test or run that covers it. Most parts are not built yet, and a row says so where that is the case.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Matched buffer pairs cancel their own compression, so the ring clips at 375 to 591 mVpp with 19 to 25 % THD.
     - high
     - Amplitude loop on R1b with a triode nfet, a detector and an integrator.
     - Not built yet (mso3_agc, pending build:mso3_agc and the thd, swing and startup rows).
   * - DR-2
     - Buffer lag lowers the gain threshold below R1 = R2, so the R1 fault keeps oscillating.
     - high
     - The tool computes the threshold from lag, buffer gain and OTA output conductance and holds it between 1.02 and 1.15.
     - Not built yet (pending build:draftsizer_nonideal and fault:r1_below_r2).
   * - DR-3
     - A decaying ring still reads a valid frequency, spacing and THD.
     - high
     - Below 20 mVpp a phase counts as stopped, and the swing row catches it.
     - Not built yet (draftsizer.measure, pending mso3:spec:swing*).
   * - DR-4
     - A patch planted in a copy never reaches an installed tool.
     - high
     - draftsizer runs as ``python -m draftsizer`` from the project root and is never installed, and every fault entry rebuilds with ``make``.
     - The skeleton is built this way. The faults that prove it are not built yet (pending fault:*).
   * - DR-5
     - The sign-off run did not fit in 60 minutes.
     - high
     - 5 ns step limit, 52 us runs, at most 20 resistor units a stage, and a timed first extracted osc run.
     - The 20-unit limit is enforced by the design file checks (tests/test_inputs.py, case res_units_over_stage). The osc run is not built yet.
   * - DR-6
     - The phase sequence runs opposite to the pin numbers, so a correct ring reads 240 degrees.
     - medium
     - phase_deg is the lead of p(i+1) over p(i).
     - Not built yet (draftsizer.measure and its tests).
   * - DR-7
     - The OTA's large-signal transconductance lowers the frequency by 8 to 16 %.
     - medium
     - The frequency is predicted from the large-signal transconductance at the regulated amplitude.
     - Not built yet (pending build:draftsizer_sizing).
   * - DR-8
     - Sizing that reads extraction output builds a different design in CI.
     - medium
     - The wiring estimate runs as a step of its own (``draftsizer wiring``) after a layout change, and its file is committed, so the flow has no loop.
     - The committed schematics are held equal to the rebuilt ones by signoff's rebuilt check, and two builds give identical GDS and schematics (tests/test_inputs.py). The wiring step is not built yet.
   * - DR-9
     - The power-down bench could not see floating bias lines.
     - medium
     - en low pulls every bias gate to its rail, and the bench measures from 20 us after en falls.
     - Not built yet (mso3_bias, powerdown.sp).
   * - DR-10
     - An open switch cannot refuse the reference current, and ibias rises far above vdd.
     - medium
     - Power-down shunts the reference to vss, and every bench prints v(ibias) at the en-low point.
     - Not built yet (mso3_bias, benches).
   * - DR-11
     - The buffer's gain spread breaks amplitude matching.
     - medium
     - Tail mirrors sized for a gain spread of 0.8 % or less, checked by a 20-seed mismatch run.
     - Not built yet (mso3_buf). The resistor strings that set the gain are placed mirror-symmetric with every string's centroid at the array centre (tests/test_res_array.py).
   * - DR-12
     - The OTA numbers did not fit together.
     - medium
     - gm Rs between 1 and 1.5 and C about 7 pF a stage.
     - C is 7.09 pF a stage in mso3_cap (tests/test_nominal.py against ngspice). The OTA is not built yet.
   * - DR-13
     - The bench load and buffer current were inconsistent.
     - medium
     - 0.1 pF a phase and the buffer current from its own AC run.
     - Not built yet (mso3_buf, osc.sp).
   * - DR-14
     - Bad targets gave plausible designs.
     - low
     - Even or too small phase counts and unreachable targets are refused.
     - The design file refuses even and small phase counts and bad unit counts (tests/test_inputs.py). The sizing checks are not built yet.

2. Findings of the second review
================================

Three further findings came from a second reading of the plan and the specification (Design review of the architecture, section 1.1). Each part they concern is not built yet, so the rule below is carried into the part's description here and the finding stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Rule for the part
     - Pending row
   * - DR-15
     - A positive strike on the pad with vss grounded and vdd floating flows through the upper diode into vdd, and no planned cell carries it to vss. A bench with an ideal vdd source absorbs the current and passes.
     - high
     - amux3 gets a project-drawn vdd-to-vss clamp sized for 1.33 A. The clamp voltage is measured pad to vss with vdd floating and pad to vdd with vss floating, in both polarities.
     - amux3:spec:clamp_vdd_floating, amux3:spec:clamp_vss_floating
   * - DR-16
     - The crossings of the corners run only the shortest bench, which is power-down, so the oscillator is never checked at ss, -40 C and 1.62 V, and power-down leakage never at ff, 85 C and 1.98 V.
     - medium
     - osc.sp and powerdown.sp both run at every crossing, every row of each is checked, and ff at 85 C and 1.98 V is added to the crossings.
     - build:crossings
   * - DR-17
     - bias_span counts 10 uA as good although the supply current then exceeds its limit. The budget of 180 uA for mirrored parts at 5 uA doubles to 360 uA, which with 20 uA for vcm gives about 380 uA against 250 uA.
     - medium
     - bias_span counts a bias only where the supply_current and startup rows hold as well as phase, mismatch, THD and amplitude. Only the OTA tails follow ibias, and the buffers, detector and vcm run from a self-biased reference in mso3_bias. With everything mirrored from ibias the span is at most 2.
     - miss:bias_span_supply_current
