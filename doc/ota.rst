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

vcm is chosen by the size step. The design file gives a range of 0.50 to 0.62 of vdd (vcm_low and vcm_high) and the largest start-up swing of 300 mVpp (startup_mvpp). ``python -m draftsizer size`` sizes the OTA and the buffer at vcm from the low end of the range in steps of 0.01 of vdd. It keeps the lowest vcm at which both cells meet every window of their search with every device keeping 50 mV of headroom at tt, ss_hot, ff_cold and ss_cold, both at the regulated 250 mVpp and at the 300 mVpp start-up swing. The lowest is kept because the control device of the amplitude loop wants vcm low (Design review of the architecture, section 1.3, finding DR-23). Where no vcm in the range reaches 50 mV, the step keeps the vcm whose least headroom comes nearest with every device still saturated, and prints the shortfall. The chosen vcm is written to design.json and, as vcm_fraction, to cells/mso3_operating.spice, which signoff includes with the models, so benches/ota.sp and benches/buf.sp bias vcm at vdd times vcm_fraction. The ring study hands the same fraction to benches/ring.sp.

The headroom is taken with both inputs at the phase's trough and at its peak. The tail must keep its saturation voltage below the pair's source with the inputs at the trough, the pair must stay saturated below the mirror diode with the inputs at the peak, and the output device must stay saturated at the highest output. In the buffer the sink must also stay saturated at the lowest output. The source at the trough and at the peak is solved from the pair's VGS at that gate voltage, not taken from the quiescent VGS. A device counts as saturated where its current reaches 95 % of the line through its currents at 0.6 V and 0.9 V, so channel-length modulation is not taken for triode. That VDS is interpolated between the two points of the 10 mV grid that bracket 95 %. Beside this binding margin the tool records the VDS - VDSAT left by the model's own VDSAT. The start-up swing is the larger, so it binds.

``python -m draftsizer size`` chose vcm = 0.52 of vdd. The lower levels were refused for the reasons it prints, given below with the nearest attempt of each kind.

.. list-table::
   :header-rows: 1

   * - vcm (of vdd)
     - Refused for
     - Nearest attempts
   * - 0.50
     - no OTA size fits
     - gm Rs 0.997 at tt, outside 1 to 1.5, and tail headroom 43.4 mV at ss_cold
   * - 0.51
     - no OTA size fits
     - gm Rs 0.999 at tt, tail headroom 48.5 mV at ss_cold, and frequency 0.553 MHz at ss_hot, outside 0.7 to 1.3 MHz

The least headroom of both cells at vcm = 0.52 of vdd, as the same command prints it, is given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing (mVpp)
     - Least headroom (mV)
     - Device
     - VDS - VDSAT (mV)
   * - tt
     - 250
     - 210
     - buffer tail
     - 233
   * - tt
     - 300
     - 188
     - buffer tail
     - 211
   * - ss_hot
     - 250
     - 133
     - buffer tail
     - 153
   * - ss_hot
     - 300
     - 112
     - buffer tail
     - 132
   * - ff_cold
     - 250
     - 279
     - buffer tail
     - 306
   * - ff_cold
     - 300
     - 258
     - buffer tail
     - 284
   * - ss_cold
     - 250
     - 72
     - OTA tail
     - 102
   * - ss_cold
     - 300
     - 50
     - OTA tail
     - 81

The buffer's tails bind at tt, ss_hot and ff_cold, and the OTA's tails at ss_cold. The least headroom is 50 mV (least_headroom_mv 50.43 in design.json), at the OTA's tails at ss_cold with the start-up swing. Since the buffer's tails were lengthened to 4 um at four fingers a microampere for the gain spread (doc/buffer.rst, section 3), vcm = 0.52 leaves them room, and 0.52 is no longer refused.

2.3 Search
----------

``python -m draftsizer size`` measures one resistor unit and one MiM unit of the design at each corner with ngspice, then tries every pair length (0.5, 1 and 2 um), pair width (2 to 16 fingers), tail current (2, 3 or 4 times the 1 uA reference) and degeneration (1 to 8 units a side). A size is kept only where gm Rs lies between 1 and 1.5 at tt, every device keeps 50 mV of headroom at the four points and both swings, and the predicted frequency lies within the 0.7 to 1.3 MHz row at the three sign-off corners. Of those, the size whose corner frequencies lie closest to the 1 MHz target in ratio is chosen.

The pair's source voltage is solved by iteration, each step reading VGS from the table at the body voltage of the step before, until it moves by less than 10 uV. A source below vss refuses the size.

The large-signal transconductance is the fundamental of the output current over a sine across the inputs, per volt of its peak. The pair's current is solved from VGS(I + i) - VGS(I - i) + 2 Rs (1 + gmbs/gm) i = vd with VGS from the tables. At the regulated amplitude of 250 mVpp the inputs see sin(pi/3) of the phase peak, 108 mV. The predicted frequency comes from ``theory.predict`` with the large-signal Gm, the corner's C, the wiring estimate of 0.66 pF at z and the OTA's own 57 fF (designs/mso3_wiring.toml), Gout, the mirror pole, and the sized buffer.

The model's mirror pole is the diode's gm over 2 pi times the gate capacitance of both mirror devices and the pair's Cgd. The input capacitance loads the previous stage's buffer at w. It is taken for one pair device with the other gate held, as the sum of three parts:

- Cgs times the share of the input left across it, since the driven source follows the gate through the string,
- Cgb, which sees the whole input, and
- Cgd with the Miller gain from the gate to the drain.

2.4 The OTA's own run
---------------------

The search reads the tables only. The chosen size is then simulated by ngspice at every corner, in each round of the OTA and buffer iteration. The run holds the sized schematic at vcm with its output tied there by a zero-volt source, drives inp in AC and reads the output and input currents at 10 Hz and 1 MHz. The transconductance is the output current at 10 Hz, and the input capacitance is the input current's imaginary part at 1 MHz. The stage passes half of the output current through a one-pole mirror, so the run's whole lag at 1 MHz, the pair's source nodes included, is put into the mirror pole that gives the same lag in that form. These three figures replace the model's in every prediction, and the large-signal Gm keeps the model's compression over the run's small-signal Gm. design.json keeps the model's figures under each corner's "model". tests/test_ota.py checks the fit against the closed form (a 25 MHz pole lags 1.146 degrees at 1 MHz) and that it refuses a run with a figure missing, a transconductance out of range, no lag, or more lag than the form can give.

The OTA is sized twice. The first pass assumes an ideal buffer, the buffer is then sized against that OTA (doc/buffer.rst), and the OTA is sized again with the buffer's gain, lag and input capacitance in the stage, until the buffer's size stays put. The frequency window then holds with the buffer in place.

2.5 Sized OTA
-------------

The sizes chosen by ``python -m draftsizer size`` are listed below.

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
     - 16
     - 3 uA
   * - mirror, each side
     - pfet_01v8_lvt
     - 2
     - 6
     - 3 uA
   * - tail, each side
     - nfet_01v8
     - 2
     - 6
     - 3 uA
   * - reference diode
     - nfet_01v8
     - 2
     - 2
     - 1 uA
   * - degeneration
     - res_xhigh_po 1.41 x 3.35 um
     - --
     - 6 units between the sources
     - none at rest

The tool's figures at each corner, from the same command (build/mso3/design.json), are given below. Gm is the OTA run's, with the model's beside it, and Gm at 108 mV is the run's Gm with the model's compression. The least headroom is the OTA's own binding margin at the 300 mVpp start-up swing, and the least VDS - VDSAT is the model's figure at the same device. The frequency is the large-signal prediction with the sized buffer and both cells' runs in the stage.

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
     - 32.18
     - 32.67
     - 30.95
     - 1.46
     - 1.12
     - 191 (tail)
     - 222 (tail)
     - 0.928
   * - ss_hot
     - 27.63
     - 28.04
     - 26.92
     - 1.61
     - 1.09
     - 115 (tail)
     - 143 (tail)
     - 0.725
   * - ff_cold
     - 38.44
     - 39.12
     - 36.19
     - 1.27
     - 1.15
     - 261 (tail)
     - 294 (tail)
     - 1.216
   * - ss_cold
     - 30.98
     - 32.21
     - 29.80
     - 1.41
     - 1.54
     - 50 (tail)
     - 83 (tail)
     - 0.809

The model's Gm lies 1.5 to 4.0 % above the run's. The mirror pole and the input capacitance are set out in the following table, by the model, by the fit to the OTA run, and, at the sign-off corners, by an AC probe of the mirror alone in tests/test_headroom.py.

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
     - 26.4
     - 27.4
     - 21.2
     - 40.8
     - 41.0
     - 41.0
   * - ss_hot
     - 24.6
     - 25.4
     - 19.5
     - 40.2
     - 40.5
     - 40.5
   * - ff_cold
     - 29.8
     - 31.1
     - 24.0
     - 41.9
     - 41.9
     - 41.9
   * - ss_cold
     - 35.5
     - --
     - 26.4
     - 39.1
     - --
     - 40.3

The probe runs the OTA schematic in AC with zero-volt probes in the m1 and m4 drains, finds the mirror pole from the mirror's current gain at 1 kHz and 10 MHz and reads the input capacitance at 1 MHz, and the model must lie within 10 % of both. ``pytest -s tests/test_headroom.py`` prints its figures. The model's mirror pole lies 3 to 5 % below the probe, and its input capacitance within 1 %. The pole fitted to the OTA run lies 19 to 26 % below the model's, since it carries the OTA's whole lag, the pair's sources included, where the model and the probe hold the mirror alone.

tests/test_headroom.py also checks the headroom figures against ngspice. It holds the saturation voltage of a square-law table within 2 mV of the hand calculation and asks that a knee below the grid's lowest VDS of 0.01 V or above the 0.45 V that the line can judge be refused. At ff_cold the pair's source sits 0.48 V above vss, past the 0.4 V end of the earlier body axis, and a device biased there in ngspice carries 1.89 % more than the tool's current, inside the 2.5 % allowed. At ss_cold the test sets both inputs of mso3_ota and mso3_buf at the trough of the regulated swing for the tails and at its peak for the pairs, and asks that the tool's VDS and VDS - VDSAT of each tail and pair lie within 20 mV of the operating point. ``pytest -s tests/test_headroom.py`` prints the figures given in the following table, at vcm = 0.52 of vdd.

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
     - 164
     - 168
     - 105
     - 109
   * - mso3_ota
     - pair
     - peak
     - 477
     - 482
     - 440
     - 444
   * - mso3_buf
     - tail
     - trough
     - 163
     - 168
     - 102
     - 107
   * - mso3_buf
     - pair
     - peak
     - 486
     - 488
     - 442
     - 444

The tool's VDS lies 2 to 5 mV below the operating point and its VDS - VDSAT 2 to 5 mV below, so the tool errs on the safe side.

3. Bench
========

benches/ota.sp holds the output at vcm with a voltage source and drives the inputs differentially about vcm, with 1 uA into ibias. vcm is vdd times vcm_fraction, 0.52, from cells/mso3_operating.spice. The bench prints the supply current without the reference, Gm from a 2 mV sweep, Rout from a 20 mV sweep at the output, the output capacitance at 1 MHz, and the large-signal Gm at 90 mV and 130 mV peak as the fundamental of the output current over a 10 kHz sine. The table below sets ``signoff sim signoff/mso3.toml ota --schematic --corner C`` at each corner beside the tool's figures from ``python -m draftsizer size``, its model and the OTA's own run. The large-signal Gm at the bench's peaks and Rout come from the model only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Model
     - Run
     - Bench
   * - tt
     - Gm (uS)
     - 32.67
     - 32.18
     - 32.16
   * - tt
     - Gm at 90 mV (uS)
     - 31.79
     - --
     - 31.35
   * - tt
     - Gm at 130 mV (uS)
     - 30.84
     - --
     - 30.42
   * - tt
     - Rout (MOhm)
     - 1.46
     - --
     - 1.48
   * - ss_hot
     - Gm (uS)
     - 28.04
     - 27.63
     - 27.62
   * - ss_hot
     - Gm at 90 mV (uS)
     - 27.57
     - --
     - 27.10
   * - ss_hot
     - Gm at 130 mV (uS)
     - 26.96
     - --
     - 26.50
   * - ss_hot
     - Rout (MOhm)
     - 1.61
     - --
     - 1.61
   * - ff_cold
     - Gm (uS)
     - 39.12
     - 38.44
     - 38.39
   * - ff_cold
     - Gm at 90 mV (uS)
     - 37.48
     - --
     - 37.07
   * - ff_cold
     - Gm at 130 mV (uS)
     - 35.86
     - --
     - 35.48
   * - ff_cold
     - Rout (MOhm)
     - 1.27
     - --
     - 1.30

The run's Gm lies within 0.13 % of the bench at every corner, since both simulate the same schematic at the same bias. The model's Gm lies 1.5 to 1.9 % above the bench, its Gm at 90 mV and 130 mV 1.1 to 1.7 % above, and its Rout 0.1 to 2.4 % below, inside the 5 % aim. The bench's supply current is 6.07 uA at tt, 5.99 uA at ss_hot and 6.14 uA at ff_cold, and its output capacitance is 12.5 fF, 13.0 fF and 11.9 fF in the same order. tests/test_ota.py repeats the tt Gm and Rout with a deck of its own at the chosen vcm, outside signoff, and holds the tool within 5 % of both.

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
     - 6 res_xhigh_po units (3 a side), 1.41 x 3.35 um
     - dummy segment, one series string from s1 to s2 with both ends on top, dummy segment, in its own p-tap ring
   * - tail
     - nfet_01v8, L 2 um
     - dummy, m5, m6, m6, m7, m5, m5, m6, dummy (m5, m6 and the reference m7 centred)
   * - pair
     - nfet_01v8_lvt, L 0.5 um
     - dummy, then m1 m2 m2 m1 four times, then dummy
   * - mirror
     - pfet_01v8_lvt, L 2 um
     - dummy, m3, m4, m4, dummy, m3, m3, m4, dummy (both centred)

``signoff run signoff/mso3.toml`` passes drc, lvs and pex on the cell: no violation in either deck, and 14 devices and 9 nets matched after parallel fingers and series units are merged. The extraction holds 191 fF of wiring capacitance in all. The cell measures 55 x 43 um (2386 um2 by signoff's figure).

The extracted bench (``signoff sim signoff/mso3.toml ota --corner C``) is set beside the schematic bench (the same with ``--schematic``) below, both at the size step's vcm of 0.52 of vdd.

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
     - 32.16
     - 31.35
     - 30.42
     - 1.478
     - 12.5
   * - tt
     - extracted
     - 32.16
     - 31.35
     - 30.42
     - 1.478
     - 52.4
   * - ss_hot
     - schematic
     - 27.62
     - 27.10
     - 26.50
     - 1.608
     - 13.0
   * - ss_hot
     - extracted
     - 27.62
     - 27.10
     - 26.50
     - 1.608
     - 54.0
   * - ff_cold
     - schematic
     - 38.39
     - 37.07
     - 35.48
     - 1.297
     - 11.9
   * - ff_cold
     - extracted
     - 38.39
     - 37.07
     - 35.48
     - 1.297
     - 50.9

The extraction adds capacitance only (signoff's default "c"), so every figure measured at DC or 10 kHz is unchanged to the printed digits. The output capacitance rises from 12 to 13 fF to 51 to 54 fF because the extracted devices carry their drain junction areas and the output net its wiring, which the schematic does not hold. The wiring file carries 57 fF at z for it (ota_out_pf in designs/mso3_wiring.toml), 0.8 % of C.

5. Findings
===========

The OTA takes 3 uA a side, 7 uA with its reference, against the 6 uA of the plan's budget, so three OTAs take 21 uA instead of 18 uA. The corner farthest from the 1 MHz target in ratio is ss_hot, at 0.725 MHz. gm Rs at tt is 1.12, near the low end of its window, and at vcm = 0.50 and 0.51 of vdd the nearest OTA fell just short of it (0.997 and 0.999).

The large-signal Gm at the regulated amplitude lies 2.6 to 5.9 % below the small-signal Gm over the four corners of ``python -m draftsizer size``. This is well below the 8 to 16 % by which Design review of the architecture, section 1 (finding DR-7), expects the large-signal transconductance to lower the frequency, because the degeneration linearises the pair.

The pole fitted to the OTA's own run carries the lag at the pair's sources that the model's mirror pole leaves out. With it in the stage, the transistor ring's small-signal frequency lies within 0.5 % of the tool's at the four points (doc/buffer.rst, section 4).

The kit's res_xhigh_po carries its temperature coefficient on an expression resistor, which ngspice does not scale with temperature. The unit that ``python -m draftsizer size`` measures is 5732 Ohm at ss_hot and 5739 Ohm at ss_cold, so the resistor does not cancel the gm slope as architecture section 5.3 expects. The predicted frequency spans 0.725 to 1.216 MHz over the three sign-off corners with the sized buffer, inside the 0.7 to 1.3 MHz row. The low end lies 3.6 % above the row's lower edge and the high end 6.5 % below its upper edge. The drawn cells' wiring lowers the ring's frequency by about 4 % at tt (doc/buffer.rst, section 6), which this margin does not cover at ss_hot.
