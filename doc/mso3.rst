================
mso3 datasheet
================

1. Design
=========

mso3 is a three-phase oscillator of three VD-DIBA low-pass stages at 1 MHz on SKY130 at 1.8 V. Each stage's gain k = 1 + R1/R2 is set by a res_xhigh_po string, and its amplitude is held by a loop that shunts part of R1. R1 is split into R1a from v to m and R1b from m to vcm, and a control device across R1b in every stage takes one control voltage vc from the loop's integrator. With vc at vss the device is off and the gain is at its largest, so the ring starts fast. As vc rises the device pulls R1/R2 down until the ring sits at its threshold (R1/R2)th.

The loop's detector, integrator, bias and enable are not built yet. This datasheet gives the parts that the size step fixes before them: the R1a and R1b counts and the control device (section 2), and the resistor values that silicon will have and ngspice does not apply (section 3).

2. Control range
================

The size step (``python -m draftsizer size``, run by ``make``) picks the control device and the R1a and R1b counts of the design's R1 (12 units, with R2 of 8 units from designs/mso3.toml). It keeps the choice of least area that holds four conditions at tt, ss_hot, ff_cold and ss, -40 C, 1.62 V (ss_cold), each with every res_xhigh_po at its simulated and at its silicon value (section 3):

- the largest gain, 1 + (R1a + R1b)/R2 with vc at vss, exceeds the threshold gain 1 + (R1/R2)th by at least 10 %;
- the smallest R1/R2, with vc at vdd - 0.1 V where the integrator ends, lies more than three sigma of its stage-to-stage spread under the threshold;
- vc meets the threshold at least 100 mV under that limit;
- the ratio with R2 and R1a + R1b swapped lies at least 0.1 under the threshold.

Where several choices have the same area, the largest R1a is kept, since the device then carries less of R1 at the operating point and its mismatch moves the ratio least. Where no choice holds, the step exits non-zero with the reasons of the nearest one.

The candidates are the native nfet_03v3_nvt with its body at vss, drawn as fingers of L 0.5 or 0.9 um (the kit models it for L of 0.5 to 0.908 um only), and nfet_01v8_lvt with its body tied to its source in its own isolated p-well, at L 0.5 or 1 um, each in 2 to 16 fingers of W 2 um. The area counts the device row, its tap ring and its share of the well rules: the lvt device pays for its deep n-well, its n-well ring and half the 6.3 um deep n-well spacing, the native device only for its thick-oxide diffusion's spacing to the tap. The threshold at each point is the size step's prediction from the sized OTA's and buffer's own small-signal runs (doc/buffer.rst). The device's conductance comes from a DC sweep of vc of one finger with its source at vcm, and R1/R2 from that conductance with the unit resistance of the point. The spread is the standard deviation of R1/R2 over 40 stages of one mismatch run (seed 16) with vc at its limit, device and resistor segments both drawn.

The choice is two fingers of nfet_03v3_nvt W 2 um L 0.5 um a stage with its body at vss, 22 um2 a stage, and R1a of 6 and R1b of 6 units. The least lvt choice that holds at nominal values takes 172 um2 (two fingers of L 0.5 um with R1a of 2 units). The figures of the choice are given in the following table, from ``make`` on designs/mso3.toml at vcm = 0.52 of vdd.

.. list-table::
   :header-rows: 1

   * - Point
     - Resistors
     - (R1/R2)th
     - Largest gain over threshold (%)
     - Smallest R1/R2
     - Sigma
     - Sigmas under threshold
     - vc at threshold (V)
     - vc spare (mV)
     - Slope at threshold (1/V)
   * - tt
     - simulated
     - 0.8145
     - 37.8
     - 0.7665
     - 0.0097
     - 5.0
     - 1.025
     - 675
     - -0.455
   * - tt
     - silicon
     - 0.8144
     - 37.8
     - 0.7666
     - 0.0097
     - 4.9
     - 1.025
     - 675
     - -0.452
   * - ss_hot
     - simulated
     - 0.8258
     - 36.9
     - 0.7709
     - 0.0097
     - 5.6
     - 0.915
     - 605
     - -0.487
   * - ss_hot
     - silicon
     - 0.8234
     - 37.1
     - 0.7743
     - 0.0097
     - 5.0
     - 0.944
     - 576
     - -0.391
   * - ff_cold
     - simulated
     - 0.8042
     - 38.6
     - 0.7620
     - 0.0097
     - 4.3
     - 1.131
     - 749
     - -0.468
   * - ff_cold
     - silicon
     - 0.8067
     - 38.4
     - 0.7604
     - 0.0098
     - 4.7
     - 1.112
     - 768
     - -0.589
   * - ss_cold
     - simulated
     - 0.8324
     - 36.4
     - 0.7629
     - 0.0097
     - 7.2
     - 0.971
     - 549
     - -1.045
   * - ss_cold
     - silicon
     - 0.8355
     - 36.2
     - 0.7610
     - 0.0097
     - 7.7
     - 0.957
     - 563
     - -1.221

The swapped ratio is 8/12 = 0.667 at every point, 0.137 or more under the threshold. The binding condition is the smallest ratio, 4.3 sigma under the threshold at ff_cold with simulated resistors. R1a alone gives 0.75, so with three sigma of spread this choice serves no threshold under about 0.79. The thresholds above count the wiring file's z-node estimate and none of the drawn cells' other wiring. The ring on the extracted mso3_ota, mso3_buf and mso3_cap (``make ring-extracted``, tables in doc/ring_extracted.rst) reads thresholds of 0.783, 0.801, 0.763 and 0.811 at the four points, and at ff_cold the choice's smallest ratio of 0.762 lies only 0.001 under 0.763. This is listed as miss:control_range_extracted. Once the size step counts the extracted wiring, it must move to a smaller R1a. At the thresholds above, R1a of 4 units also holds with two fingers of the same device before its mismatch run, which was not run for that split.

With vc at its limit the device is far below R1b, so the spread is that of the strings. The kit's mismatch of the segments' bodies and heads gives 0.0085 at tt by hand, against 0.0097 from the run, whose 40 stages fix the sigma to about 11 % (tests/test_control.py, test_spread_against_the_kit_mismatch_by_hand).

The tool's R1/R2 was compared with an ngspice run of the committed mso3_res schematic with the mso3_agc devices across R1b, with vc at vss, at the tool's vc at threshold and at the limit, at the four points with both resistor values (tests/test_control.py, test_range_against_the_schematics). The largest difference was 0.0003 in R1/R2 against the 0.01 allowed, and all three stages read alike.

The mso3_res generator was also run outside CI with the splits (R1a, R1b) = (4, 8), (2, 10), (8, 4) and (10, 2) set in the design.json of a copy of the project in place of the size step's choice, and ``signoff run signoff/mso3.toml --only drc,lvs,pex`` passed for mso3_res with each, as it does with (6, 6) in CI. The series count between every pair of ports was the same in the schematic and in the extracted netlist for every split.

The control devices sit in mso3_agc, whose schematic so far holds them alone, with the ports below. Its layout follows with the detector and the integrator.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - m1, m2, m3
     - the R1a and R1b joint of each stage, the devices' drains
   * - vc
     - the control voltage, the devices' gates
   * - vcm
     - the common R1b end, the devices' sources
   * - vss
     - ground, the native devices' body

3. Resistors in silicon
=======================

ngspice drops the kit's temperature coefficients on the body of res_xhigh_po, which is an expression resistor, so every corner sees it at its 25 C value. Its silicon value at a corner is the corner's body sheet (2000, 2300 and 1700 Ohm for typical, high and low) scaled by 1 + tc1 (T - 25) + tc2 (T - 25)^2, with tc1 = -1.47e-3 - 5e-7 times the sheet and tc2 = 2.7e-6 from the kit's model. The heads keep the coefficients that ngspice already applies. A deck asks for it through ``draftsizer.corners.header(..., silicon=True)``, which sets the kit's sheet parameter. The silicon unit of 1.41 x 3.35 um reads 4973, 4907, 4918 and 6754 Ohm at tt, ss_hot, ff_cold and ss_cold, against 4997, 5732, 4247 and 5739 Ohm simulated, within 0.1 Ohm of a hand calculation (tests/test_control.py, test_silicon_unit_by_hand).

The size step runs the sized OTA and buffer again with the silicon resistors and prints the threshold and the small-signal frequency both ways. The figures are given in the following table, from the same ``make``.

.. list-table::
   :header-rows: 1

   * - Point
     - (R1/R2)th simulated
     - (R1/R2)th silicon
     - Frequency simulated (MHz)
     - Frequency silicon (MHz)
   * - tt
     - 0.8145
     - 0.8144
     - 0.928
     - 0.930
   * - ss_hot
     - 0.8258
     - 0.8234
     - 0.725
     - 0.778
   * - ff_cold
     - 0.8042
     - 0.8067
     - 1.216
     - 1.136
   * - ss_cold
     - 0.8324
     - 0.8355
     - 0.809
     - 0.739

In silicon the OTA's degeneration falls with temperature, which cancels part of the transconductance's own slope, so the spread narrows at the sign-off corners. At ss_cold it moves the other way, and the predicted frequency falls to 0.739 MHz, 5.6 % above the 0.7 MHz limit before any wiring.

The silicon predictions were compared with the transistor-level ring at the four points, outside CI: ``make ring-silicon`` runs the ring study with every res_xhigh_po of the cells and the bench's R1 and R2 at their silicon values, against the tool's small-signal figures from the size step's silicon runs of the OTA and the buffer (tables in doc/ring_silicon.rst). The ring's threshold lies within 0.005 of the tool's and its small-signal frequency within 0.7 % at every point. The figures are given in the following table beside the same study with simulated resistors (doc/ring_tables.rst, from CI).

.. list-table::
   :header-rows: 1

   * - Point
     - Tool (R1/R2)th simulated / silicon
     - Ring (R1/R2)th simulated / silicon
     - Tool small-signal (kHz) simulated / silicon
     - Ring small-signal (kHz) simulated / silicon
   * - tt
     - 0.790 / 0.790
     - 0.792 / 0.792
     - 1035.1 / 1037.7
     - 1029.2 / 1031.7
   * - ss_hot
     - 0.806 / 0.802
     - 0.810 / 0.806
     - 793.4 / 857.0
     - 789.5 / 851.6
   * - ff_cold
     - 0.772 / 0.778
     - 0.773 / 0.779
     - 1393.8 / 1288.9
     - 1384.6 / 1282.2
   * - ss_cold
     - 0.811 / 0.816
     - 0.816 / 0.821
     - 895.5 / 811.5
     - 892.8 / 810.0

The ring study's tool column counts no wiring and takes the small-signal transconductance, so its figures lie under the size step's, which count the wiring estimate and the transconductance at the regulated amplitude. The silicon resistors move the ring's frequency by +7.9 % at ss_hot and -9.3 % at ss_cold, and the tool's by +8.0 % and -9.4 %. The frequency at the amplitude that the loop-less ring reaches misses its 5 % aim at ss_cold with silicon resistors (-15.2 %), listed as miss:ring_large_frequency_silicon.

4. Wiring of the drawn cells
============================

``python -m draftsizer wiring`` reads signoff's extracted netlists of mso3_cap, mso3_res, mso3_ota and mso3_buf and writes the capacitance that the extraction adds at each stage node, with the cell and net that each part came from, the cells' inner nodes, and the design choices that the cells were drawn from. A coupling between two nets of one node, such as the OTA's output and its inverting input, is no load. Every other extracted capacitor is counted to ground, except the couplings between the z nodes of mso3_cap, which load a node of a balanced ring by 1.5 times each coupling (3 Cc a node for equal pairs). A missing cell, a net not found or a line that the reader does not take stops the step with the file and line, and nothing is written.

The step writes build/wiring/mso3_wiring.toml for now. The size step still reads the committed designs/mso3_wiring.toml, which holds the starting estimate of 0.66 pF at z and 0.057 pF of the OTA's own output, because the extracted values move the threshold and the frequency enough that the buffer must be sized again and the frequency centred with them. The extracted values are given in the following table, from ``signoff run signoff/mso3.toml --only pex`` (run by ``make ring-extracted``) and the wiring step on the default design.

.. list-table::
   :header-rows: 1

   * - Node
     - Stage 1 (fF)
     - Stage 2 (fF)
     - Stage 3 (fF)
     - Parts
   * - z
     - 1144.3
     - 1127.0
     - 1145.7
     - mso3_cap about 400 to ground and 660 to 670 to the other phases, mso3_ota 41.5, mso3_buf 30.5
   * - v
     - 62.4
     - 62.6
     - 62.0
     - mso3_res 31.7 to 32.4, mso3_buf 30.2
   * - w
     - 108.8
     - 109.2
     - 108.9
     - mso3_buf 85.5, the next mso3_ota's input 19.4, mso3_res 4.0 to 4.4
   * - m
     - 24.5
     - 30.9
     - 30.6
     - mso3_res

The buffer's inner node xa takes 79.8 fF and the OTA's mirror node d1 47.4 fF. The z wiring is 1.10 pF beside C against the 0.72 pF that the size step counts, and the extracted ring runs 6.5 to 8.6 % under the tool's small-signal frequency (section 2). With the written file in place of the committed one (``python -m draftsizer size --wiring build/wiring/mso3_wiring.toml``, run once outside CI), which gives the size step the extracted z wiring and nothing yet of v, w and the inner nodes, the step finds no size: at vcm 0.52 of vdd the frequency at ss_hot falls to 0.696 MHz, under the 0.7 MHz limit, and from 0.53 to 0.55 no buffer keeps its threshold above 0.80 at tt (0.799). C and the buffer must be sized again with the extracted wiring before the file can replace the estimate. tests/test_wiring.py holds the step against values computed by hand from small netlists in the extractor's format, and each refusal.

``make wiring`` renews designs/mso3_wiring.toml by sizing, drawing and extracting the block again until the design choices recorded in the file stop changing, and it fails if they still change after four passes. CI writes the file from its own extraction and compares it with the committed one, which must hold the same design choices and every capacitance within 1 % or 0.5 fF, whichever is larger. The extraction is deterministic for a given layout and the file rounds its values to 0.01 fF, while a 1 % change of the z wiring (about 1.1 pF beside about 7 pF of C) moves the predicted frequency by about 0.15 %, far inside the 2 % aim. The tolerance therefore fails only a layout that changed without the file being renewed.

5. Ring figures
===============

``python -m draftsizer.measure`` reads a ring bench's waveforms and prints the figures of the specification. Its cases and its comparison with ngspice's meas and fourier on one ring at tt are given in draftsizer.measure: figures of the ring benches, sections 1 and 2.
