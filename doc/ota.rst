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

``python -m draftsizer gmid`` sweeps nfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt over VGS from 0 to 1.8 V in 10 mV steps, VDS from 0.05 to 1.8 V in 50 mV steps and L of 0.5, 1, 2 and 4 um, for one finger of 2 um, at tt, ss_hot, ff_cold and ss_cold (ss, -40 C, the headroom corner). nfet_01v8_lvt has a body axis from 0 to 0.8 V in 0.2 V steps, which reaches past the pair's source at every corner. Each sweep is one ngspice run on one thread in its own folder, with the model lines composed as signoff composes them. The tables (build/gmid) hold the drain current, gm, gds, gmbs, Cgg, Cgs, Cgd and the model's VDSAT at every point. BSIM4's operating-point capacitances leave out the gate overlaps, so the sweep saves the overlap capacitances and adds them to Cgg, Cgs and Cgd before the table is written. Currents and conductances are interpolated in their logarithm, the capacitances and VDSAT linearly. A query outside the grid is refused. That includes a body voltage outside 0 to 0.8 V, which is not clamped to the axis. At one off-grid point (L 1 um, VGS 0.5125 V, VDS 0.625 V, VSB 0.1 V at tt) tests/test_gmid.py holds the drain current, gm and gds of the tables within 1 % of a direct operating point.

``python -m draftsizer size`` measures one resistor unit and one MiM unit of the design at each corner with ngspice, then tries every pair length (0.5, 1 and 2 um), pair width (2 to 16 fingers), tail current (2, 3 or 4 times the 1 uA reference) and degeneration (1 to 8 units a side). A size is kept only where gm Rs lies between 1 and 1.5 at tt, the headroom of architecture section 5.2 holds at every corner with the phase at its trough and at its peak, and the predicted frequency lies within the frequency row at the three sign-off corners. Of those, the size whose corner frequencies lie closest to the 1 MHz target in ratio is chosen.

The pair's source voltage is solved by iteration, each step reading VGS from the table at the body voltage of the step before, until it moves by less than 10 uV. A source below vss refuses the size. The headroom check runs at ss_cold and 1.62 V as well as at each sign-off corner. It asks that the tail keeps its saturation voltage below the pair's source with both inputs at the phase's trough, that the pair stays saturated below the mirror diode with both inputs at the peak, and that the output device stays saturated at the highest output. The source at the trough and at the peak is solved from the pair's VGS at that gate voltage, not taken from the quiescent VGS. A device counts as saturated where its current reaches 95 % of the line through its currents at 0.6 V and 0.9 V, so channel-length modulation is not taken for triode. That VDS is interpolated between the two grid points that bracket 95 %. Beside this binding margin the tool prints the least VDS - VDSAT by the model's own VDSAT.

The large-signal transconductance is the fundamental of the output current over a sine across the inputs, per volt of its peak. The pair's current is solved from VGS(I + i) - VGS(I - i) + 2 Rs (1 + gmbs/gm) i = vd with VGS from the tables. At the regulated amplitude of 250 mVpp the inputs see sin(pi/3) of the phase peak, 108 mV. The predicted frequency comes from ``theory.predict`` with the large-signal Gm, the corner's C, the wiring estimate of 0.66 pF at z and the OTA's own 57 fF (designs/mso3_wiring.toml), Gout, the mirror pole, and the sized buffer.

The mirror pole is the diode's gm over 2 pi times the gate capacitance of both mirror devices and the pair's Cgd. The input capacitance loads the previous stage's buffer at w. It is taken for one pair device with the other gate held, as the sum of three parts:

- Cgs times the share of the input left across it, since the driven source follows the gate through the string,
- Cgb, which sees the whole input, and
- Cgd with the Miller gain from the gate to the drain.

The OTA is sized twice. The first pass assumes an ideal buffer, the buffer is then sized against that OTA (doc/buffer.rst), and the OTA is sized again with the buffer's gain, lag and input capacitance in the stage, until the buffer's size stays put. The frequency window then holds with the buffer in place. The sizes chosen by ``python -m draftsizer size`` are listed below.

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

The tool's figures at each corner, from the same command (build/mso3/design.json), are given below. The frequency is the large-signal prediction with the sized buffer, and the mirror pole enters the stage as the half of the output current that passes the mirror. The least headroom is the binding margin of the 95 % test, and the least VDS - VDSAT is the model's own figure at the same points.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gm (uS)
     - Gm at 108 mV (uS)
     - Rout (MOhm)
     - gm Rs
     - mirror pole (MHz)
     - Cin (fF)
     - least headroom (mV)
     - least VDS - VDSAT (mV)
     - frequency (MHz)
   * - tt
     - 32.58
     - 31.35
     - 1.46
     - 1.11
     - 26.4
     - 41.0
     - 179 (tail)
     - 212 (tail)
     - 0.964
   * - ss_hot
     - 27.96
     - 27.27
     - 1.61
     - 1.08
     - 24.6
     - 40.3
     - 101 (tail)
     - 137 (tail)
     - 0.753
   * - ff_cold
     - 39.03
     - 36.77
     - 1.27
     - 1.15
     - 29.8
     - 42.0
     - 243 (tail)
     - 281 (tail)
     - 1.267
   * - ss_cold
     - 32.14
     - 30.94
     - 1.41
     - 1.54
     - 35.5
     - 39.3
     - 39 (tail)
     - 77 (tail)
     - 0.860

tests/test_headroom.py holds these figures against ngspice. Its saturation voltage on a square-law table lies within 5 mV of the hand calculation. At ff_cold the pair's source settles at a body voltage of 0.45 V, past the 0.4 V end of the earlier axis, and a device biased there in ngspice carries the tool's current within 2.5 %. At ss_cold the test sets both inputs of mso3_ota and mso3_buf at the phase's trough for the tails and at its peak for the pairs. It asks that the tool's VDS and VDS - VDSAT of each tail and pair lie within 20 mV of the operating point. ``pytest -s tests/test_headroom.py`` prints the operating points of its decks beside the tool's figures, as given in the following table.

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
     - 136
     - 141
     - 77
     - 82
   * - mso3_ota
     - pair
     - peak
     - 506
     - 510
     - 468
     - 472
   * - mso3_buf
     - tail
     - trough
     - 98
     - 106
     - 39
     - 46
   * - mso3_buf
     - pair
     - peak
     - 551
     - 552
     - 495
     - 497

The same test runs the OTA schematic in AC at tt, ss_hot and ff_cold, with zero-volt probes in the m1 and m4 drains. The mirror pole is found from the mirror's current gain at 1 kHz and 10 MHz, and the input capacitance is read at 1 MHz. Both must lie within 10 % of the tool. The figures of its runs are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - mirror pole, tool (MHz)
     - mirror pole, AC run (MHz)
     - Cin, tool (fF)
     - Cin, AC run (fF)
   * - tt
     - 26.4
     - 27.4
     - 41.0
     - 41.1
   * - ss_hot
     - 24.6
     - 25.4
     - 40.3
     - 40.6
   * - ff_cold
     - 29.8
     - 31.1
     - 42.0
     - 42.0

The tool's mirror pole lies 3 to 4 % below the AC run, so the stage model carries slightly more mirror lag than the schematic.

3. Bench
========

benches/ota.sp holds the output at vcm = vdd/2 with a voltage source and drives the inputs differentially about vcm, with 1 uA into ibias. It prints the supply current without the reference, Gm from a 2 mV sweep, Rout from a 20 mV sweep at the output, the output capacitance at 1 MHz, and the large-signal Gm at 90 mV and 130 mV peak as the fundamental of the output current over a 10 kHz sine. The table below compares ``signoff sim signoff/mso3.toml ota --schematic`` with the tool's figures from ``python -m draftsizer size``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Tool
     - Bench
     - Tool error
   * - tt
     - Gm (uS)
     - 32.58
     - 32.07
     - +1.6 %
   * - tt
     - Gm at 90 mV (uS)
     - 31.74
     - 31.26
     - +1.5 %
   * - tt
     - Gm at 130 mV (uS)
     - 30.79
     - 30.33
     - +1.5 %
   * - tt
     - Rout (MOhm)
     - 1.46
     - 1.48
     - -1.2 %
   * - ss_hot
     - Gm (uS)
     - 27.96
     - 27.55
     - +1.5 %
   * - ss_hot
     - Gm at 90 mV (uS)
     - 27.51
     - 27.03
     - +1.8 %
   * - ss_hot
     - Gm at 130 mV (uS)
     - 26.91
     - 26.43
     - +1.8 %
   * - ss_hot
     - Rout (MOhm)
     - 1.61
     - 1.61
     - -0.1 %
   * - ff_cold
     - Gm (uS)
     - 39.03
     - 38.29
     - +1.9 %
   * - ff_cold
     - Gm at 90 mV (uS)
     - 37.42
     - 36.96
     - +1.2 %
   * - ff_cold
     - Gm at 130 mV (uS)
     - 35.81
     - 35.37
     - +1.3 %
   * - ff_cold
     - Rout (MOhm)
     - 1.27
     - 1.30
     - -2.5 %

Every Gm of the tool lies within 1.9 % of the bench and every Rout within 2.5 %, inside the 5 % aim. The bench's supply current is 6.07 uA at tt, 5.99 uA at ss_hot and 6.14 uA at ff_cold. tests/test_ota.py repeats the tt Gm and Rout with a deck of its own, outside signoff, and holds the tool within 5 % of both.

4. Layout
=========

mso3_ota is drawn by draftsizer/layout/mos.py and draftsizer/layout/ota.py from the sizes in design.json. Every transistor is a row of two-finger units (source, gate, drain, gate, source) of 2 um fingers, whose gates join in a poly bar under the drain with one poly contact. Units of the same source share their source stripe. Each row has a dummy unit at both ends with every terminal on the row's rail and its own tap ring, a p-tap ring on vss for the nfet rows and an n-tap ring on vdd inside the nwell of the pfet row. lvt rows are covered by lvtn. Every source and drain stripe rises on met1 to a met2 track of its net above the row, every gate contact falls to a track below, and vertical met1 spines at the right join the tracks of each net from row to row. The ports are labelled on their spines.

The rows, from the bottom, are given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Order of units
   * - degeneration
     - 6 res_xhigh_po units (3 a side), 1.41 x 3.35 um
     - one series string from s1 to s2, both ends on top, in its own p-tap ring
   * - tail
     - nfet_01v8, L 2 um
     - dummy, m5, m7, m6, m5, m6, m5, m6, dummy (round robin, the reference among the tails)
   * - pair
     - nfet_01v8_lvt, L 0.5 um
     - dummy, then m1 m2 m2 m1 four times, then dummy (common centroid)
   * - mirror
     - pfet_01v8_lvt, L 2 um
     - dummy, m3, m4, m3, m4, m3, m4, dummy (interdigitated)

``signoff run signoff/mso3.toml`` passes drc, lvs and pex on the cell: no violation in either deck, 64 devices and 6 ports matched after parallel fingers and series units are merged, and 204 fF of wiring capacitance extracted. The cell measures 54 x 43 um (2334 um2 by signoff's figure).

The extracted bench (``signoff sim signoff/mso3.toml ota``) is set beside the schematic bench below.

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
     - 32.07
     - 31.26
     - 30.33
     - 1.482
     - 12.5
   * - tt
     - extracted
     - 32.07
     - 31.26
     - 30.33
     - 1.482
     - 57.1
   * - ss_hot
     - schematic
     - 27.55
     - 27.03
     - 26.43
     - 1.615
     - 13.1
   * - ss_hot
     - extracted
     - 27.55
     - 27.03
     - 26.43
     - 1.615
     - 58.6
   * - ff_cold
     - schematic
     - 38.29
     - 36.96
     - 35.37
     - 1.300
     - 11.9
   * - ff_cold
     - extracted
     - 38.29
     - 36.96
     - 35.37
     - 1.300
     - 55.5

The extraction adds capacitance only (signoff's default "c"), so every figure measured at DC or 10 kHz is unchanged to the printed digits, and the extracted Gm lies within 5 % of the schematic's at every corner. The output capacitance rises from 12 fF to 57 fF because the extracted devices carry their drain junction areas and the output net its wiring, which the schematic does not hold. The 57 fF is carried at z by the wiring file (ota_out_pf in designs/mso3_wiring.toml), 0.8 % of C.

5. Findings
===========

The OTA takes 3 uA a side, 7 uA with its reference, against the 6 uA of the plan's budget, so three OTAs take 21 uA instead of 18 uA. For the chosen size the corner farthest from the 1 MHz target in ratio is ss_hot, and its gm Rs of 1.11 at tt lies near the low end of the window.

The large-signal Gm at the regulated amplitude lies 2.5 to 5.8 % below the small-signal Gm over the four corners of ``python -m draftsizer size``. This is well below the 8 to 16 % by which Design review of the architecture, section 1 (finding DR-7), expects the large-signal transconductance to lower the frequency, because the degeneration linearises the pair.

The kit's res_xhigh_po carries its temperature coefficient on an expression resistor, which ngspice does not scale with temperature. The unit that ``python -m draftsizer size`` measures is 5732 Ohm at ss_hot and 5739 Ohm at ss_cold, so the resistor does not cancel the gm slope as architecture section 5.3 expects. The predicted frequency spans 0.753 to 1.267 MHz over the three sign-off corners with the sized buffer, inside the 0.7 to 1.3 MHz row. The low end lies 7.5 % above the row's lower edge and the high end 2.6 % below its upper edge.
