====================================
mso3_ota: degenerated OTA of a stage
====================================

1. Design
=========

mso3_ota is the transconductor of each stage. Its non-inverting input takes the stage input, and its inverting input and output both connect to z, where it charges the stage capacitor. The input pair is nfet_01v8_lvt with a split tail, so each source has its own tail device, and a string of res_xhigh_po units between the two sources degenerates the pair without carrying bias current. A pfet_01v8_lvt mirror on the inp side turns the difference current into the output current. Each OTA holds its own diode-connected reference device, so the bias block hands it a current rather than a gate voltage.

With Rs the degeneration of one side and half the string, the small-signal transconductance and output conductance are

.. code-block:: text

   Gm   = gm / (1 + (gm + gmbs) Rs)
   Gout = gds_mirror + gds_pair / (1 + (gm + gmbs) Rs)

where gmbs enters because the sources move with the signal above a substrate at vss.

The ports are given in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - inp
     - input
     - stage input, the previous stage's w
   * - inn
     - input
     - inverting input, tied to out in the stage
   * - out
     - output
     - output current into z
   * - ibias
     - input
     - reference current into the bias diode, 1 uA nominal
   * - vdd
     - supply
     - 1.8 V nominal
   * - vss
     - supply
     - ground and substrate

2. Sizing
=========

2.1 Device tables
-----------------

``python -m draftsizer gmid`` sweeps nfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt over VGS from 0 to 1.8 V in 10 mV steps and L of 0.5, 1, 2 and 4 um, for one finger of 2 um, at tt, ss_hot, ff_cold and ss_cold (ss, -40 C, 1.62 V, the headroom corner). VDS is swept in 10 mV steps from 0.01 to 0.30 V and in 50 mV steps from 0.35 to 1.8 V, as two DC sweeps in each deck, so the saturation knees that the headroom test reads lie on the fine grid. nfet_01v8_lvt has a body axis from 0 to 0.8 V in 0.2 V steps, which reaches past the pair's source at every corner. Each sweep is one ngspice run on one thread in its own folder, with the model lines composed as signoff composes them. The tables (build/gmid) hold the drain current, gm, gds, gmbs, Cgg, Cgs, Cgd and the model's VDSAT at every point. BSIM4's operating-point capacitances leave out the gate overlaps, so the sweep saves the overlap capacitances and adds them to Cgg, Cgs and Cgd before the table is written. Currents and conductances are interpolated in their logarithm, the capacitances and VDSAT linearly. A query outside the grid is refused. That includes a body voltage outside 0 to 0.8 V, which is not clamped to the axis.

tests/test_gmid.py holds the tables against a direct operating point at two off-grid points. At the first (nfet_01v8_lvt, tt, L 1 um, VGS 0.5125 V, VDS 0.625 V, VSB 0.1 V) the drain current, gm and gds must lie within 1 %. The second is the worst point of the design review's random draw (nfet_01v8, ss_hot, L 0.5 um, VGS 0.5755 V, VDS 0.086 V, Design review of the architecture, section 1.3, finding DR-27), in triode where the headroom test reads the tables. There the current and gm must lie within 1 % and gds within 3 %, and the figures that ``pytest -s tests/test_gmid.py`` prints put the tables -0.12 % in ID, -0.18 % in gm and +0.48 % in gds from ngspice.

2.2 Operating point and headroom
--------------------------------

vcm is chosen by the size step. The design file gives a range of 0.50 to 0.62 of vdd (vcm_low and vcm_high) and the largest start-up swing of 300 mVpp (startup_mvpp). ``python -m draftsizer size`` sizes the OTA and the buffer at vcm levels 0.01 of vdd apart and keeps the first at which both cells meet every window of their search with every device keeping 50 mV of headroom at tt, ss_hot, ff_cold and ss_cold, both at the regulated 250 mVpp and at the 300 mVpp start-up swing. The vcm that designs/mso3_wiring.toml was extracted at (vcm_fraction among its choices) is tried first, because the wiring file describes the cells drawn at that operating point. The other levels follow from the low end of the range up, since the control device of the amplitude loop wants vcm low (Design review of the architecture, section 1.3, finding DR-23). Where no vcm in the range reaches 50 mV, the step keeps the vcm whose least headroom comes nearest with every device still saturated, and prints the shortfall. The chosen vcm is written to design.json and, as vcm_fraction, to cells/mso3_operating.spice, which signoff includes with the models, so benches/ota.sp and benches/buf.sp bias vcm at vdd times vcm_fraction. The ring study hands the same fraction to benches/ring.sp.

The headroom is taken with both inputs at the phase's trough and at its peak. The tail must keep its saturation voltage below the pair's source with the inputs at the trough, the pair must stay saturated below the mirror diode with the inputs at the peak, and the output device must stay saturated at the highest output. In the buffer the sink must also stay saturated at the lowest output. The source at the trough and at the peak is solved from the pair's VGS at that gate voltage, not taken from the quiescent VGS. A device counts as saturated where its current reaches 95 % of the line through its currents at 0.6 V and 0.9 V, so channel-length modulation is not taken for triode. That VDS is interpolated between the two points of the 10 mV grid that bracket 95 %. Beside this binding margin the tool records the VDS - VDSAT left by the model's own VDSAT. The start-up swing is the larger, so it binds.

``make`` on designs/mso3.toml with designs/mso3_wiring.toml chose vcm = 0.55 of vdd (build/mso3/design.json). The wiring file records 0.55, so the size step tried that level first, and it met every window. The levels below it were not tried in this run. The least headroom of both cells at vcm = 0.55 of vdd, as design.json records it, is given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing (mVpp)
     - Least headroom (mV)
     - Device
     - VDS - VDSAT (mV)
   * - tt
     - 250
     - 204
     - buffer tail
     - 223
   * - tt
     - 300
     - 182
     - buffer tail
     - 202
   * - ss_hot
     - 250
     - 115
     - buffer tail
     - 130
   * - ss_hot
     - 300
     - 93
     - buffer tail
     - 109
   * - ff_cold
     - 250
     - 287
     - buffer tail
     - 310
   * - ff_cold
     - 300
     - 265
     - buffer tail
     - 288
   * - ss_cold
     - 250
     - 73
     - buffer tail
     - 96
   * - ss_cold
     - 300
     - 52
     - buffer tail
     - 74

The buffer's tails bind at every corner. The least headroom is 52 mV (least_headroom_mv 51.65 in design.json), at the buffer's tails at ss_cold with the start-up swing. The OTA's own least headroom there is 105 mV, also at its tails (section 2.5).

2.3 Search
----------

``python -m draftsizer size`` measures one resistor unit and one MiM unit of the design at each corner with ngspice, then tries every pair length (0.5, 1 and 2 um), pair width (2, 4, 6, 8, 12 or 16 fingers), tail of 8 to 16 fingers in steps of two against the reference's 4 fingers (2 to 4 uA a side in steps of 0.5 uA), mirror length (2 or 1 um, at 2 fingers a microampere rounded up to an even count) and degeneration (1 to 8 units a side). Each size is taken with every even MiM count a stage from 16 to 32 (units_low and units_high in designs/mso3.toml). A size is kept only where gm Rs lies between 1 and 1.5 at tt, every device keeps 50 mV of headroom at the four points and both swings, and the predicted frequency lies within the 0.7 to 1.3 MHz row at the three sign-off corners. The frequency is predicted in full at one MiM count and carried to the others through the capacitance at z, with the array's share of the z wiring grown in proportion to its units.

Of the sizes kept, the step looks for those whose two margins, of the lowest sign-off frequency above 0.7 MHz and of the highest below 1.3 MHz, are equal within 1 %. Among them it keeps the size and MiM count that designs/mso3_wiring.toml was extracted from, where that pair is balanced, and otherwise the one of least supply current and then fewest units. Where none is balanced, the one with the largest smaller margin is kept. The cells' own runs (section 2.4) move the frequency by a few percent from the search's estimate, so the step sizes again with each corner's estimate scaled by that error, for up to four rounds, and keeps the most nearly balanced round. It prints a shortfall where the margins still differ by more than 1 % or the equal margin is under 3 %.

The pair's source voltage is solved by iteration, each step reading VGS from the table at the body voltage of the step before, until it moves by less than 10 uV. A source below vss refuses the size.

The large-signal transconductance is the fundamental of the output current over a sine across the inputs, per volt of its peak. The pair's current is solved from VGS(I + i) - VGS(I - i) + 2 Rs (1 + gmbs/gm) i = vd with VGS from the tables. At the regulated amplitude of 250 mVpp the inputs see sin(pi/3) of the phase peak, 108 mV. The predicted frequency comes from ``theory.predict`` with the large-signal Gm, the corner's C, Gout, the mirror pole, the sized buffer and the drawn cells' wiring from designs/mso3_wiring.toml. At z the wiring is 0.740 pF beside C at 16 units, of which the array's share of 0.716 pF grows with the MiM count, and the OTA's own 42.1 fF. The wiring at v (55.7 fF) and w (101.2 fF) enters through the buffer (doc/buffer.rst, section 2).

The model's mirror pole is the diode's gm over 2 pi times the gate capacitance of both mirror devices, the pair's Cgd and the wiring at d1 (47.1 fF). The input capacitance loads the previous stage's buffer at w. It is taken for one pair device with the other gate held, as the sum of three parts:

- Cgs times the share of the input left across it, since the driven source follows the gate through the string,
- Cgb, which sees the whole input, and
- Cgd with the Miller gain from the gate to the drain.

2.4 The OTA's own run
---------------------

The search reads the tables only. The chosen size is then simulated by ngspice at every corner, in each round of the OTA and buffer iteration. The run holds the sized schematic at vcm with its output tied there by a zero-volt source, drives inp in AC and reads the output and input currents at 10 Hz and 1 MHz. The drawn cell's wiring at d1, s1 and s2 (47.1, 46.8 and 40.5 fF from designs/mso3_wiring.toml) is added to the schematic as capacitors to vss. The transconductance is the output current at 10 Hz, and the input capacitance is the input current's imaginary part at 1 MHz. The stage passes half of the output current through a one-pole mirror, so the run's whole lag at 1 MHz, the pair's source nodes included, is put into the mirror pole that gives the same lag in that form. These three figures replace the model's in every prediction, and the large-signal Gm keeps the model's compression over the run's small-signal Gm. design.json keeps the model's figures under each corner's "model". tests/test_ota.py checks the fit against the closed form (a 25 MHz pole lags 1.146 degrees at 1 MHz) and that it refuses a run with a figure missing, a transconductance out of range, no lag, or more lag than the form can give.

The OTA is first sized with an ideal buffer, the buffer is then sized against that OTA (doc/buffer.rst), and the OTA is sized again with the buffer's gain, lag and input capacitance in the stage, for up to four rounds until the buffer's size stays put. The frequency window then holds with the buffer in place.

2.5 Sized OTA
-------------

The sizes chosen by ``make`` on designs/mso3.toml with designs/mso3_wiring.toml (build/mso3/design.json) are listed below. The step chose 16 MiM units a stage (4.72 pF at tt), the low end of the 16 to 32 that the design file allows, and the OTA, the MiM count and the buffer equal those that the wiring file was extracted from (wiring_choices in design.json lists no difference).

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - L (um)
     - Fingers of 2 um
     - Current
   * - pair, each side
     - nfet_01v8_lvt
     - 0.5
     - 12
     - 2 uA
   * - mirror, each side
     - pfet_01v8_lvt
     - 2
     - 4
     - 2 uA
   * - tail, each side
     - nfet_01v8
     - 2
     - 8
     - 2 uA
   * - reference diode
     - nfet_01v8
     - 2
     - 4
     - 1 uA
   * - degeneration
     - res_xhigh_po 1.41 x 3.35 um
     - --
     - 8 units between the sources, 4 a side
     - none at rest

The OTA takes 5.0 uA with its reference. The tool's figures at each corner, from the same run, are given below. They count the drawn cells' wiring from designs/mso3_wiring.toml, both in the stage and in the OTA's and buffer's own runs. Gm is the OTA run's, with the model's beside it, and Gm at 108 mV is the run's Gm with the model's compression. The least headroom is the OTA's own binding margin at the 300 mVpp start-up swing, and the least VDS - VDSAT is the model's figure at the same device. The frequency is the large-signal prediction with the sized buffer and both cells' runs in the stage.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gm, run (uS)
     - Gm, model (uS)
     - Gm at 108 mV (uS)
     - Rout (MOhm)
     - gm Rs
     - least headroom (mV)
     - least VDS - VDSAT (mV)
     - frequency (MHz)
   * - tt
     - 23.05
     - 23.37
     - 21.97
     - 2.08
     - 1.00
     - 254 (tail)
     - 286 (tail)
     - 0.943
   * - ss_hot
     - 19.76
     - 20.04
     - 19.13
     - 2.28
     - 0.98
     - 176 (tail)
     - 206 (tail)
     - 0.743
   * - ff_cold
     - 27.58
     - 28.06
     - 25.62
     - 1.80
     - 1.04
     - 326 (tail)
     - 360 (tail)
     - 1.223
   * - ss_cold
     - 22.30
     - 23.28
     - 21.26
     - 2.00
     - 1.39
     - 105 (tail)
     - 140 (tail)
     - 0.831

gm Rs at tt is 1.002, at the low edge of its window, which is judged at tt only. The predicted frequency lies 6.15 % above 0.7 MHz at ss_hot and 5.90 % below 1.3 MHz at ff_cold, so the two margins differ by 0.25 %. The model's Gm lies 1.4 to 4.4 % above the run's. The mirror pole and the input capacitance are set out in the following table, by the model, by the fit to the OTA run, and, at the sign-off corners, by an AC probe of the mirror alone in tests/test_headroom.py.

.. list-table::
   :header-rows: 1

   * - Corner
     - mirror pole, model (MHz)
     - mirror pole, mirror probe (MHz)
     - mirror pole, OTA run fit (MHz)
     - Cin, model (fF)
     - Cin, probe (fF)
     - Cin, OTA run (fF)
   * - tt
     - 19.3
     - 20.0
     - 18.4
     - 31.1
     - 31.2
     - 31.2
   * - ss_hot
     - 18.0
     - 18.5
     - 17.0
     - 30.5
     - 30.8
     - 30.8
   * - ff_cold
     - 21.8
     - 22.7
     - 20.8
     - 31.8
     - 31.9
     - 31.9
   * - ss_cold
     - 25.4
     - --
     - 23.9
     - 29.7
     - --
     - 30.7

The probe runs the OTA schematic in AC with the wiring at d1 that the model counts and zero-volt probes in the m1 and m4 drains. It finds the mirror pole from the mirror's current gain at 1 kHz and 10 MHz and reads the input capacitance at 1 MHz, and the model must lie within 10 % of both. ``pytest -s tests/test_headroom.py`` prints its figures. The model's mirror pole lies 3 to 4 % below the probe, and its input capacitance within 1 %. The pole fitted to the OTA run lies 5 to 6 % below the model's, since it carries the OTA's whole lag, the pair's sources included, where the model and the probe hold the mirror alone. The same run without the wiring (the "schematic" record of design.json) fits a pole of 21.1 MHz at tt, 19.4 MHz at ss_hot, 23.9 MHz at ff_cold and 26.2 MHz at ss_cold, so the wiring at d1, s1 and s2 lowers it by 9 to 13 %.

tests/test_headroom.py also checks the headroom figures against ngspice. It holds the saturation voltage of a square-law table within 2 mV of the hand calculation and asks that a knee below the grid's lowest VDS of 0.01 V or above the 0.45 V that the line can judge be refused. At ff_cold the pair's source sits 0.539 V above vss, past the 0.4 V end of the earlier body axis, and a device biased there in ngspice carries 2.01 % more than the tool's current, inside the 2.5 % allowed. At ss_cold the test sets both inputs of mso3_ota and mso3_buf at the trough of the regulated swing for the tails and at its peak for the pairs, and asks that the tool's VDS and VDS - VDSAT of each tail and pair lie within 20 mV of the operating point. ``pytest -s tests/test_headroom.py`` prints the figures given in the following table, at vcm = 0.55 of vdd.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Inputs at
     - VDS, tool (mV)
     - VDS, ngspice (mV)
     - VDS - VDSAT, tool (mV)
     - VDS - VDSAT, ngspice (mV)
   * - mso3_ota
     - tail
     - trough
     - 209
     - 213
     - 161
     - 165
   * - mso3_ota
     - pair
     - peak
     - 431
     - 436
     - 394
     - 399
   * - mso3_buf
     - tail
     - trough
     - 174
     - 178
     - 96
     - 100
   * - mso3_buf
     - pair
     - peak
     - 474
     - 476
     - 421
     - 422

The tool's VDS lies 2 to 5 mV below the operating point and its VDS - VDSAT 1 to 5 mV below, so the tool errs on the safe side.

3. Bench
========

benches/ota.sp holds the output at vcm with a voltage source and drives the inputs differentially about vcm, with 1 uA into ibias. vcm is vdd times vcm_fraction, 0.55, from cells/mso3_operating.spice. The bench prints the supply current without the reference, Gm from a 2 mV sweep, Rout from a 20 mV sweep at the output, the output capacitance at 1 MHz, and the large-signal Gm at 90 mV and 130 mV peak as the fundamental of the output current over a 10 kHz sine. The table below sets ``signoff sim signoff/mso3.toml ota --schematic --corner C`` at each corner beside the tool's figures from build/mso3/design.json, its model and the OTA's own run. The large-signal Gm at the bench's peaks and Rout come from the model only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Model
     - Run
     - Bench
   * - tt
     - Gm (uS)
     - 23.37
     - 23.05
     - 23.03
   * - tt
     - Gm at 90 mV (uS)
     - 22.61
     - --
     - 22.34
   * - tt
     - Gm at 130 mV (uS)
     - 21.78
     - --
     - 21.54
   * - tt
     - Rout (MOhm)
     - 2.08
     - --
     - 2.10
   * - ss_hot
     - Gm (uS)
     - 20.04
     - 19.76
     - 19.76
   * - ss_hot
     - Gm at 90 mV (uS)
     - 19.62
     - --
     - 19.31
   * - ss_hot
     - Gm at 130 mV (uS)
     - 19.09
     - --
     - 18.80
   * - ss_hot
     - Rout (MOhm)
     - 2.28
     - --
     - 2.28
   * - ff_cold
     - Gm (uS)
     - 28.06
     - 27.58
     - 27.55
   * - ff_cold
     - Gm at 90 mV (uS)
     - 26.63
     - --
     - 26.41
   * - ff_cold
     - Gm at 130 mV (uS)
     - 25.22
     - --
     - 25.05
   * - ff_cold
     - Rout (MOhm)
     - 1.80
     - --
     - 1.85

The run's Gm lies within 0.12 % of the bench at every corner, since both simulate the same schematic at the same bias and the run's wiring capacitors do not act at 10 Hz. The model's Gm lies 1.4 to 1.8 % above the bench, its Gm at 90 mV and 130 mV 0.7 to 1.6 % above, and its Rout 0.1 to 2.3 % below, inside the 5 % aim. The bench's supply current is 4.06 uA at tt, 4.01 uA at ss_hot and 4.11 uA at ff_cold, and its output capacitance is 9.2 fF, 9.6 fF and 8.8 fF in the same order. tests/test_ota.py repeats the tt Gm and Rout with a deck of its own at the chosen vcm, outside signoff, and holds the tool within 5 % of both.

4. Layout
=========

mso3_ota is drawn by draftsizer/layout/mos.py, stack.py and ota.py from the sizes in design.json. Every transistor is a row of two-finger units (source, gate, drain, gate, source) of 2 um fingers, whose gates join in a poly bar under the drain with one poly contact. Units of the same source share their source stripe. Each row has a dummy unit at both ends with every terminal on the row's rail and its own tap ring, a p-tap ring on vss for the nfet rows and an n-tap ring on vdd inside the nwell of the pfet row. lvt rows are covered by lvtn. Every source and drain stripe rises on met1 to a met2 track of its net above the row, every gate contact falls to a track below, and vertical met1 spines at the right join the tracks of each net from row to row. Each track starts at its leftmost riser. The ports are labelled on their spines.

The units of matched devices are ordered so that every device's centroid falls on the centre of its row (mos.common_centroid). Even counts are mirrored about the centre. Odd counts are placed by a bounded search, and where the total is even and a count odd, a dummy unit takes the middle, since no order could centre both devices otherwise. The rows, from the bottom, are given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Order of units
   * - degeneration
     - 8 res_xhigh_po units (4 a side), 1.41 x 3.35 um
     - dummy segment, one series string from s1 to s2 with both ends on top, dummy segment, in its own p-tap ring
   * - tail
     - nfet_01v8, L 2 um
     - dummy, m5, m7, m6, m5, m6, m6, m5, m6, m7, m5, dummy (m5, m6 and the reference m7 centred)
   * - pair
     - nfet_01v8_lvt, L 0.5 um
     - dummy, then m1 m2 m2 m1 three times, then dummy
   * - mirror
     - pfet_01v8_lvt, L 2 um
     - dummy, m3, m4, m4, m3, dummy

``signoff run signoff/mso3.toml --only pex`` extracts the cell drawn at these sizes and matches it to the schematic, with 14 devices and 9 nets matched after parallel fingers and series units are merged. The extraction holds 202 fF of wiring capacitance in 63 capacitors. The whole ``signoff run signoff/mso3.toml`` of a clean-clone CI run at these sizes passes drc, lvs and pex on the cell and gives its area as 2981 um2 (69 x 43 um).

The extracted bench (``signoff sim signoff/mso3.toml ota --corner C``) is set beside the schematic bench (the same with ``--schematic``) below, both at the size step's vcm of 0.55 of vdd.

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - Gm (uS)
     - Gm at 90 mV (uS)
     - Gm at 130 mV (uS)
     - Rout (MOhm)
     - Cout (fF)
   * - tt
     - schematic
     - 23.03
     - 22.34
     - 21.54
     - 2.101
     - 9.2
   * - tt
     - extracted
     - 23.03
     - 22.34
     - 21.54
     - 2.101
     - 50.9
   * - ss_hot
     - schematic
     - 19.76
     - 19.31
     - 18.80
     - 2.278
     - 9.6
   * - ss_hot
     - extracted
     - 19.76
     - 19.31
     - 18.80
     - 2.278
     - 52.0
   * - ff_cold
     - schematic
     - 27.55
     - 26.41
     - 25.05
     - 1.847
     - 8.8
   * - ff_cold
     - extracted
     - 27.55
     - 26.41
     - 25.05
     - 1.847
     - 49.8

The extraction adds capacitance only (signoff's default "c"), so every figure measured at DC or 10 kHz is unchanged to the printed digits. The output capacitance rises from 8.8 to 9.6 fF to 49.8 to 52.0 fF because the extracted devices carry their drain junction areas and the output net its wiring, which the schematic does not hold. The wiring file carries 42.1 fF at z for the OTA's out and inn (ota_out_pf in designs/mso3_wiring.toml), 0.9 % of C at tt.

5. Findings
===========

The OTA takes 2 uA a side, 5 uA with its reference, inside the 6 uA of the plan's budget, so three OTAs take 15 uA. The size step centres the frequency in its row rather than on the 1 MHz target, and gm Rs at tt sits at the low edge of its window (section 2.5).

The large-signal Gm at the regulated amplitude lies 3.2 to 7.1 % below the small-signal Gm over the four corners of build/mso3/design.json. This is below the 8 to 16 % by which Design review of the architecture, section 1 (finding DR-7), expects the large-signal transconductance to lower the frequency, because the degeneration linearises the pair.

The pole fitted to the OTA's own run carries the lag at the pair's sources that the model's mirror pole leaves out. With it in the stage, the transistor ring's small-signal frequency on the schematics lies 0.89 to 1.31 % under the tool's at the four points (``make ring``, doc/buffer.rst, section 4).

The kit's res_xhigh_po carries its temperature coefficient on an expression resistor, which ngspice does not scale with temperature. The unit that ``python -m draftsizer size`` measures is 5732 Ohm at ss_hot and 5739 Ohm at ss_cold, so the resistor does not cancel the gm slope as architecture section 5.3 expects. The predicted frequency spans 0.743 to 1.223 MHz over the three sign-off corners with the sized buffer and the drawn cells' wiring, a spread of 1.646 to 1 against the 1.857 to 1 that the row allows. With every res_xhigh_po at the model's temperature coefficients, which ngspice drops, the same step predicts 0.795 MHz at ss_hot and 1.148 MHz at ff_cold (the "silicon" record of design.json), 13.5 % and 11.7 % inside the row. The drawn cells' wiring lowers the ring's frequency by about 4 % at tt (doc/buffer.rst, section 6), and the size step's figures in this document count that wiring.
