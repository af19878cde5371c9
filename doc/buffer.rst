==========================================
mso3_buf: differential difference buffer
==========================================

1. Design
=========

mso3_buf forms w = (v - z) + vcm for its stage. It is a two-stage differential difference amplifier in unity feedback. The signal pair takes v against z and the feedback pair takes w against vcm, and both are split-tail nfet_01v8_lvt pairs with a res_xhigh_po string between their sources, like the OTA's. Their drains meet at two nodes, xa (v and vcm) and xb (z and w), loaded by a pfet_01v8_lvt mirror with its diode on xb. A class-A pfet_01v8_lvt stage on xa with an nfet_01v8 sink drives w, and a MiM capacitor in series with a res_xhigh_po nulling resistor compensates it between xa and w. The buffer holds its own reference diode, so the bias block hands it a current.

In unity feedback v - z equals w - vcm, so each pair carries the whole phase amplitude differentially (Design review of the architecture, section 1.2, finding DR-19). The gain is the ratio of the two pairs' transconductance, so their compression cancels and only their mismatch sets the gain's spread. The degeneration is there to hold that mismatch down as the amplitude grows, and section 3 gives the spread both in small signal and at the regulated amplitude.

The ports are given in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - v
     - input
     - the R1, R2 junction of the stage
   * - z
     - input
     - the stage capacitor's node
   * - vcm
     - input
     - common-mode reference
   * - w
     - output
     - stage output, a phase of the ring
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

``python -m draftsizer size`` tries pair lengths of 0.5 and 1 um, 4, 8 or 12 fingers of 2 um, tails of 3 to 5 uA a side in 2, 4, 6 or 8 fingers of 2 x 4 um a microampere, 3, 4 or 6 degeneration units a side, an output stage at one or two times the mirror's current and a Cc of 8, 10 or 12 um square. The size that designs/mso3_wiring.toml was extracted from is taken first, and the others in order of supply current, then tail fingers, degeneration units, Cc and pair fingers. The degeneration strings and the nulling resistor use the buffer's own res_xhigh_po segment of 2.85 x 6.9 um ([buffer] in designs/mso3.toml), four times the area of the array's 1.41 x 3.35 um segment for about the same resistance (4986 Ohm against 4997 Ohm at tt). A size is kept only where

- the buffer's current, reference included, is 45 uA or less,
- the tails, the pairs, the output device and the sink keep 50 mV of headroom at tt, ss_hot, ff_cold and ss_cold (ss, -40 C, 1.62 V), with the inputs at the trough and peak of both the regulated 250 mVpp and the 300 mVpp start-up swing, by the same test as the OTA's (doc/ota.rst, section 2.2),
- the ring's threshold (R1/R2)_th lies between 0.80 and 1.15 and at least 0.1 above the swapped-count ratio of 0.667 at the three sign-off corners, and
- the model's gain spread (one sigma) at the regulated amplitude is 0.65 % or less, an aim under the 0.8 % limit that leaves room for the pairs and the mirror, which the model leaves out, and for the uncertainty of a 20-sample run.

The threshold is aimed 0.01 above the higher of its two low edges, at 0.81, because the chosen buffer's own wiring moves it once drawn. A size that meets the edge but not the aim is passed over while a later candidate reaches the aim. The size that the wiring file was extracted from is the exception and is kept at the edge, so that a drawn buffer stays while it meets every window.

The search uses a two-pole model of the sized devices. The first stage has the degenerated Gm of each pair into the mirror's and the pairs' output conductance at xa, the second stage the output device's gm into its own and the sink's conductance and R1 + R2. The dominant pole is set by Cc with the Miller gain, the second by the output device's gm over the capacitance at w (the 0.1 pF amux3 input, the next OTA's input and the wiring at w), and the nulling resistor of about 1/gm moves the zero out. The capacitance at xa holds the output device's gate, 10 fF beside it and the wiring at xa. The next OTA's input capacitance comes from the OTA's own run (doc/ota.rst, section 2.4). Once a size is chosen, the tool runs the sized buffer's own small-signal AC run at every corner, with that load and R1 + R2, and fits the closed-loop response g0/(1 + s a1 + s^2 a2) to it at 10 Hz, 1 MHz and 10 MHz, with the capacitance at v from the same run. These replace the model in every prediction. g0, a1, a2 and the capacitance at v and z enter the theory module's stage as beta_v, beta_z and the buffer terms, together with the OTA's Gm, input capacitance and mirror pole from its own run, so the threshold and the frequency count the buffer in full. The window of the threshold and the frequency row are checked again with the run's figures.

The wiring comes from designs/mso3_wiring.toml. It is 101.2 fF at w and 55.7 fF at v, each the mean of the three stages with every cell on the node. The model counts the wiring at xa, v and w. The run carries the wiring at the buffer's inner nodes as capacitors to vss and adds the wiring at v to the capacitance at v that it reads. The inner nodes' wiring is given in the following table.

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring (fF)
   * - xa
     - 78.0
   * - xb
     - 66.8
   * - cm
     - 23.3
   * - s1a
     - 85.4
   * - s1b
     - 72.6
   * - s2a
     - 84.6
   * - s2b
     - 72.3

The gain spread is found from the kit's own mismatch terms. The kit's nfet_01v8 draws only a threshold shift, 3.356 mV um over the square root of l w for each finger, scaled by the finger's width and length as its subcircuit's delvto line gives, so a tail's current spread is that threshold sigma times the tail's gm/ID from the tables. The gain's sensitivity to a tail current and to the string resistance is taken from the large-signal pair model at the regulated amplitude, and the string's sigma from the kit's res_xhigh_po coefficient of 4.64 % over the square root of w l for each segment. The spread counts these two terms only. The offset adds the pair devices and the mirror, each from one ngspice run with mismatch switched on (seed 11) that biases 40 pairs of the device at its gate voltage, and the tails through their strings.

The pair type and the regulated amplitude are not searched, and vcm is chosen by the size step for both cells (doc/ota.rst, section 2.2). The pairs are nfet_01v8_lvt. A pfet_01v8_lvt pair is not tried, since at ss_cold and 1.62 V the input's start-up peak of 1.04 V (0.89 V of vcm and 150 mV) leaves only 0.58 V to vdd for its source-gate voltage and its tail. The sizes chosen by ``make`` on designs/mso3.toml with designs/mso3_wiring.toml (build/mso3/design.json) are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - L (um)
     - Fingers of 2 um
     - Current
   * - each of the four pair devices
     - nfet_01v8_lvt
     - 1
     - 8
     - 5 uA
   * - each of the four tails
     - nfet_01v8
     - 4
     - 10
     - 5 uA
   * - reference diode
     - nfet_01v8
     - 4
     - 2
     - 1 uA
   * - degeneration, each pair
     - res_xhigh_po 2.85 x 6.9 um
     - --
     - 3 units a side, 6 between the sources
     - none at rest
   * - mirror, each side
     - pfet_01v8_lvt
     - 1
     - 10
     - 10 uA
   * - output device
     - pfet_01v8_lvt
     - 1
     - 10
     - 10 uA
   * - sink
     - nfet_01v8
     - 4
     - 20
     - 10 uA
   * - Cc and nulling resistor
     - cap_mim_m3_1, res_xhigh_po 2.85 x 6.9 um
     - --
     - 8 x 8 um, 2 units
     - --

The buffer takes 31.0 uA with its reference, 10.0 uA of it in the output stage, inside the 45 uA of the plan's budget. The tool's figures at each corner, from the same run, are given in the following table. They count the drawn cells' wiring from designs/mso3_wiring.toml, both in the stage and in the OTA's and buffer's own runs. The gain, lag and bandwidth are the buffer run's, the threshold and the frequency are the stage's predictions with both cells' runs, and the least headroom is the buffer's binding margin at the 300 mVpp start-up swing.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain
     - lag at 1 MHz (deg)
     - bandwidth (MHz)
     - (R1/R2)th
     - frequency (MHz)
     - least headroom (mV)
   * - tt
     - 0.9921
     - 1.71
     - 40.8
     - 0.816
     - 0.943
     - 182 (tail)
   * - ss_hot
     - 0.9921
     - 2.18
     - 34.2
     - 0.828
     - 0.743
     - 93 (tail)
   * - ff_cold
     - 0.9923
     - 1.30
     - 50.4
     - 0.805
     - 1.223
     - 265 (tail)
   * - ss_cold
     - 0.9936
     - 1.94
     - 40.9
     - --
     - --
     - 52 (tail)

The threshold at ff_cold lies under the 0.81 aim and 0.005 above the 0.80 edge, which the step accepts because this is the size that designs/mso3_wiring.toml was extracted from. At vcm = 0.55 of vdd the buffer's tails bind both cells at every corner (doc/ota.rst, section 2.2), with 73 mV at ss_cold with the regulated swing. The gain spread at tt is 0.44 % with an offset of 9.40 mV (one sigma). tests/test_headroom.py checks the tool's VDS and VDS - VDSAT of the tails and pairs against ngspice at ss_cold (doc/ota.rst, section 2.5).

3. Bench
========

benches/buf.sp loads w with 100 kOhm to vcm (R1 + R2 at tt) and 150 fF, and drives v and z differentially about vcm with 1 uA into ibias. vcm is vdd times vcm_fraction, 0.55, from cells/mso3_operating.spice. It prints the offset, the supply current without the reference, the small-signal gain from a 2 mV sweep, the gain and lag at 1 MHz and the -3 dB bandwidth from an AC run, and the gain and THD (harmonics 2 to 9) of a 125 mV peak sine at 100 kHz. The table below sets ``signoff sim signoff/mso3.toml buf --schematic --corner C`` at each corner beside the tool's figures from build/mso3/design.json, both its two-pole model (under each corner's "model") and its small-signal run (the corner's own figures). The model's gain at the regulated amplitude is its small-signal gain, since the pairs' compression cancels, and the tool does not predict THD. The supply of the model column is the sum of the sized bias currents.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Model
     - Run
     - Bench
   * - tt
     - gain, small signal
     - 0.9920
     - 0.9921
     - 0.9920
   * - tt
     - gain at 125 mV
     - 0.9920
     - --
     - 0.9918
   * - tt
     - lag at 1 MHz (deg)
     - 1.56
     - 1.71
     - 1.61
   * - tt
     - bandwidth (MHz)
     - 42.8
     - 40.8
     - 58.1
   * - tt
     - THD at 125 mV (%)
     - --
     - --
     - 0.20
   * - tt
     - supply without the reference (uA)
     - 30.0
     - --
     - 30.0
   * - ss_hot
     - gain, small signal
     - 0.9919
     - 0.9921
     - 0.9910
   * - ss_hot
     - gain at 125 mV
     - 0.9919
     - --
     - 0.9907
   * - ss_hot
     - lag at 1 MHz (deg)
     - 1.78
     - 2.18
     - 2.10
   * - ss_hot
     - bandwidth (MHz)
     - 38.1
     - 34.2
     - 46.9
   * - ss_hot
     - THD at 125 mV (%)
     - --
     - --
     - 0.19
   * - ss_hot
     - supply without the reference (uA)
     - 30.0
     - --
     - 29.8
   * - ff_cold
     - gain, small signal
     - 0.9921
     - 0.9923
     - 0.9932
   * - ff_cold
     - gain at 125 mV
     - 0.9921
     - --
     - 0.9929
   * - ff_cold
     - lag at 1 MHz (deg)
     - 1.33
     - 1.30
     - 1.19
   * - ff_cold
     - bandwidth (MHz)
     - 49.9
     - 50.4
     - 73.3
   * - ff_cold
     - THD at 125 mV (%)
     - --
     - --
     - 0.21
   * - ff_cold
     - supply without the reference (uA)
     - 30.0
     - --
     - 30.1

The model and the run count the drawn buffer's wiring and the stage's load at w, about 232 fF at tt with the next OTA's input and the wiring, where the schematic bench holds no wiring and 150 fF. Their gains are read at DC, where the wiring does not act. The small-signal gain of the model and of the run lies within 0.11 % of the bench at every corner, and so does the bench's gain at 125 mV against the model's (0.12 %).

The model's lag lies 9 % below the run's at tt and 18 % below at ss_hot, and 2 % above at ff_cold. Against the bench it lies 3 % below at tt, 16 % below at ss_hot and 12 % above at ff_cold. The two-pole model holds no pole at the mirror's diode (xb) and no drain capacitance of the pairs, which is the likely cause of its short lag at tt and ss_hot. The run's lag lies 0.08 to 0.11 degrees above the bench's, the share of the wiring and the larger load. The same runs without the wiring, which the size step keeps for the schematic ring study (the "schematic" record of design.json), give 1.61, 2.06 and 1.21 degrees at tt, ss_hot and ff_cold in the fitted form, within 0.04 degrees of the bench. The run's bandwidth comes from a fit matched at 10 MHz and below, well short of the -3 dB point. It lies 27 to 31 % below the bench's, and the model's 19 to 32 % below.

3.1 Gain spread
---------------

The mismatch run (``signoff sim signoff/mso3.toml buf --schematic --corner tt --samples 20``) gives the spread below, with the same run over 100 samples beside it. Signoff prints one sigma over the samples, 0.00337 for gain_amp and 0.00361 for gain_ss over 20 samples, and 0.00432 and 0.00462 over 100, which over the mean gain of the samples (0.990 over 20, 0.992 over 100) is the spread given. The tool's figures come from build/mso3/design.json.

.. list-table::
   :header-rows: 1

   * - Figure
     - Tool
     - 20 samples
     - 100 samples
   * - gain spread at 125 mV (%)
     - 0.44
     - 0.34
     - 0.44
   * - gain spread, small signal (%)
     - --
     - 0.36
     - 0.47
   * - offset (mV)
     - 9.40
     - 8.82
     - 10.8
   * - largest THD at 125 mV (%)
     - --
     - 0.56
     - 1.26

The gain spread at the regulated amplitude is 0.34 % over 20 samples and 0.44 % over 100, inside the 0.8 % limit with a margin far larger than the uncertainty of a 20-sample sigma (about 16 %). The tool's 0.440 % lies 1 % above the 100-sample run's 0.436 %, although its model leaves out the pairs and the mirror. The offset sigma of the 100-sample run lies 15 % above the tool's.

The spread was found by runs of the same bench in which one group of devices was made free of mismatch, with copies of the kit's models whose mismatch terms were set to zero, so that every other device kept its own draw on each seed. They were made on an earlier buffer (8 pair fingers of L 1 um, tails of 6 fingers of L 2 um, 3 segments of 1.41 x 3.35 um a side) and were not repeated at the present sizes. They are given in the following table.

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - Samples
     - spread at 125 mV (%)
     - spread, small signal (%)
   * - all
     - 20
     - 0.87
     - 0.77
   * - all
     - 100
     - 0.99
     - 0.85
   * - tails only
     - 100
     - 0.79
     - 0.60
   * - strings only
     - 100
     - 0.59
     - 0.62
   * - all but tails and strings
     - 20
     - 0.21
     - 0.11
   * - pairs only
     - 20
     - 0.03
     - 0.03
   * - mirror only
     - 20
     - 0.14
     - 0.07

The tails and the strings set almost all of the spread, the tails the larger part at 125 mV. The tool's tail term had come from a 40-pair run at seed 11, which read one tail's sigma as 1.02 %, where the kit's threshold term with gm/ID gives 1.52 % and runs of 200 pairs gave 1.46 to 1.61 %. With the tail term corrected the model reads 0.94 % for that buffer, against 0.99 % over 100 samples. Five attempts at the limit were made, each a change of the size step, and each measured by the 20-sample run at tt. They are given in the following table, with the sizes of that time, and were not rerun.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change of the size step
     - Size chosen
     - spread at 125 mV (%)
     - spread, small signal (%)
   * - 1
     - tail term from the kit's threshold mismatch, 0.65 % aim, 1 to 8 degeneration units a side
     - none: at every vcm the nearest buffer kept a spread of 0.68 % or a threshold of 0.799 at ff_cold, below the 0.80 window
     - --
     - --
   * - 2
     - as 1, tails of L 4 um in 2 to 8 fingers a microampere, 1 to 3 units
     - tails of 24 fingers, 1 unit a side
     - 1.21 (16 of 20 runs)
     - 0.73 (15 runs)
   * - 3
     - as 2, 3, 4 or 6 units a side
     - tails of 24 fingers, 3 units a side
     - 0.76 (19 of 20 runs)
     - 0.67
   * - 4
     - strings of 2.85 x 6.9 um segments, the tail term of the 40-pair run
     - pairs of L 0.5 um, 2 units a side, tails of 12 fingers of L 2 um
     - 1.23
     - 0.86
   * - 5
     - 3 and 4 together, candidates ordered by tail fingers after current
     - pairs of 12 fingers of L 1 um, tails of 12 fingers of L 4 um, 3 units a side
     - 0.59
     - 0.46

Attempts 2 and 3 lost runs to an ngspice error in the operating point of some samples, which benches/buf.sp now avoids by setting the output's starting point at vcm. Attempt 4 shows the old tail term letting a cheaper buffer through. Attempt 5 was the design at vcm = 0.52 of vdd, at 19.0 uA, before the size step counted the drawn cells' wiring. The same step with the wiring chose the present buffer (section 2).

4. Ring
=======

benches/ring.sp closes three stages from the schematics of mso3_ota, mso3_buf and mso3_cap, with R1 and R2 as bench resistors so that the ratio can be swept, no amplitude loop and 0.1 pF on each phase, at the size step's vcm. z1 starts 10 mV above vcm. ``python -m draftsizer ring`` runs it at tt, ss_hot, ff_cold and ss_cold, first at the tool's threshold minus and plus 0.04 in R1/R2, then at the interpolated estimate minus and plus 0.01, each run 20 us long. Each run's envelope growth is fitted from 2 us on, from the first half cycle until the swing reaches 60 mV or falls below 0.5 mV, and the threshold is the ratio of zero growth between the two narrow runs, with the small-signal frequency interpolated there. A third run at 1.1 times that threshold goes on to 40 us, and its frequency and amplitude over the last 10 us are set against the tool's large-signal frequency at that amplitude. A fourth run, the large start, begins with z1 300 mV above vcm at 0.02 under the ring's own threshold and also goes on to 40 us, and its peak-to-peak swing from 30 us on must stay under the regulated 250 mVpp. The ring is built from schematics, so the tool's side takes the size step's runs of the cells without wiring and counts none here. The study runs in CI (``make ring``), and signoff's rebuilt check holds doc/ring_tables.rst equal to the run.

.. include:: ring_tables.rst

The tool's threshold, with both cells' runs in the stage, lies within 0.005 of the ring's at every point, inside the 0.02 aim (``make ring`` in CI, doc/ring_tables.rst). The ring's threshold lies at least 0.1 above the swapped-count ratio of 0.667 at every point, so a ring with the counts swapped lies below its threshold. The planted fault itself needs the block's benches (fault:r1_below_r2).

The small-signal frequency lies 0.89 to 1.31 % below the tool's, inside the 2 % aim at every point, so signoff/pending lists no miss for it. The OTA's own run carries the lag at the pair's sources into the stage through its fitted mirror pole (doc/ota.rst, section 2.4), where the model's pole held the mirror alone.

Without the loop the ring grows to 499 to 707 mVpp, far past the regulated 250 mVpp (Design review of the architecture, section 1, finding DR-1). Its frequency there lies 2.3 % above the tool's large-signal figure at tt, 2.6 % at ss_hot and 3.0 % at ff_cold, inside the 5 % aim, and 8.8 % above at ss_cold, whose miss is listed (miss:ring_large_frequency). The tool's figure counts the OTA's compression at the reached amplitude but not the buffers' clipping. This run only shows how the loop-less ring behaves, and the amplitude loop sets the real operating point.

From the large start the swing falls to 58 mVpp at tt, 106 mVpp at ss_hot and 26 mVpp at ff_cold after 30 us, under 250 mVpp. At ss_cold it stays at 1063 mVpp, the clipped mode that the review found at vdd/2 (Design review of the architecture, section 1.3, finding DR-24), now at the vcm of 0.55 of vdd that the size step keeps with the drawn cells' wiring. It is listed as miss:ring_large_start.

``python -m draftsizer ring`` exits non-zero on a miss that signoff/pending does not list, and every miss above is listed there.

5. Layout
=========

mso3_buf is drawn by draftsizer/layout/buf.py with the row, string and spine generators of mso3_ota (doc/ota.rst, section 4) and the MiM unit of mso3_cap. Each MOS row is a row of two-finger units with a dummy unit at both ends and its own tap ring, every source and drain rises to a met2 track above its row and every gate falls to one below, and met1 spines at the right join each net from row to row. The ports are labelled on their spines in the cell's top.

The units of a matched group are placed common-centroid. Where one row of a group would be wider than 100 um, the group is folded into the fewest rows that fit, each device takes the same share of units in every row (any remainder in the middle row or in rows placed symmetrically about it), and each row is centred on the cell's axis, so that every device's centroid falls on the group's centre in y and within half a unit of it in x. The tails' five units a device leave one unit of each in the middle row, which puts their centroids 0.4 of a unit off the centre in x. The rows, from the bottom, are given in the following table, with the order of units in each.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Order of units
   * - strings
     - res_xhigh_po 2.85 x 6.9 um
     - dummy, rs1 and rs2 interleaved as A B B A three times, dummy, rz (2 segments), dummy
   * - tail, first and third
     - nfet_01v8, L 4 um
     - dummy, m5a m6a m5b m6b m6b m5b m6a m5a, dummy
   * - tail, second
     - nfet_01v8, L 4 um
     - dummy, m6b m6a m9 m5a m5b, dummy
   * - sink, two rows
     - nfet_01v8, L 4 um
     - dummy, five units of m8, dummy
   * - pair
     - nfet_01v8_lvt, L 1 um
     - dummy, m1a m2a m1b m2b twice, then the same mirrored, dummy
   * - mirror and output
     - pfet_01v8_lvt, L 1 um
     - dummy, m3 m4 m7 m3 m4 m7 m3 m4 m7 m7 m4 m7 m3 m4 m3, dummy

The gain is the ratio of the two pairs' transconductance, so the four pair devices share one arrangement in which a unit of the signal pair (m1a, m1b) and one of the feedback pair (m2a, m2b) alternate, except at the centre. The four tails and the reference share one arrangement over three rows. The two degeneration strings are interleaved segment by segment about one centroid, so that a gradient across the row moves both alike. Each string runs through its segments from left to right, with neighbours linked in met1 at their heads and the others by met2 hops across the heads between them. Cc is an 8 x 8 um cap_mim_m3_1 above the spines of w and cm, with its met3 bottom plate on w and its capm and met4 on cm, each reached from its spine by a via1 and via2 stack.

``signoff run signoff/mso3.toml --only pex`` extracts the cell drawn at these sizes and matches it to the schematic, with 24 devices and 14 nets matched after parallel fingers and series segments are merged. The whole ``signoff run signoff/mso3.toml`` of a clean-clone CI run at these sizes passes drc, lvs and pex on the cell and gives its area as 11332 um2 (111 x 102 um), and five of its seven MOS rows hold the tails and the sink at L 4 um. tests/test_buf_layout.py holds each matched device's centroid within one unit of its group's centre in x and within one row in y, the strings' centroids equal, the drawn fingers and segments equal to the schematic's, every port labelled, two builds byte-identical, and refuses a zero or odd finger count, no degeneration segment, and a Cc side outside the kit's 2 to 30 um.

6. Extracted buffer
===================

The extracted bench (``signoff sim signoff/mso3.toml buf --corner C``) is set beside the schematic bench (the same with ``--schematic``) below. The extraction adds capacitance only (signoff's default "c").

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Schematic
     - Extracted
   * - tt
     - gain, small signal
     - 0.99202
     - 0.99202
   * - tt
     - gain at 125 mV
     - 0.99175
     - 0.99176
   * - tt
     - lag at 1 MHz (deg)
     - 1.61
     - 1.91
   * - tt
     - bandwidth (MHz)
     - 58.1
     - 42.7
   * - tt
     - THD at 125 mV (%)
     - 0.20
     - 0.20
   * - tt
     - offset (mV)
     - 0.05
     - 0.05
   * - tt
     - supply without the reference (uA)
     - 30.0
     - 30.0
   * - ss_hot
     - gain, small signal
     - 0.99100
     - 0.99100
   * - ss_hot
     - gain at 125 mV
     - 0.99067
     - 0.99068
   * - ss_hot
     - lag at 1 MHz (deg)
     - 2.10
     - 2.46
   * - ss_hot
     - bandwidth (MHz)
     - 46.9
     - 35.6
   * - ss_hot
     - THD at 125 mV (%)
     - 0.19
     - 0.19
   * - ss_hot
     - offset (mV)
     - -0.01
     - -0.01
   * - ss_hot
     - supply without the reference (uA)
     - 29.8
     - 29.8
   * - ff_cold
     - gain, small signal
     - 0.99321
     - 0.99323
   * - ff_cold
     - gain at 125 mV
     - 0.99293
     - 0.99293
   * - ff_cold
     - lag at 1 MHz (deg)
     - 1.19
     - 1.44
   * - ff_cold
     - bandwidth (MHz)
     - 73.3
     - 52.6
   * - ff_cold
     - THD at 125 mV (%)
     - 0.21
     - 0.21
   * - ff_cold
     - offset (mV)
     - 0.06
     - 0.06
   * - ff_cold
     - supply without the reference (uA)
     - 30.1
     - 30.1

The gains agree within 0.00003, and THD, offset and supply to the printed digits, since they are read at DC or at 100 kHz. The lag at 1 MHz rises by 17 to 21 % and the bandwidth falls by 24 to 28 % at the three corners. The extraction (``signoff run signoff/mso3.toml --only pex``) holds 624.7 fF in 135 capacitors, most of it to vss and ibias, with 78.0 fF on xa, 66.8 fF on xb and 77.3 fF on w. Runs of the extracted tt netlist of the earlier buffer (12 pair fingers, tails of 12 fingers at 3 uA a side) with groups of its capacitors taken out found the wiring at the Miller node xa and at the output w to set most of the change. They were not repeated at the present sizes.

The size step's buffer run carries the wiring file's values (section 2), and its load at w of about 232 fF at tt lies within 6 fF of the extracted bench's 150 fF and the cell's own 77.3 fF on w. Its lag at 1 MHz still lies 0.20 degrees short of the extracted bench at tt, 0.28 at ss_hot and 0.13 at ff_cold (1.71, 2.18 and 1.30 degrees against 1.91, 2.46 and 1.44). The wiring file counts every capacitor on a net as one to ground, where the extraction couples xa to w (8.3 fF) across the output stage and xa to xb (24.8 fF), and the extracted devices carry their junction areas, which the schematic leaves out. These are the likely causes of the remaining gap.

The mismatch run on the extracted cell (``signoff sim signoff/mso3.toml buf --corner tt --samples 20``) is set beside the schematic's in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, 20 samples
     - Extracted, 20 samples
   * - gain spread at 125 mV (%)
     - 0.34
     - 0.43
   * - gain spread, small signal (%)
     - 0.36
     - 0.41
   * - offset (mV)
     - 8.82
     - 12.4
   * - largest THD at 125 mV (%)
     - 0.56
     - 0.80

The extracted cell meets the 0.8 % limit at the regulated amplitude. Its nominal gains equal the schematic's, so the extraction moves no gain. The extracted netlist lists its devices in another order and holds the dummies, so each seed draws other values for each device, and the two 20-sample figures differ by the spread of two independent estimates (about 23 % one sigma for the ratio). The largest THD is the largest of 20 samples and moves with the draw in the same way.

The ring study of section 4 was run at tt with the extracted mso3_ota and mso3_buf in place of their schematics and the schematic capacitor array (``make ring-extracted`` before it took the extracted array and the four points), and once with the extracted buffer alone (``python -m draftsizer ring --points tt`` with a cells folder holding the extracted buffer and the schematic OTA and capacitor array). Both were run at the earlier sizes (12 pair fingers and 3 uA tails in the buffer, 24 MiM units, vcm 0.52 of vdd) and are not repeated at the present ones. They are set beside the schematic ring of the same sizes in the following table, and the tool's figures there come from the schematics' runs and hold no wiring of the cells.

.. list-table::
   :header-rows: 1

   * - Ring at tt
     - (R1/R2)th
     - small-signal (kHz)
     - reached (mVpp)
     - frequency there (kHz)
     - large start after 30 us (mVpp)
   * - tool
     - 0.790
     - 1035.1
     - --
     - --
     - --
   * - schematic cells
     - 0.792
     - 1029.2
     - 527
     - 829.7
     - 74
   * - extracted buffer
     - 0.759
     - 996.3
     - 532
     - 807.0
     - 75
   * - extracted OTA and buffer
     - 0.754
     - 987.3
     - 532
     - 797.7
     - 76

At those sizes both cells extracted took the threshold down by 0.038 and the small-signal frequency by 4.1 %, past the 0.02 and 2 % aims that the study holds the tool to on schematics, and the extracted buffer alone accounted for 0.033 and 3.2 % of it. Its extra lag of 0.43 degrees a stage at 1 MHz, from the wiring at xa and w, turns each stage's phase, so the ring runs slower and needs a smaller R1/R2 to start. The size step now counts that wiring in the buffer's model and run (section 2), and the ring study on the extracted mso3_ota, mso3_buf and mso3_cap at the four points (``make ring-extracted``, doc/ring_extracted.rst, out of CI) reads the threshold within 0.009 of the tool's and the small-signal frequency 1.46 to 2.28 % under it, against -6.5 to -8.6 % before (mso3 datasheet, section 5).

