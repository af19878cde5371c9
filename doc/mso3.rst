================
mso3 datasheet
================

1. Design
=========

mso3 is a three-phase oscillator of three VD-DIBA low-pass stages at 1 MHz on SKY130 at 1.8 V. Each stage's gain k = 1 + R1/R2 is set by a res_xhigh_po string, and its amplitude is held by a loop that shunts part of R1. R1 is split into R1a from v to m and R1b from m to vcm, and a control device across R1b in every stage takes one control voltage vc from the loop's integrator. With vc at vss the device is off and the gain is at its largest, so the ring starts fast. As vc rises the device pulls R1/R2 down until the ring sits at its threshold (R1/R2)th.

This datasheet gives the R1a and R1b counts and the control device (section 2), the resistor values that silicon will have and ngspice does not apply (section 3), the wiring of the drawn cells that the size step counts (section 4), the MiM count and OTA current that centre the frequency between its limits (section 5), the amplitude loop, mso3_agc, with the core that holds the ring and its loop, mso3_core (section 7), and the bias, vcm and enable block, mso3_bias, with the whole block, mso3 (sections 8 and 9). Every cell of sections 7 to 9 exists at schematic level only, and no layout of mso3_agc, mso3_core, mso3_bias or mso3 exists yet.

2. Control range
================

The size step (``python -m draftsizer size``, run by ``make``) picks the control device and the R1a and R1b counts of the design's R1 (12 units, with R2 of 8 units from designs/mso3.toml). It keeps the choice of least area that holds four conditions at tt, ss_hot, ff_cold and ss, -40 C, 1.62 V (ss_cold), each with every res_xhigh_po at its simulated and at its silicon value (section 3):

- the largest gain, 1 + (R1a + R1b)/R2 with vc at vss, exceeds the threshold gain 1 + (R1/R2)th by at least 10 %;
- the smallest R1/R2, with vc at vdd - 0.1 V where the integrator ends, lies more than three sigma of its stage-to-stage spread under the threshold;
- vc meets the threshold at least 100 mV under that limit;
- the ratio with R2 and R1a + R1b swapped lies at least 0.1 under the threshold.

Where several choices have the same area, the largest R1a is kept, since the device then carries less of R1 at the operating point and its mismatch moves the ratio least. Where no choice holds, the step exits non-zero with the reasons of the nearest one.

The candidates are the native nfet_03v3_nvt with its body at vss, drawn as fingers of L 0.5 or 0.9 um (the kit models it for L of 0.5 to 0.908 um only), and nfet_01v8_lvt with its body tied to its source in its own isolated p-well, at L 0.5 or 1 um, each in 2 to 16 fingers of W 2 um. The area counts the device row, its tap ring and its share of the well rules: the lvt device pays for its deep n-well, its n-well ring and half the 6.3 um deep n-well spacing, the native device only for its thick-oxide diffusion's spacing to the tap. The threshold at each point is the size step's prediction from the sized OTA's and buffer's own small-signal runs (doc/buffer.rst). The device's conductance comes from a DC sweep of vc of one finger with its source at vcm, and R1/R2 from that conductance with the unit resistance of the point. The spread is the standard deviation of R1/R2 over 40 stages of one mismatch run (seed 16) with vc at its limit, device and resistor segments both drawn.

The choice is two fingers of nfet_03v3_nvt W 2 um L 0.5 um a stage with its body at vss, 22 um2 a stage, and R1a of 6 and R1b of 6 units. The least lvt choice that holds at nominal values takes 172 um2 (two fingers of L 0.5 um with R1a of 2 units). The figures of the choice are given in the following table, from ``make`` on designs/mso3.toml with designs/mso3_wiring.toml, at vcm = 0.55 of vdd.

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
     - 0.8156
     - 37.7
     - 0.7673
     - 0.0097
     - 5.0
     - 1.080
     - 620
     - -0.469
   * - tt
     - silicon
     - 0.8155
     - 37.7
     - 0.7674
     - 0.0097
     - 5.0
     - 1.081
     - 619
     - -0.466
   * - ss_hot
     - simulated
     - 0.8285
     - 36.7
     - 0.7720
     - 0.0097
     - 5.8
     - 0.962
     - 558
     - -0.519
   * - ss_hot
     - silicon
     - 0.8262
     - 36.9
     - 0.7755
     - 0.0097
     - 5.2
     - 0.990
     - 530
     - -0.421
   * - ff_cold
     - simulated
     - 0.8047
     - 38.5
     - 0.7625
     - 0.0095
     - 4.4
     - 1.192
     - 688
     - -0.477
   * - ff_cold
     - silicon
     - 0.8075
     - 38.3
     - 0.7609
     - 0.0100
     - 4.7
     - 1.173
     - 707
     - -0.603
   * - ss_cold
     - simulated
     - 0.8352
     - 36.2
     - 0.7637
     - 0.0097
     - 7.4
     - 1.020
     - 500
     - -1.102
   * - ss_cold
     - silicon
     - 0.8383
     - 36.0
     - 0.7617
     - 0.0097
     - 7.9
     - 1.007
     - 513
     - -1.280

The swapped ratio is 8/12 = 0.667 at every point, 0.138 or more under the threshold. The binding condition is the smallest ratio, 4.4 sigma under the threshold at ff_cold with simulated resistors. R1a alone gives 0.75, so with three sigma of spread this choice serves no threshold under about 0.79. The thresholds above count the drawn cells' wiring from designs/mso3_wiring.toml (section 4). The ring on the extracted mso3_ota, mso3_buf and mso3_cap (``make ring-extracted``, tables in doc/ring_extracted.rst) reads small-signal thresholds of 0.800, 0.819, 0.780 and 0.826 at the four points. At ff_cold the choice's smallest ratio of 0.7625 lies 0.018 under 0.780, 1.8 sigma, so the range holds 3 sigma at the size step's thresholds at the regulated amplitude but not at the extracted ring's small-signal one. This is listed as miss:control_range_extracted. That small-signal threshold also lies under the 0.80 edge, which the size step holds at the regulated amplitude (0.8047 at ff_cold), listed as miss:threshold_edge_extracted. At the thresholds above, R1a of 4 units also holds with two fingers of the same device before its mismatch run, which was not run for that split.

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
     - 0.8156
     - 0.8155
     - 0.943
     - 0.945
   * - ss_hot
     - 0.8285
     - 0.8262
     - 0.743
     - 0.795
   * - ff_cold
     - 0.8047
     - 0.8075
     - 1.223
     - 1.148
   * - ss_cold
     - 0.8352
     - 0.8383
     - 0.831
     - 0.762

In silicon the OTA's degeneration falls with temperature, which cancels part of the transconductance's own slope, so the spread narrows at the sign-off corners (section 5). At ss_cold it moves the other way, and the predicted frequency falls to 0.762 MHz, 8.8 % above the 0.7 MHz limit with the drawn cells' wiring counted.

The silicon predictions were compared with the transistor-level ring at the four points, outside CI: ``make ring-silicon`` runs the ring study with every res_xhigh_po of the cells and the bench's R1 and R2 at their silicon values, against the tool's small-signal figures from the size step's silicon runs of the OTA and the buffer (tables in doc/ring_silicon.rst). The ring's threshold lies within 0.005 of the tool's and its small-signal frequency within 1.24 % at every point. The figures are given in the following table beside the same study with simulated resistors (doc/ring_tables.rst, from CI).

.. list-table::
   :header-rows: 1

   * - Point
     - Tool (R1/R2)th simulated / silicon
     - Ring (R1/R2)th simulated / silicon
     - Tool small-signal (kHz) simulated / silicon
     - Ring small-signal (kHz) simulated / silicon
   * - tt
     - 0.804 / 0.804
     - 0.807 / 0.807
     - 1143.2 / 1146.0
     - 1130.1 / 1132.8
   * - ss_hot
     - 0.821 / 0.819
     - 0.826 / 0.823
     - 874.5 / 943.1
     - 865.7 / 933.0
   * - ff_cold
     - 0.786 / 0.790
     - 0.788 / 0.792
     - 1543.8 / 1429.7
     - 1523.5 / 1412.0
   * - ss_cold
     - 0.823 / 0.827
     - 0.828 / 0.832
     - 989.8 / 898.7
     - 981.1 / 891.2

The ring study's tool column counts no wiring and takes the small-signal transconductance, so its figures lie above the size step's, which count the drawn cells' wiring and the transconductance at the regulated amplitude. The silicon resistors move the ring's small-signal frequency by +7.8 % at ss_hot and -9.2 % at ss_cold, and the tool's by +7.8 % and -9.2 %. At ss_cold with silicon resistors the loop-less ring grows to 1208 mVpp and clips, its frequency there lies 22.8 % under the tool's (miss:ring_large_frequency_silicon), and its large start stays in the clipped mode (miss:ring_large_start_silicon).

4. Wiring of the drawn cells
============================

``python -m draftsizer wiring`` reads signoff's extracted netlists of mso3_cap, mso3_res, mso3_ota and mso3_buf and writes the capacitance that the extraction adds at each stage node, with the cell and net that each part came from, the cells' inner nodes, and the design choices that the cells were drawn from. A coupling between two nets of one node, such as the OTA's output and its inverting input, is no load. Every other extracted capacitor is counted to ground, except the couplings between the z nodes of mso3_cap, which load a node of a balanced ring by 1.5 times each coupling (3 Cc a node for equal pairs). A missing cell, a net not found or a line that the reader does not take stops the step with the file and line, and nothing is written.

The committed designs/mso3_wiring.toml is written by this step from signoff's extraction of the default design (``make wiring``, below), and the size step reads it. It counts the wiring beside C at z, with mso3_cap's share scaled from the MiM count that the file was extracted with to the count it tries, the OTA's own output wiring at z, the wiring at v and w in the buffer's model, the buffer's inner node xa at its output stage's gate, and the OTA's mirror node d1 in its mirror pole. The OTA's and buffer's own AC runs carry every inner node's wiring as a capacitor to vss inside the subcircuit, whose nets keep their schematic names after extraction, and the buffer's run drives w's wiring with its load. The extracted values are given in the following table, from ``make wiring`` on the default design.

.. list-table::
   :header-rows: 1

   * - Node
     - Stage 1 (fF)
     - Stage 2 (fF)
     - Stage 3 (fF)
     - Parts
   * - z
     - 778.6
     - 779.3
     - 787.9
     - mso3_cap 267 to 276 to ground and 444 to 447 to the other phases, mso3_ota 42.1, mso3_buf 23.6
   * - v
     - 55.7
     - 56.0
     - 55.3
     - mso3_res 31.7 to 32.4, mso3_buf 23.6
   * - w
     - 101.0
     - 101.4
     - 101.1
     - mso3_buf 77.3, the next mso3_ota's input 19.7, mso3_res 4.0 to 4.4
   * - m
     - 24.5
     - 30.9
     - 30.6
     - mso3_res

The buffer's inner node xa takes 78.0 fF and its mirror node xb 66.8 fF, and the OTA's mirror node d1 47.1 fF. The couplings between the z tracks of mso3_cap are most of the z wiring. tests/test_wiring.py holds the step against values that the test sums from the capacitors of small netlists written in the extractor's format, and each refusal. tests/test_centring.py holds the reader of the file and the capacitors that the AC runs carry.

The size step also checks that its choices are those that the file was extracted from: the MiM count and unit, vcm, the R1a, R1b and R2 counts, and the OTA's and buffer's lengths and finger counts, all recorded in the file's [choices]. Where one differs it prints a line ``wiring: miss:`` with both values and records them in design.json under wiring_choices. tests/test_centring.py fails the build where the default design's list is not empty.

``make wiring`` renews designs/mso3_wiring.toml by sizing, drawing and extracting the block again until the design choices recorded in the file stop changing, and it fails if they still change after four passes. Each size picks the cheapest choice under the last pass's wiring, whose own wiring can then take it back over an edge, so the OTA, buffer and vcm searches keep the file's choices first while they still meet every window, and the buffer aims its threshold 0.01 above the 0.80 edge. From a file extracted from the earlier design (24 MiM units), the choices settled after five passes over two runs of ``make wiring``, between which the OTA and buffer rounds of the size step were made to keep their last sizes, and one more pass repeated them after the buffer's tail rows were redrawn. CI writes the file from its own extraction and compares it with the committed one, which must hold the same design choices and every capacitance within 1 % or 0.5 fF, whichever is larger. The extraction is deterministic for a given layout and the file rounds its values to 0.01 fF, while a 1 % change of the z wiring (about 0.74 pF beside 4.7 pF of C) moves the predicted frequency by about 0.15 %, far inside the 2 % aim. The tolerance therefore fails only a layout that changed without the file being renewed.

5. Frequency centring
=====================

The size step chooses the MiM count a stage, from 16 to 32 units (designs/mso3.toml, even counts only, so that three stages place point-symmetric), together with the OTA. Among the OTA sizes and counts that meet every other window, it keeps those whose predicted frequencies at the regulated amplitude keep margins to 0.7 and 1.3 MHz that are equal within 1 %, and of those the one of least supply current, then fewest units. The OTA's tail takes 2 to 4 uA in steps of 0.5 uA (8 to 16 fingers against a 4-finger reference), which gives the search a step fine enough to balance the margins. The search predicts from the device tables, and the OTA's and buffer's own runs then move the frequency by a few percent, so the step repeats the search with each corner's ratio of the run-based prediction to the search's, up to four rounds, and keeps the most nearly balanced round. Where the margins differ by more than 1 % or the equal margin lies below 3 %, the step prints the shortfall with the spread's parts and records it in design.json.

The choice is 16 units (4.72 pF a stage at tt) with an OTA of 2 uA a tail. Its margins are given in the following table, from ``make`` on designs/mso3.toml with designs/mso3_wiring.toml, with the predicted frequencies at ss_hot and ff_cold, simulated and with every res_xhigh_po at its silicon value.

.. list-table::
   :header-rows: 1

   * - Resistors
     - Frequency at ss_hot (MHz)
     - Frequency at ff_cold (MHz)
     - Margin to 0.7 MHz (%)
     - Margin to 1.3 MHz (%)
     - Spread
   * - simulated
     - 0.743
     - 1.223
     - 6.15
     - 5.90
     - 1.646
   * - silicon
     - 0.795
     - 1.148
     - 13.53
     - 11.69
     - 1.445

The row allows a spread of 1.3/0.7 = 1.857. From ss_hot to ff_cold the step sees the resistor unit fall by 1.349 times, the MiM unit by 1.293 times and the OTA's large-signal transconductance rise by 1.339 times. With silicon resistors the degeneration's temperature slope takes part of the spread away, and both margins grow. The silicon margins are printed beside the simulated ones but are not balanced, since ngspice cannot apply them. tests/test_centring.py recomputes both margins and the spread's resistor and capacitor parts from design.json's figures, and holds the balance window and the aim just inside and just past their edges.

The threshold's margins at the extracted level are given in the following table, from the same run, to the 0.80 edge and to 0.767, which is 0.1 above the swapped ratio of 8/12.

.. list-table::
   :header-rows: 1

   * - Point
     - (R1/R2)th
     - To 0.80
     - To 0.767
   * - tt
     - 0.8156
     - +0.016
     - +0.049
   * - ss_hot
     - 0.8285
     - +0.028
     - +0.062
   * - ff_cold
     - 0.8047
     - +0.005
     - +0.038

The margin at ff_cold lies under the 0.01 that the buffer search aims for, because the buffer was kept from the wiring file's choices at the edge. The ring on the extracted cells, with the tool counting the same wiring (``make ring-extracted``, out of CI, 3 min 21 s on eight cores), is given in doc/ring_extracted.rst. Its threshold lies within 0.009 of the tool's at the four points (0.000 to -0.009), against the 0.02 aim, and its small-signal frequency 1.46 to 2.28 % under the tool's, which misses the 2 % aim at tt (-2.00 %) and ff_cold (-2.28 %), listed as miss:ring_small_frequency_extracted. Before the size step counted the wiring, the same study read -6.5 to -8.6 %. The frequency at the reached amplitude lies within 1.4 to 4.5 % of the tool's at the four points, inside the 5 % aim. The large start at ss_cold still swings 1028 mVpp after 30 us, listed as miss:ring_large_start_extracted beside the same mode on the schematics (miss:ring_large_start).

6. Ring figures
===============

``python -m draftsizer.measure`` reads a ring bench's waveforms and prints the figures of the specification. Its cases and its comparison with ngspice's meas and fourier on one ring at tt are given in draftsizer.measure: figures of the ring benches, sections 1 and 2.

7. Amplitude loop
=================

mso3_agc holds the loop. A detector of three matched nfet_01v8_lvt devices on w1, w2 and w3 shares one tail with three replicas whose gates sit at vcm + a, vcm - a and vcm, taken from a res_xhigh_po string from vdd through vcm to vss. A pfet mirror carries the phases' current onto vc, where the replicas' current pulls against it, so vc rises while the phases swing more than the replicas' offsets stand for (Operation of the amplitude loop, architecture section 1.2). On vc hang the integrating MiM behind a res_xhigh_po zero resistor and a small ripple MiM across both (Design review of the architecture, finding DR-28). The control gates sit behind a gate filter, a res_xhigh_po resistor from vc into a MiM, which keeps most of the detector's current at three times the ring's frequency off the gates. mso3_core joins the three stages, mso3_cap, mso3_res and mso3_agc, with vcm, the bias currents and en as its ports. Both are written by ``python -m draftsizer netlist`` from the size step's record.

The start is built so that the core's enable does not kick the ring (architecture section 1.3). A replica control device at vcm, fed with the precharge current, sets a floor through a follower, and a copy of the follower lifts vc to that floor from a bounded current of two precharge fingers, so vc cannot pass the floor, which lies at least 50 mV under the threshold's vc. The precharge runs from the reference, so vc already sits at its floor when the core's enable rises, and no device holds vc, the follower's gate or the control gates while en is low: the hold of the follower's gate at vss drew 28 uA from vcm through the native replica device until the core's enable, and releasing it lifted vcm by 0.13 V within 5 ns, which was the kick of the second attempt. While en is low z1 is preset to a tap of the string about 40 mV above vcm and z2 and z3 to vcm. The core's enable now follows en by about 4.5 us (three 20 x 20 um gate capacitors in mso3_bias, section 8), by which time the phases have settled on their presets. The filter's lag would let the envelope grow too far past its target while the ring starts (DR-38), so a transmission gate shorts the filter's resistor from the core's enable until a timer ends: one precharge finger charges nfet gate capacitors, and two inverters release the gate.

The size step chooses the detector as the first candidate, from the shortest and narrowest device and the least tail current, whose regulated amplitude lies between 150 and 300 mVpp at the four points, whose tail keeps 50 mV over its saturation voltage at the 300 mVpp start-up swing at ss_cold, and whose mismatch moves the regulated amplitude by no more than 3 % (one sigma). The offsets a come from the design's amplitude target of 250 mVpp through the detector's law at tt, and the string's taps are the fewest units that hold a within 1 %. The integrator is the smallest MiM, then the fewest zero units, whose linear loop settles within 10 % of an amplitude error in 10 us with no more than 20 % overshoot at every point. The gate filter is the least MiM, then the fewest zero units, whose pole lies at a quarter of the lowest third harmonic of the ring's frequency among the eight points or under it. With the pole at a tenth (7.07 MOhm into 102 fF, 220 kHz, commits 46a0818 and 5d70da7), the loop with the filter kept a slow swing of the amplitude, 2.5 % over ten cycles in loop.sp at ss_cold (``make loop``) and 3.2 % in tuning.sp at ss_hot and 10 uA (``signoff run``), both at commit 5d70da7, so that neither run settled. The start check of DR-38 compares the envelope's further growth through the filter's lag, G dr tau (G the growth a unit of R1/R2, dr the start ratio's excess over the threshold, tau the filter's time constant), with ln(300 mVpp over the regulated amplitude) at every point, and a filter that fails it at any point is bypassed through the start. The timer is the fewest gate capacitors whose delay, estimated from the gate oxide's 8.3 fF/um^2 charged from the nfet's 0.5 V threshold to half the supply, lasts twice the start's growth from the preset to the regulated peak plus the integrator's own settling, at the lowest supply. The precharge takes the fewest replica fingers whose floor keeps the start gain 10 % over the threshold gain and stays 50 mV under the threshold's vc, and its bounded lift must exceed the detector's largest sink. A target outside 100 to 300 mVpp is refused, and a detector whose spread passes its budget is printed as a miss (tests/test_agc.py, tests/test_agc_loop.py and tests/test_agc_sizing.py).

The choice, from ``make`` on designs/mso3.toml at commit 859ed0c, is a detector of two fingers of nfet_01v8_lvt W 2 um L 1 um a device on a 0.5 uA tail, with a = 106.7 mV at tt; a string of 38 units above vcm and 28 below of 0.69 x 20 um, with taps at 5 and 3 units and the preset at 2 units (42.6 mV at tt); an integrator of 0.295 pF (12 um MiM) behind 4.67 MOhm (37 units of 0.69 x 40 um) with a ripple MiM of 9 fF (2 um); a gate filter of 5.55 MOhm (44 units, drawn as 18 segments of 97.775 um) into 53 fF (5 um), a pole at 540 kHz; a timer of two 20 x 20 um nfet gates, 10.6, 8.2, 13.0 and 8.2 us at tt, ss_hot, ff_cold and ss_cold against the 7.8 us that the start needs; and a precharge of 0.25 uA into one replica finger with a lift of 0.5 uA. The detector's current spreads by 5.95 % (2.30 mV at its gate), which moves the regulated amplitude by 2.62 % (one sigma). The tail keeps 401 mV of headroom at ss_cold. The filter fails the start check at all eight points (G dr tau of 0.30 to 0.60 against rooms of 0.08 to 0.30), so it is bypassed. The size step's figures at each point are given in the following table: the regulated amplitude, the detector's gain, the envelope's growth in % a microsecond for 0.01 of R1/R2, the control device's slope, the product k g of the envelope's growth a volt of vc and the detector's current a unit of ln-amplitude, the settling and overshoot of the linear loop with the integrator alone, with the filter's pole and with the filter's capacitor on vc through the start, the precharge floor and the start gain it leaves over the threshold gain.

.. list-table::
   :header-rows: 1

   * - Point
     - Resistors
     - Amplitude (mVpp)
     - Gain (uA/V)
     - Growth (%/us)
     - Slope (1/V)
     - k g (A/(V s))
     - Alone (us, %)
     - Filtered (us, %)
     - Start (us, %)
     - Floor (V)
     - Start gain (%)
   * - tt
     - simulated
     - 249.8
     - 4.86
     - 2.55
     - -0.469
     - 0.725
     - 1.80, 13.8
     - 4.62, 61.0
     - 1.96, 34.8
     - 0.843
     - 31.0
   * - tt
     - silicon
     - 249.8
     - 4.86
     - 2.55
     - -0.466
     - 0.722
     - 1.82, 13.8
     - 4.62, 61.0
     - 1.98, 34.8
     - 0.843
     - 31.0
   * - ss_hot
     - simulated
     - 223.4
     - 4.05
     - 1.97
     - -0.519
     - 0.464
     - 2.72, 18.0
     - 4.60, 57.3
     - 2.86, 33.9
     - 0.719
     - 28.2
   * - ss_hot
     - silicon
     - 223.4
     - 4.05
     - 2.11
     - -0.421
     - 0.403
     - 3.04, 19.6
     - 5.06, 56.5
     - 3.20, 34.2
     - 0.719
     - 29.4
   * - ff_cold
     - simulated
     - 277.0
     - 5.69
     - 3.35
     - -0.477
     - 1.259
     - 0.30, 9.8
     - 4.36, 67.9
     - 1.28, 39.5
     - 0.983
     - 33.6
   * - ff_cold
     - silicon
     - 277.0
     - 5.69
     - 3.14
     - -0.603
     - 1.493
     - 0.26, 9.0
     - 4.08, 70.4
     - 1.14, 41.5
     - 0.983
     - 32.8
   * - ss_cold
     - simulated
     - 225.1
     - 5.63
     - 2.19
     - -1.102
     - 1.532
     - 0.24, 8.9
     - 4.02, 70.7
     - 1.12, 41.8
     - 0.868
     - 29.9
   * - ss_cold
     - silicon
     - 225.1
     - 5.63
     - 2.01
     - -1.280
     - 1.630
     - 0.24, 8.7
     - 4.64, 71.7
     - 1.08, 42.6
     - 0.868
     - 28.8

The product k g spreads 4.05 times over the eight points (0.403 to 1.630 A/(V s)), as in the second attempt, because neither the control device nor the detector was changed. With the filter's pole added, the linear loop settles in 4.0 to 5.1 us but with 57 to 72 % overshoot, past the loop's 20 % (miss:loop_filtered_settling); the transistor-level runs below settle at every point and sample.

The ripple at the control gates is computed from the device tables over one period at each point: the detector's current less the replicas' at f, 2f and 3f, without mismatch and as the worst of 20 fixed draws of the six devices' threshold spread (2.30 mV one sigma), carried through vc's network (the ripple MiM, the integrator's branch and the filter's branch) and the filter into the control gates, and through the control slope into R1/R2. The following table gives the worst draw's currents and the R1/R2 ripple of each harmonic, their sum, and the sum without mismatch.

.. list-table::
   :header-rows: 1

   * - Point
     - Resistors
     - Frequency (MHz)
     - I at f, 2f, 3f (nA)
     - R1/R2 at f
     - at 2f
     - at 3f
     - Sum
     - Without mismatch
   * - tt
     - simulated
     - 0.9431
     - 14.65, 6.00, 112.78
     - 0.00897
     - 0.00186
     - 0.02261
     - 0.03343
     - 0.02260
   * - tt
     - silicon
     - 0.9451
     - 14.65, 6.00, 112.78
     - 0.00888
     - 0.00184
     - 0.02238
     - 0.03311
     - 0.02238
   * - ss_hot
     - simulated
     - 0.7431
     - 12.31, 4.62, 72.00
     - 0.01031
     - 0.00202
     - 0.02073
     - 0.03306
     - 0.02072
   * - ss_hot
     - silicon
     - 0.7947
     - 12.31, 4.62, 72.00
     - 0.00788
     - 0.00153
     - 0.01564
     - 0.02506
     - 0.01563
   * - ff_cold
     - simulated
     - 1.2232
     - 17.07, 7.45, 166.58
     - 0.00831
     - 0.00178
     - 0.02508
     - 0.03517
     - 0.02508
   * - ff_cold
     - silicon
     - 1.1481
     - 17.07, 7.45, 166.58
     - 0.01116
     - 0.00241
     - 0.03420
     - 0.04778
     - 0.03420
   * - ss_cold
     - simulated
     - 0.8306
     - 17.03, 7.02, 120.61
     - 0.02747
     - 0.00583
     - 0.06538
     - 0.09868
     - 0.06534
   * - ss_cold
     - silicon
     - 0.7618
     - 17.03, 7.02, 120.61
     - 0.03442
     - 0.00739
     - 0.08340
     - 0.12521
     - 0.08335

The sum lies at 0.025 to 0.125, eight to forty times the 0.003 budget of architecture section 1.2, the largest at ss_cold with silicon resistors, where the control slope is steepest (miss:loop_ripple). The frequencies are the size step's, with the drawn cells' wiring, so they lie under the schematic's. By a first-order estimate on the size step's own network, a filter that met the budget at the 3f part alone would need its pole near 75 kHz, under the loop's own crossover at every point, and the part at f, which a pole attenuates three times less, comes from the detector's mismatch and remains. loop.sp's control gates carry far less than this network predicts (below), so the network leaves out most of what filters vc: the capacitance at vc, along the filter's resistor and at the control gates.

The phase-spacing budget of architecture section 1.1 takes each stage's own spread (one sigma): the OTA's gm over C at 0.730 %, from a mismatch run of its tail device and its degeneration string, the buffer's gain at 0.440 % from its own mismatch run, R1/R2 at 0.974 % from the resistor units, and the control device at 1.191 % of R1/R2, an estimate from the spread of the smallest ratio in the control range's mismatch run. Through each part's slope of the stage's phase at the ring's frequency, 20 fixed draws give a worst spacing error of 0.40 degrees, 2.49 times one sigma of 0.162 degrees, under the 2 degree budget; gm over C takes 97.2 % of it. CI's osc.sp samples move a spacing by up to 1.98 degrees from 120 (section 9), about five times the budget's figure, so the budget's parts leave most of the measured spread out. The ripple at f, common to the three stages but met by each at its own phase, is the likeliest part not counted (miss:spacing_budget_parts).

Two of the size step's figures are checked against a second calculation in tests/test_agc.py. The regulated amplitude follows from the square law: three square-law devices on a balanced three-phase set sum to 3 V0^2 + 1.5 A^2 at every instant, and the replicas to about 3 V0^2 + a1^2 + a2^2, so A = sqrt(2 (a1^2 + a2^2) / 3). With the string's offsets this gives 245.5, 221.0, 270.1 and 221.0 mVpp at tt, ss_hot, ff_cold and ss_cold against the tool's 249.8, 223.4, 277.0 and 225.1 mVpp, held within 5 %. The linear loop's settling is compared with ngspice running the same loop as behavioural sources and the chosen R and C: 1.795 us with 13.8 % overshoot at tt and 2.715 us with 18.0 % at ss_hot, against the tool's 1.800 and 2.720 us with the same overshoots, held within 5 %. A hand case of the loop's second-order form (k g = 0.75 A/(V s), 1 pF, 2 MOhm) gives 866 krad/s, a damping of 0.866 and a zero at 500 krad/s, which the tool reproduces to 0.1 %.

The third attempt's figures have their own checks in tests/test_agc_loop.py and tests/test_agc_sizing.py. Three exponential devices on a balanced set leave 2 I3(a)/I0(a) of their mean current at 3f, a = A/(n UT): 54 % at a 125 mV peak, 27 C and n = 1.3, which the ripple calculation reproduces to 1 %, and a square law leaves none. The control-gate voltage a unit of current into vc is held against its closed form, the R1/R2 ripple against the sum of its harmonics, the start check against G dr tau by hand, and the gate spectrum reader of loop.sp against sines of known amplitude. The timer's estimate is held within a third of a transient run of the timer alone (one 20 x 20 um gate): 5.31 us estimated against 4.39 us simulated at tt, and 4.12 us against 4.24 us at ss_hot. The envelope's growth slope is held against a hand calculation for an ideal stage (gm/2C) and against the roots of the ring's characteristic polynomial, the control slope against a linear conductance by hand, and the detector's gain against an exponential law through the Bessel function I1, each within 2 %.

benches/loop.sp runs mso3_core with vcm and the seven bias currents of 1 uA from the bench, en rising at 2 us and the run ending at 53 us, 0.1 pF on each phase, and draftsizer.measure as its post script. Its runs, from every node at 0 V and on commit 27d632c, are given in the following tables, generated by ``make loop-doc`` from ``make loop`` (``signoff sim signoff/mso3.toml loop --schematic`` at tt, ss_hot, ff_cold, ss at -40 C and 1.62 V, and over 20 mismatch samples at tt) and ``make loop-silicon`` (the same deck with every res_xhigh_po at its silicon value, through ``python -m draftsizer loop --silicon``, since a deck parameter cannot replace the kit's sheet parameter that holds the mismatch term under signoff). The runs were made on eight cores with up to twelve runs at once, so the run times in the last line are those of a loaded machine.

.. include:: loop_tables.rst

The frequency at the regulated amplitude lies 0.35 to 1.24 % under the tool's at the four points with both resistor values, and the amplitude within -1.77 to +2.22 % of the tool's. At ff_cold the schematic runs at 1.4245 MHz (1.3390 MHz with silicon resistors), over the 1.3 MHz limit, as the tool predicts for the schematic (1.4294 MHz): the schematic has none of the drawn cells' wiring, with which the size step centres the frequency (section 5, 1.223 MHz at ff_cold). This stays listed (miss:loop_frequency_ff_cold) until the loop runs on the extracted block.

The ring settles within 10 % of its amplitude 0.9 to 2.9 us after en at the four points with both resistor values and within 3.2 us over the samples, inside both the 20 us aim and the 30 us row. The filter is shorted by its timer for the first 8 to 13 us, so the loop settles as the integrator alone, and the filter's pole then joins it without a visible step. With the pole at a tenth of the third harmonic (commit 5d70da7) loop.sp at ss_cold did not settle: the swing moved by 2.5 % over the last ten cycles.

The start-up peak, the widest swing of any phase from en to the end of the run, is 260.8 to 321.9 mVpp at the four points with both resistor values and 272.8 to 346.1 mVpp over the samples, against 302.0 to 347.0 mVpp in the second attempt, and still passes the 300 mVpp at which the size step holds the OTA's and buffer's headroom at ff_cold (321.9 and 315.6 mVpp) and in 8 of the samples (miss:loop_startup_peak). loop.sp takes vcm and the bias from the bench, so it shows the loop's own start without the enable's sequence of mso3_bias (section 9).

THD is 0.26 to 0.78 % at the four points with both resistor values, against 0.95 to 3.131 % in the second attempt, where ss_cold passed the 3 % row (3.695 % with silicon resistors). The detector is the second attempt's, and its current at three times the ring's frequency is unchanged: vc still carries 64.4 mV of it at tt (70.0 mV at ss_cold). The gate filter takes it down to 3.05 and 2.55 mV at the control gates, which move R1/R2 by 0.0014 and 0.0028 (``make loop-gates``, the gates' amplitude at f, 2f and 3f over the last 20 us through the control slope), under the 0.003 budget of architecture section 1.2 without mismatch, where the size step's network predicts 0.0226 and 0.0653 (section 7's ripple table). The two earlier attempts are recorded in signoff/pending: a gate filter of 1.01 MOhm into 0.52 pF without a bypass, which gave 0.26 to 0.77 % THD but start-up peaks of 485 to 584 mVpp, and a detector near the square law, which needed 16 uA and spread the regulated amplitude by 3.55 % against the 3 % budget. The bypass of the third attempt keeps the filter's lag out of the start, and its slower pole (540 kHz) out of the settling.

Over the 20 samples at tt the phase spacing lies between 118.28 and 122.58 degrees, the amplitude mismatch reaches 3.87 % and THD 1.79 %, all within their rows, against 115.61 degrees, 6.03 % and 5.80 % in the second attempt. The control gates' ripple over the samples is 0.0030 to 0.0136 of R1/R2, of which the part at f, from the detector's mismatch, is at most 0.0109 (23 mV at f), so with mismatch the ripple passes the 0.003 budget, as the size step's figure says it would, while every row holds. The supply current is 100.9 to 104.7 uA at every point and sample with the bench's bias, against the 250 uA row; the bias block's own current is not in it.

The case of the ring study that starts inside the clipped mode (benches/clipped.sp, ``make clipped`` on commit 859ed0c) runs the loop-less ring at the size step's vcm with R1/R2 at each point's smallest ratio, the control devices fully on, and z1 started 0.6 V over vcm, which swings the phases by about 1 V in the first microsecond. The swing from 30 us to 40 us is given below over 20 samples at each point.

.. list-table::
   :header-rows: 1

   * - Point
     - Smallest R1/R2
     - Samples in the clipped mode
     - End swing of the others (mVpp)
   * - tt
     - 0.7673
     - none
     - 3.6 to 35.1
   * - ss_hot
     - 0.7720
     - none
     - 4.1 to 21.8
   * - ff_cold
     - 0.7625
     - none
     - 4.8 to 112.8
   * - ss_cold
     - 0.7637
     - samples 3 and 8, 980 and 1064 mVpp
     - 1.0 to 7.6

At ss_cold the mode outlives the smallest ratio in 2 of 20 samples, so the control range does not end the mode everywhere it can be reached. The second shunt near the top of vc that architecture section 1.3 proposes is not built, and the lowest ratio at which the mode survives was not swept, so the 0.05 margin is not shown (miss:clipped_mode_range). The crossings were not run. The start no longer reaches the mode in CI's 20 samples or the review's twelve (section 9). DR-43 found the mode at the loop's smallest ratio in 8 of 11 runs with signoff's samples 1 to 3, from a scratch configuration of ring.sp; here sample 3 stays in it at ss_cold, and samples 1 and 2 decay at every point.

With every phase held 0.3 V over vcm, mso3_agc drives vc to within 0.2 mV of vdd at ss_hot and ss_cold (tests/test_agc.py), so the integrator reaches the vdd - 0.1 V that the control range check allows it. vc at 53 us is one instant of a node that carries the detector's ripple, so it is read only as lying between the precharge floor and 0.1 V under vdd: 0.934 to 1.284 V at the four points, and at most 1.325 V (ff_cold), 0.66 V under its vdd of 1.98 V over the whole run.


8. Bias, vcm and enable
=======================

mso3_bias feeds the core from the four pins of the block. The ibias pin sinks the external reference current into a diode of five nfet_01v8 fingers (W 2 um, L 2 um), and one finger of the same device under each OTA mirrors a fifth of it through an lvt pfet turn-around into that OTA's bias input, so that only the OTA tails follow ibias. A self-biased reference feeds the buffers, the detector of the loop, the vcm buffer and the enable delay with one lvt pfet share each. It is a K = 8 to 1 pair of nfet_01v8 (W 4 um, L 2 um a finger) in weak inversion with res_generic_nd under the wide side, so its current follows n Vt ln K / R with a resistor whose positive coefficient (+1.42e-3/K) cancels part of Vt's (Design review of the architecture, finding DR-29). A long pfet pulls a start-up node up until the running reference's gate line pulls it down, and while that node is high an nfet drives current from the pfet gate line into the nfet gate line. vcm comes from a string of res_xhigh_po units from vdda to a foot switch that en opens, through a two-stage buffer whose lvt pfet output sources whatever the stage strings draw. The enable logic, the ibias shunt and the supply header use standard-Vt devices only.

In power-down one standard-Vt pfet header cuts vdda, the supply of the core and of every branch of mso3_bias but its enable logic, so no lvt pfet has its source at vdd while its drain is pulled low (DR-31). The ibias diode is shunted to vss, vcm is pulled to vss, and the core's enable is held low. When en rises, the header restores vdda, the reference and vcm settle, and one reference share charges three 20 x 20 um nfet gate capacitors behind two inverters. The core's enable (enc) rises once they pass the inverter's threshold, about 4.5 us after en, which gives z1 time to settle on the loop's preset tap, and the phases with it, before the ring is released. One capacitor (1.7 us) left the phases swinging by 552 to 884 mVpp in the half microsecond before the core's enable at the three corners (osc.sp at commit 46a0818), and three leave 0.5 to 1.1 mVpp (section 9). The pins of mso3 are given in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.8 V nominal
   * - vss
     - supply
     - ground and substrate
   * - ibias
     - input
     - reference current, 5 uA nominal, sunk into a diode-connected nfet; shunted to vss with en low
   * - en
     - input
     - 1.8 V logic, high runs the oscillator, low powers it down
   * - p1, p2, p3
     - output
     - phase outputs, the w nodes of stages 1 to 3

The size step chooses the reference resistor as the res_generic_nd count, in units of 0.5 x 30 um, whose current at tt lies nearest the design's 1 uA reference, from runs of the reference alone from a supply ramp, so that each run must start up by itself. It takes 12 units, 0.956 uA at tt. The header takes the fewest fingers of pfet_01v8 W 5 um L 0.35 um that drop no more than 10 mV at 250 uA at ss_cold: 48 fingers of 1894 Ohm each. At L 0.15 um a pfet_01v8 leaks 31.6 nA a micrometre at ff, 85 C, 1.98 V, and at 0.35 um 0.0004 nA (operating points of one device, run on an uncommitted deck while commit 4b7f2fb was written), so the header and the logic use 0.35 um. The vcm string is the shortest of 16 to 40 units that meets the size step's vcm fraction within 0.0025 of vdd: 11 units below and 9 above, 0.55 of vdda. The vcm buffer has an nfet_01v8 pair of two fingers (W 2 um, L 1 um) on a 2 uA tail, an lvt pfet output of four fingers (W 4 um, L 1 um) over a 24 uA sink, and a Miller MiM of 22 um (about 1 pF) behind three res_xhigh_po units.

The reference current at every corner and crossing is given in the following table, from the size step's runs of the reference alone (``make``).

.. list-table::
   :header-rows: 1

   * - Point
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors
     - Reference (uA)
     - Against tt (%)
   * - tt
     - tt
     - 1.80
     - 27
     - typical
     - 0.956
     - 0.0
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
     - 0.996
     - +4.3
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
     - 0.898
     - -6.0
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
     - 0.817
     - -14.5
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - low
     - 1.042
     - +9.0
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low
     - 1.076
     - +12.6
   * - sf_cold
     - sf
     - 1.80
     - -40
     - typical
     - 0.845
     - -11.5
   * - sf_hot
     - sf
     - 1.80
     - 85
     - typical
     - 1.023
     - +7.1
   * - fs_cold
     - fs
     - 1.80
     - -40
     - typical
     - 0.868
     - -9.2
   * - fs_hot
     - fs
     - 1.80
     - 85
     - typical
     - 1.050
     - +9.9
   * - ss_hot_low_rc
     - ss
     - 1.62
     - 85
     - low
     - 1.232
     - +28.9
   * - ff_cold_high_rc
     - ff
     - 1.98
     - -40
     - high
     - 0.726
     - -24.0
   * - tt_cold
     - tt
     - 1.80
     - -40
     - typical
     - 0.857
     - -10.3
   * - tt_hot
     - tt
     - 1.80
     - 85
     - typical
     - 1.034
     - +8.2

At tt the reference moves by -10.3 to +8.2 % from -40 to 85 C, inside the 15 % that the plan asks of it (Supply budgets, architecture section 5.1). The resistor corners add their own 10 %, so the passives at the opposite extreme of the transistors give the largest spread, -24.0 % at ff, -40 C with high resistors and +28.9 % at ss, 85 C with low resistors, as the plan's first-order figures foresaw (0.69 to 1.37 of typical). The first-order figure for the chosen reference is n Vt ln 8 / R = 0.900 uA at tt with n = 1.4 and R = 83.6 kOhm from the kit's sheet and width trim, 6 % under the simulated 0.956 uA, which tests/test_bias.py holds within 15 %.

The buffers run from this reference in the block, so the size step runs them again at the reference's own current of each corner and prints the ring's small-signal threshold and frequency with the drawn cells' wiring at that current beside those at the design's 1 uA (``make``; design.json, at_reference), with a shortfall line where such a threshold leaves the 0.80 to 1.15 window at tt, ss_hot or ff_cold. They are given in the following table. Its choices, the centring, the control range and the loop, still take the figures at 1 uA (build:mso3_bias).

.. list-table::
   :header-rows: 1

   * - Point
     - Reference (uA)
     - (R1/R2)th at 1 uA
     - (R1/R2)th at the reference's current
     - Frequency at 1 uA (MHz)
     - Frequency at the reference's current (MHz)
   * - tt
     - 0.956
     - 0.8156
     - 0.8138
     - 0.943
     - 0.941
   * - ss_hot
     - 0.996
     - 0.8285
     - 0.8284
     - 0.743
     - 0.743
   * - ff_cold
     - 0.898
     - 0.8047
     - 0.8005
     - 1.223
     - 1.218
   * - ss_cold
     - 0.817
     - 0.8352
     - 0.8279
     - 0.831
     - 0.825

At ff_cold the threshold falls by 0.0042 to 0.8005, 0.0005 over the 0.80 edge, and the frequency by 0.4 %; ss_cold, at 0.817 uA, loses 0.0073 and 0.7 %. tests/test_reference.py holds the buffer's bandwidth at each corner between the current's ratio to 1 uA and 1, which a current passed the wrong way or doubled would leave.

``make block`` (``python -m draftsizer block``, part of ``make signoff`` and so of CI) runs the whole mso3 schematic at its operating point at every corner and crossing, with en high at 5 uA of ibias, once more at 10 uA at ss_hot, and with en low. An operating point whose supply, vcm or current is not physical is refused and the next of five starting guesses is tried, since ngspice's gmin stepping can end on a wrong branch: at fs_cold the first and the third end with vdda over the supply and vcm under vss on the schematics with the long units, and the fourth, the reference's nodeset alone, gives the point. Its figures are given in the following table (``make block`` in the clean-clone CI run of commit de8ad69).

.. list-table::
   :header-rows: 1

   * - Point
     - Supply, en high (uA)
     - vdda (V)
     - vcm (V)
     - Supply, en low (nA)
     - ibias pin, en low (mV)
   * - tt
     - 140.62
     - 1.796
     - 0.988
     - 0.09
     - 8.07
   * - ss_hot
     - 143.85
     - 1.615
     - 0.888
     - 0.09
     - 12.34
   * - ff_cold
     - 135.67
     - 1.977
     - 1.088
     - 0.11
     - 5.09
   * - ss_cold
     - 119.69
     - 1.615
     - 0.889
     - 0.08
     - 7.51
   * - ff_hot_low
     - 151.28
     - 1.615
     - 0.889
     - 0.10
     - 10.14
   * - ff_hot
     - 158.81
     - 1.976
     - 1.087
     - 0.12
     - 8.34
   * - sf_cold
     - 126.34
     - 1.796
     - 0.988
     - 0.09
     - 5.80
   * - sf_hot
     - 149.90
     - 1.795
     - 0.988
     - 0.11
     - 9.54
   * - fs_cold
     - 128.58
     - 1.797
     - 0.988
     - 0.09
     - 6.33
   * - fs_hot
     - 152.75
     - 1.796
     - 0.988
     - 0.11
     - 10.42
   * - ss_hot_low_rc
     - 173.25
     - 1.613
     - 0.888
     - 0.09
     - 12.34
   * - ff_cold_high_rc
     - 113.72
     - 1.977
     - 1.088
     - 0.11
     - 5.09

The supply's worst point is ss, 85 C with low resistors, 173.25 uA, where the reference runs 29 % over typical, and 10 uA of ibias at ss_hot draws 161.64 uA. Both lie under the 250 uA row; a budget over it stops the step (tests/test_bias.py). The header drops 3 to 7 mV. The off-state leakage at ff, 85 C, 1.98 V is 0.12 nA against the 100 nA row, and the ibias pin stays at 5 to 12 mV with en low. The operating points agree with osc.sp's transient supply current, which averages over the ring's last ten cycles: the operating point's 135.67, 143.85 and 119.69 uA at ff_cold, ss_hot and ss, -40 C, 1.62 V against osc.sp's 135.53, 143.90 and 119.75 uA (``make crossings``, section 11), within 0.1 %.

Two earlier vcm buffers failed in osc.sp, and the chosen one follows from both. A one-stage follower of 4 uA let the block settle with every phase near vss: its operating point put vcm at 0.12 V at nine of the twelve points, since the three stage strings draw about 30 uA from vcm when the phases sit low and the buffers, whose inputs then lie below their range, keep them there; osc.sp at ss_hot ended with no oscillation. A two-stage buffer whose output sank only 4 uA broke the other way: with the phases 0.2 V over vcm at the release, the strings pushed vcm up to 1.12 V, and the block settled into an in-phase oscillation of all three phases at 0.77 MHz and 1.49 Vpp. A sink of 24 uA holds vcm within 1 mV of its string in both directions.

9. The whole block on its schematic
===================================

mso3 joins mso3_core and mso3_bias with the pins of section 8 and nothing else. benches/osc.sp runs it from every node at 0 V with en low, raises en at 2 us and runs to 53 us with a 10 ns step limit and KLU's solver (section 10), with 5 uA into ibias from a supply of its own and 0.1 pF on each phase; draftsizer.measure is its post script. benches/tuning.sp runs the same at 2.5 and 10 uA, and draftsizer.tuning reads both waveforms with osc.sp's 5 uA run of the same corner and prints bias_span. benches/powerdown.sp runs en high from 0.1 to 20.1 us, lets it fall over 1 us and averages the current from vdd over the last 10 us, from 20 us after the fall. signoff/mso3.toml names the three benches, so CI's ``signoff run`` judges every row on the schematic at tt, ss_hot and ff_cold and over the 20 samples.

The detector's replica string, the integrator's zero resistor and the vcm string are drawn as few long units since commit fde2771 (section 10), and the loop's third attempt added devices to mso3_agc (section 7), so the mismatch samples draw other values than in the runs of earlier commits. The tables are generated by ``make osc-doc`` from ``signoff run signoff/mso3.toml`` on commit 859ed0c (tt, ss_hot, ff_cold and the 20 samples), and from ``make osc-cold`` (ss, -40 C, 1.62 V) and ``make osc-silicon`` (the same deck with every res_xhigh_po at its silicon value) on the same checkout, whose docs alone differed.

.. include:: osc_tables.rst

The frequency lies -0.54 to +3.40 % from the tool's at the regulated amplitude, the largest at ff_cold, and the amplitude within -1.99 to +2.17 % of the tool's. The tool's figures in the table take the design's 1 uA reference in the buffers, where osc.sp runs them at the reference's own current (0.898 uA at ff_cold); with the wiring, that current lowers the tool's small-signal frequency by 0.4 % at ff_cold (section 8), far less than the +3.40 %. At ff_cold the schematic runs at 1.4780 MHz (1.3852 MHz with silicon resistors), over the 1.3 MHz row, as loop.sp did (section 7), since the schematic has none of the drawn cells' wiring with which the size step centres the frequency. THD lies between 0.31 and 0.94 % at the four points with both resistor values, against 0.99 to 2.98 % in the second attempt, the largest at ff_cold. The start-up, from en to the last cycle outside 10 % of the final amplitude, takes 6.1 to 7.4 us, of which about 4.5 us is the delay of the core's enable, against the 30 us row. The supply current is 119.5 to 144.1 uA at the four points and 128.6 to 146.8 uA over the samples, against the 250 uA row, and the ibias pin sits at 5 to 12 mV with en low.

The start no longer kicks the ring. While the core's enable waits, z1 sits on its preset tap and z2, z3 and the buffers' v inputs at vcm, vc at its floor. The phases rise from vss with the supply after en, so the widest swing from en to the core's enable is 1209 to 1523 mVpp at the three corners, but in the last half microsecond before it they move by 1.5 to 3.7 mVpp (at most 14.1 mVpp over the samples). vcm steps by 18.8 to 28.6 mV in the microsecond after the core's enable (11.5 to 28.3 mV over the samples), under the 50 mV of architecture section 1.3, and vc's top after it is 1.07 to 1.41 V. The start-up peak, the widest swing of any phase after the core's enable, is 292, 259 and 329 mVpp at tt, ss_hot and ff_cold and 250 to 343 mVpp over the samples, against 387 to 610 mVpp and up to 1068 mVpp in the second attempt (CI run of commit c73c51f). The peaks still pass the 300 mVpp at which the size step holds the headroom, since the ring grows at the start gain of 28 to 34 % and passes its target before the loop has lifted vc (miss:loop_startup_peak). In the second attempt the hold of the precharge follower's gate drew 28 uA from vcm through the native replica device, and its release at the core's enable lifted vcm by 0.13 V within 5 ns and the phases with it (an uncommitted copy of osc.sp with vcm's branches written out, on the schematics of commit c73c51f with a gate filter added); that hold and vc's are gone.

Every one of the 20 samples at tt regulates. Their spacings lie between 118.02 and 121.60 degrees, their amplitude mismatch reaches 4.95 % (tt_sample_19), under the 5 % row by 0.05 point, and THD reaches 2.16 % (tt_sample_11), under the 3 % row, so the _mc rows are met on the schematic at tt, the only corner of signoff's samples. At ff_cold mismatch samples reach the end of the control range and fail. On the schematic such a sample clips and fails the THD, spacing, amplitude-mismatch and start-up rows, and with the drawn cells extracted samples fail THD and amplitude mismatch. In the second attempt three samples fell into the clipped mode and four passed 3 % THD. The review's twelve samples (``signoff sim signoff/mso3.toml osc --schematic --samples 12 --seed 7`` at tt, seeds 70001 to 70012, on commit 859ed0c) all regulate, with spacings of 118.11 to 122.33 degrees, amplitude mismatch of at most 3.88 %, THD of at most 1.92 % and start-up peaks of 259 to 312 mVpp; in the second attempt 70009 fell into the clipped mode and 70001, 70008 and 70011 passed 3 % THD. The mismatch of tt_sample_19 lies within the step limit's tolerance of its row and has not been judged again at 2.5 ns (miss:step_convergence).

tuning.sp gives the following bias spans. A bias holds where phase, mismatch, THD, swing, start-up and supply current all meet their rows, and a figure that is no finite number misses its row. bias_span is the ratio of the largest to the smallest bias of the widest run of neighbouring grid points that all hold, so a bias that fails between two that hold splits the span (2.5 and 10 uA holding with 5 uA failing give 1, not 4), and it is 0 where no bias holds.

.. list-table::
   :header-rows: 1

   * - Point
     - 2.5 uA
     - 5 uA (osc.sp)
     - 10 uA
     - bias_span
   * - tt
     - 0.7911 MHz, holds
     - 1.1171 MHz, holds
     - 1.4087 MHz, holds
     - 4
   * - ss_hot
     - 0.6151 MHz, holds
     - 0.8626 MHz, holds
     - 1.0896 MHz, holds
     - 4
   * - ff_cold
     - 1.0316 MHz, holds
     - 1.4780 MHz, holds
     - 1.7388 MHz, THD 5.14 %
     - 2

The supply current stays at 126.3 to 161.6 uA at every bias. At ff_cold and 10 uA the ring regulates at 528 mVpp with 5.14 % THD, since the control devices cannot pull R1/R2 under the threshold there, so the stretch row's 4 holds on the schematic at tt and ss_hot (miss:bias_tuning_schematic). With the drawn cells extracted, 10 uA at tt loses regulation and fails THD. These are figures of ``signoff run`` on commit 859ed0c. powerdown.sp gives 0.312, 0.257 and 0.383 nA at tt, ss_hot and ff_cold in the same run (0.248, 0.202 and 0.252 nA before the third attempt's devices), against the 100 nA row, and 0.203 nA at ff, 85 C, 1.98 V (``make crossings`` on the same commit). The block's operating point with en low gives 0.09, 0.09 and 0.11 nA at the same corners (``make block`` on the same commit, section 8), under a third of powerdown.sp's figures; the cause of that difference has not been found (miss:leakage_op_against_powerdown). With en falling in 1 or 10 ns the time step stalled in the fall on the schematics of commit 4ee5233, so the bench lets en fall over 1 us (miss:powerdown_fast_edge).


10. Bench budget and step limit
===============================

signoff/mso3.toml names osc.sp, tuning.sp and powerdown.sp, so every landing judges every row of the specification on the mso3 schematic at tt, ss_hot and ff_cold and over the 20 mismatch samples at tt. tuning.sp runs 2.5 and 10 uA, and its post script takes the 5 uA figures from osc.sp's run of the same corner, which signoff starts first; a missing or garbled osc.sp waveform, or one that ends more than 1 ns from the tuning runs' own, as a run still being written would, fails the tuning run (tests/test_tuning.py). osc.sp and tuning.sp run with a 10 ns step limit and KLU's sparse solver, and so does powerdown.sp, whose figures at tt, ss_hot, ff_cold and ff, 85 C, 1.98 V lie within 0.1 % of those at a 5 ns step without KLU (section 9). The ring study's deck takes KLU too, and its tables and csv came out the same to the last printed digit as the clean-clone CI run of commit 6ebddda without it. The planted fault r1_below_r2 (tests/faults/r1_below_r2.patch) swaps R2 with R1a + R1b in a copy's size step after its checks and renews the copy's schematics, and signoff's fault check runs the swing rows there, where the ring must stop at every corner.

The CPU time of one osc.sp run at tt, on one thread beside a second copy of the same run, is given below for each lever in turn, against the 80 s that architecture section 11 allows the extracted run. Each run was made on the machine of this project with two ngspice processes started together from a deck composed as signoff composes it (tt models), on the schematics of commit ff31674 for the first two rows and, for the last two, on an uncommitted copy whose schematics are those of commit fde2771; both processes' user time is given.

.. list-table::
   :header-rows: 1

   * - Step limit and schematic
     - res_xhigh_po units in mso3
     - CPU time, two runs side by side (s)
   * - 5 ns, the schematics of commit ff31674
     - 252
     - 283 and 298
   * - 10 ns, the same schematics
     - 252
     - 142 and 153
   * - 10 ns, the strings and the zero resistor as long units
     - 164
     - 101 and 96
   * - 10 ns, long units, KLU
     - 164
     - 66 and 82

The res_xhigh_po units of the detector's replica string, the integrator's zero resistor and the vcm string carry a value, not a ratio between units, so the size step draws each stretch of them as the fewest equal units of at most 100 um whose sum is the stretch's value: the replica string's 66 units of 20 um become 15, the zero resistor's 37 units of 40 um become 15 of 98.665 um, and the vcm string's 20 units of 20 um become five. Each value lies within 0.003 % of the one before by the model's equations, and within 1 % in ngspice at tt, ss_hot and ff_cold for strings of 33 and 11 units of 20 um and 37 units of 40 um against their long units (tests/test_segments.py), so the tap ratios of the replica string hold to the 1 % of its offsets. The netlist step prints the block's instances: 718 MOS, 164 res_xhigh_po and 12 other resistor units and 54 MiM units, where there were 252 res_xhigh_po units.

The step limit was judged by the rule of architecture section 8.2 with ``make convergence``: osc.sp and tuning.sp at the three corners and over the 20 samples at 10 ns (``signoff sim signoff/mso3.toml osc tuning --schematic``, the runs that signoff makes in CI) and at 2.5 ns (the same with ``--at step=2.5n``), compared run against run by ``python -m draftsizer convergence``, on an uncommitted copy whose schematics and decks are those of commit fde2771. Every run keeps its outcome, regulated or clipped, at both steps, and every verdict but one: tt_sample_8's THD is 3.011 % at 10 ns and 2.963 % at 2.5 ns, so thd_mc misses there at the coarse step only. The figures move past the section's tolerances in the following ways.

.. list-table::
   :header-rows: 1

   * - Figure
     - Tolerance
     - 10 ns against 2.5 ns
     - 5 ns against 2.5 ns
   * - start-up peak
     - 0.5 %
     - past it in 20 of the 23 osc.sp runs, up to 6.1 %
     - past it in 18 runs, up to 6.4 %
   * - settling
     - 0.5 us
     - past it in tt_sample_2, 4 and 14 (up to 2.07 us) and at 10 uA at ss_hot in tuning.sp (0.63 us)
     - past it in tt_sample_14 (0.95 us) and at 2.5 uA at ss_hot and ff_cold in tuning.sp (up to 0.67 us)
   * - frequency
     - 0.05 %
     - past it at ff_cold (0.06 %), in the three clipped samples and at 10 uA in tuning.sp (up to 0.10 %)
     - past it in tt_sample_1, which is clipped (0.08 %)
   * - THD
     - 0.05 point
     - past it at ff_cold (0.054 point), in tt_sample_2 and 19 (0.051 and 0.053 point), in the three clipped samples and at 2.5 uA in tuning.sp (up to 0.16 point)
     - within it
   * - spacing, mismatch, swing and supply
     - 0.1 degree, 0.1 point, 0.5 %, 0.5 %
     - within them, except the spacings of the clipped samples (up to 0.41 degree)
     - within them

The start-up peak is the widest swing of any phase after the core's enable, and it is set within 30 ns of that enable: the loop's precharge drives vc to the control devices' turn-on and the phases step up together by about 0.3 V (section 9). That spike is what moves with the step, at 5 ns as much as at 10 ns, and a second run at 10 ns with the Sparse solver in place of KLU (``make solver``) moves tt_sample_8's peak by 0.74 %, with every other figure of the 26 runs and every verdict and outcome unchanged. The peak therefore does not converge at any step that CI could afford, and the start without that kick belongs to the loop's third attempt (architecture section 1.3). A 5 ns step would double the runs' cost, past the budget below, and still miss the peak's and settling's tolerances. CI keeps 10 ns, the convergence stays listed with these figures (miss:step_convergence), and a CI figure within its tolerance of a limit, tuning.sp's at each bias included, is named by the command with its 2.5 ns figure and judged again from it: tt_sample_8's THD of 3.011 % is 2.963 % there. The comparison's command is tested with a value just inside and just past each tolerance, verdicts that differ in either direction, a figure or a run in one set only and a garbled log (tests/test_convergence.py). These runs were made before the loop's third attempt. Since commit 46a0818 the core's enable no longer kicks the phases (section 9), and the convergence check has not been run on that start.

CI's time is budgeted as 2-core wall time (architecture section 11). .ci/run prints each step's wall and CPU time and an estimate of the step on two cores: from the wall and CPU times on the cores that ran it, a serial part and a part spread over every core are solved for, and the estimate runs the serial part at its length and the other at half its CPU time. pytest runs in as many processes as there are cores (pytest-xdist). The steps' figures are given below for two clean-clone CI runs of commit de8ad69 (``CI=true bash .ci/run`` with an empty HOME): one on all eight cores of the machine and one pinned to two of them (``taskset -c 0,1``), on which .ci/run's estimate is the wall time itself.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall, 8 cores (s)
     - CPU, 8 cores (s)
     - 2-core estimate from the 8-core run (s)
     - Wall, pinned to 2 cores (s)
   * - build (``make``)
     - 69
     - 179
     - 116
     - 109
   * - test (``make test``)
     - 129
     - 555
     - 312
     - 303
   * - ring (``make ring``)
     - 113
     - 616
     - 329
     - 399
   * - signoff (``make signoff``)
     - 544
     - 3188
     - 1677
     - 1934
   * - wiring
     - 1
     - 0
     - 1
     - 1
   * - total
     - 856
     - 4538
     - 2435
     - 2746

Pinned to two cores the run took 2746 s, 45.8 minutes, under the 50 minutes that leave the budget's margin and under the 60 minutes of architecture section 11. The signoff step's 1934 s hold the spec check's 1346 s (osc.sp at the three corners and over the 20 samples, tuning.sp and powerdown.sp at the three corners) and the planted faults' 347 s, of which r1_below_r2 runs the swing rows on its copy; the non-ideal study, the block's operating points, DRC, LVS and extraction take the rest. The estimate from the eight-core run, 2435 s, lies 11 % under the pinned run's wall time: the ring step by 70 s and the signoff step by 257 s, while build and test came out within 10 s. A second pair of clean-clone runs, of commit 761873a, went the other way: 1005 s on eight cores with an estimate of 2854 s, against 2501 s pinned to two cores (build 111 s, test 259 s, ring 361 s, signoff 1769 s of which spec 1247 s and faults 324 s), 14 % over. The eight-core run's CPU time spreads that much from run to run (its signoff step took 3307 s of CPU at commit af39ec6 and 3838 s at 761873a with the same benches), so the estimate tells the budget only roughly, and a pinned run is the measure near the limit. The clean-clone run of commit 140b7a6 on eight cores, with the same benches again, took 1094 s and 5586 s of CPU, and its estimate of 3017 s passed the 3000 s at which .ci/run warns; the estimate stays listed with these figures until a pinned run and the estimates lie clear of it (miss:ci_budget). The loop's third attempt brings the start without the enable's kick, but adds the gate filter's 18 res_xhigh_po segments, the timer and the holds to every run: the clean-clone run of commit ab83206 on eight cores took 1127 s and 5982 s of CPU (build 81 s, test 174 s, ring 154 s, signoff 718 s of which spec 488 s and faults 189 s), and its estimate of 3208 s lies over the 3000 s again. No pinned run of it has been made. Fewer, longer filter segments and the convergence check on the new start, which may allow a coarser step, are the next levers.

11. Crossings
=============

``make crossings`` runs osc.sp and powerdown.sp on the schematic at the three corners, at ss, -40 C, 1.62 V and at the eight crossings of architecture section 3, as the corners of signoff/mso3_crossings.toml, and ``make crossings-doc`` writes the table below. The table's run was made on commit 859ed0c. Every row holds at every crossing but the frequency at ff_cold and at ff, 85 C, 1.98 V with low passives (1.3126 MHz), where the schematic carries none of the drawn cells' wiring, as at ff_cold (miss:crossing_frequency_ff_hot). The start-up peaks reach 253.6 to 329.4 mVpp over the crossings and corners, over 300 mVpp at ff_cold, ff, 85 C, 1.98 V (307.6 mVpp), fs, -40 C (303.9 mVpp) and ff, -40 C with high passives (318.8 mVpp) (miss:loop_startup_peak), where the second attempt's enable kick gave up to 940 mVpp. Power-down at ff, 85 C, 1.98 V draws 0.203 nA.

.. include:: crossing_tables.rst
