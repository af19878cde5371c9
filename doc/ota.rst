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

``python -m draftsizer gmid`` sweeps nfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt over VGS from 0 to 1.8 V in 10 mV steps, VDS from 0.05 to 1.8 V in 50 mV steps and L of 0.5, 1, 2 and 4 um, for one finger of 2 um, at tt, ss_hot, ff_cold and ss_cold (ss, -40 C, the headroom corner). nfet_01v8_lvt has a body axis of 0, 0.2 and 0.4 V, since the pair's sources sit about 0.35 V above the substrate. Each sweep is one ngspice run on one thread in its own folder, with the model lines composed as signoff composes them. The tables (build/gmid) are interpolated in the logarithm of current and conductance, and a query outside the grid is refused. One off-grid point (L 1 um, VGS 0.5125 V, VDS 0.625 V, VSB 0.1 V at tt) lies within 0.2 % in drain current and 0.8 % in gm of a direct operating point (tests/test_gmid.py). The 20 sweeps took 5.8 s with ``--jobs 2`` on two cores of the development machine, and a second run gave byte-identical tables.

``python -m draftsizer size`` measures one resistor unit and one MiM unit of the design at each corner with ngspice, then tries every pair length (0.5, 1 and 2 um), pair width (2 to 16 fingers), tail current (2, 3 or 4 times the 1 uA reference) and degeneration (1 to 8 units a side). A size is kept only where gm Rs lies between 1 and 1.5 at tt, the headroom of architecture section 5.2 holds at every corner with the phase at its peak, and the predicted frequency lies within the frequency row at the three sign-off corners. Of those, the size whose corner frequencies lie closest to the 1 MHz target in ratio is chosen. The headroom check asks, at ss_cold and 1.62 V as well as at each sign-off corner, that the tail keeps its saturation voltage below the lowest source, that the pair stays saturated below the mirror diode, and that the output device stays saturated at the highest output. A device counts as saturated where its current reaches 95 % of the line through its currents at 0.6 V and 0.9 V, so channel-length modulation is not taken for triode.

The large-signal transconductance is the fundamental of the output current over a sine across the inputs, per volt of its peak. The pair's current is solved from VGS(I + i) - VGS(I - i) + 2 Rs (1 + gmbs/gm) i = vd with VGS from the tables. At the regulated amplitude of 250 mVpp the inputs see sin(pi/3) of the phase peak, 108 mV. The predicted frequency comes from ``theory.predict`` with the large-signal Gm, the corner's C, the wiring estimate of 0.66 pF at z and the OTA's own 57 fF (designs/mso3_wiring.toml), Gout, the mirror pole, and the sized buffer.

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

The tool's figures at each corner, from the same command, are given below. The frequency is the large-signal prediction with the sized buffer, and the mirror pole enters the stage as the half of the output current that passes the mirror.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gm (uS)
     - Gm at 108 mV (uS)
     - Rout (MOhm)
     - gm Rs
     - mirror pole (MHz)
     - least headroom (mV)
     - frequency (MHz)
   * - tt
     - 32.53
     - 31.35
     - 1.47
     - 1.11
     - 27.7
     - 119 (tail)
     - 0.948
   * - ss_hot
     - 27.93
     - 27.27
     - 1.61
     - 1.08
     - 25.8
     - 57 (tail)
     - 0.740
   * - ff_cold
     - 38.89
     - 36.69
     - 1.26
     - 1.14
     - 31.3
     - 230 (tail)
     - 1.244
   * - ss_cold
     - 32.21
     - 30.94
     - 1.41
     - 1.55
     - 37.4
     - 19 (tail)
     - 0.843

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
     - 32.53
     - 32.07
     - +1.4 %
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
     - 1.47
     - 1.48
     - -1.1 %
   * - ss_hot
     - Gm (uS)
     - 27.93
     - 27.55
     - +1.4 %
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
     - 0.0 %
   * - ff_cold
     - Gm (uS)
     - 38.89
     - 38.29
     - +1.6 %
   * - ff_cold
     - Gm at 90 mV (uS)
     - 37.33
     - 36.96
     - +1.0 %
   * - ff_cold
     - Gm at 130 mV (uS)
     - 35.74
     - 35.37
     - +1.0 %
   * - ff_cold
     - Rout (MOhm)
     - 1.26
     - 1.30
     - -2.8 %

Every Gm of the tool lies within 1.8 % of the bench, inside the 5 % aim. The bench's supply current is 6.07 uA at tt, 5.99 uA at ss_hot and 6.14 uA at ff_cold. tests/test_ota.py repeats the tt Gm and Rout with a deck of its own, outside signoff.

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
     - 8 res_xhigh_po units, 1.41 x 3.35 um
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

The OTA needs 3 uA a side, 7 uA with its reference, against the 6 uA of the plan's budget. At 2 uA a side the best size within gm Rs of 1 to 1.5 reaches only 0.63 MHz at ss_hot with an ideal buffer (a one-off search over the same grid with the tail held at 2 uA, outside the flow), since gmbs adds about 17 % to the degeneration. Three OTAs then take 21 uA instead of 18 uA. With the buffer's lag in the stage the sizing settles on gm Rs near 1.1, the low end of its window, so that ss_hot stays inside the frequency row.

The large-signal loss at the regulated amplitude is only 2 to 6 %, well below the 8 to 16 % of the design review (finding DR-7), because the degeneration and the body term linearise the pair.

The kit's res_xhigh_po carries its temperature coefficient on an expression resistor, which ngspice does not scale with temperature. The measured unit is 5732 Ohm at ss_hot and 5739 Ohm at ss_cold, so the resistor does not cancel the gm slope as architecture section 5.3 expects. The predicted frequency spans 0.740 to 1.244 MHz over the three corners with the sized buffer, inside the 0.7 to 1.3 MHz row with 6 % margin below and 4 % above.
