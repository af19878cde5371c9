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

``python -m draftsizer size`` tries pair lengths of 0.5 and 1 um, 4, 8 or 12 fingers of 2 um, tails of 3 to 5 uA a side in 2 or 4 fingers a microampere, 1 to 3 degeneration units a side, an output stage at one or two times the mirror's current and a Cc of 8, 10 or 12 um square, cheapest first. A size is kept only where

- the buffer's current, reference included, is 45 uA or less,
- the tails, the pairs, the output device and the sink keep 50 mV of headroom at tt, ss_hot, ff_cold and ss_cold (ss, -40 C, 1.62 V), with the inputs at the trough and peak of both the regulated 250 mVpp and the 300 mVpp start-up swing, by the same test as the OTA's (doc/ota.rst, section 2.2),
- the ring's threshold (R1/R2)_th lies between 0.80 and 1.15 and at least 0.1 above the swapped-count ratio of 0.667 at the three sign-off corners, and
- the gain spread (one sigma) at the regulated amplitude is 0.8 % or less.

The search uses a two-pole model of the sized devices. The first stage has the degenerated Gm of each pair into the mirror's and the pairs' output conductance at xa, the second stage the output device's gm into its own and the sink's conductance and R1 + R2. The dominant pole is set by Cc with the Miller gain, the second by the output device's gm over the capacitance at w (the 0.1 pF amux3 input, the next OTA's input and 20 fF of wiring), and the nulling resistor of about 1/gm moves the zero out. The next OTA's input capacitance comes from the OTA's own run (doc/ota.rst, section 2.4). Once a size is chosen, the tool runs the sized buffer's own small-signal AC run at every corner, with that load and R1 + R2, and fits the closed-loop response g0/(1 + s a1 + s^2 a2) to it at 10 Hz, 1 MHz and 10 MHz, with the capacitance at v from the same run. These replace the model in every prediction. g0, a1, a2 and the capacitance at v and z enter the theory module's stage as beta_v, beta_z and the buffer terms, together with the OTA's Gm, input capacitance and mirror pole from its own run, so the threshold and the frequency count the buffer in full. The window of the threshold and the frequency row are checked again with the run's figures.

The gain spread is found from the kit's own mismatch. One ngspice run with mismatch switched on (seed 11) biases 40 pairs of the tail size at its gate voltage, and the spread of their current ratio gives one device's sigma. The gain's sensitivity to a tail current and to the string resistance is taken from the large-signal pair model at the regulated amplitude, and the string's sigma from the kit's res_xhigh_po coefficient of 4.64 % over the square root of w l for each unit. The spread counts these two terms only. The offset adds the pair devices, the tails through their strings, and the mirror's error current over the degenerated Gm, each from the same kind of run.

The pair type and the regulated amplitude are not searched, and vcm is chosen by the size step for both cells (doc/ota.rst, section 2.2). The pairs are nfet_01v8_lvt. A pfet_01v8_lvt pair is not tried, since at ss_cold and 1.62 V the input's start-up peak of 1.01 V (0.86 V of vcm and 150 mV) leaves only 0.61 V to vdd for its source-gate voltage and its tail. The sizes chosen are listed below.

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
     - 3 uA
   * - each of the four tails
     - nfet_01v8
     - 2
     - 6
     - 3 uA
   * - reference diode
     - nfet_01v8
     - 2
     - 2
     - 1 uA
   * - degeneration, each pair
     - res_xhigh_po 1.41 x 3.35 um
     - --
     - 3 units a side, 6 between the sources
     - none at rest
   * - mirror, each side
     - pfet_01v8_lvt
     - 1
     - 6
     - 6 uA
   * - output device
     - pfet_01v8_lvt
     - 1
     - 6
     - 6 uA
   * - sink
     - nfet_01v8
     - 2
     - 12
     - 6 uA
   * - Cc and nulling resistor
     - cap_mim_m3_1, res_xhigh_po
     - --
     - 8 x 8 um, 3 units
     - --

``python -m draftsizer size`` gives the buffer 19.0 uA with its reference, 6.0 uA of it in the output stage, well inside the 45 uA of the plan's budget. By the 95 % test its least headroom is 50 mV, at the tails at ss_cold with the 300 mVpp start-up swing, where the model's own VDS - VDSAT leaves 83 mV. With the regulated swing the same tails keep 72 mV (104 mV by VDS - VDSAT). These tails bind the headroom of both cells at every point, and so they set vcm (doc/ota.rst, section 2.2). With both cells' runs in the stage the tool's threshold (R1/R2)_th is 0.817 at tt, 0.828 at ss_hot and 0.807 at ff_cold. tests/test_headroom.py checks the tool's VDS and VDS - VDSAT of the tails and pairs against ngspice at ss_cold (doc/ota.rst, section 2.5).

3. Bench
========

benches/buf.sp loads w with 100 kOhm to vcm (R1 + R2 at tt) and 150 fF, and drives v and z differentially about vcm with 1 uA into ibias. vcm is vdd times vcm_fraction, 0.53, from cells/mso3_operating.spice. It prints the offset, the supply current without the reference, the small-signal gain from a 2 mV sweep, the gain and lag at 1 MHz and the -3 dB bandwidth from an AC run, and the gain and THD (harmonics 2 to 9) of a 125 mV peak sine at 100 kHz. The table below sets ``signoff sim signoff/mso3.toml buf --schematic --corner C`` at each corner beside the tool's figures from ``python -m draftsizer size``, both its two-pole model (under each corner's "model" in design.json) and its small-signal run (the corner's own figures). The model's gain at the regulated amplitude is its small-signal gain, since the pairs' compression cancels, and the tool does not predict THD. The supply of the model column is the sum of the sized bias currents.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Model
     - Run
     - Bench
   * - tt
     - gain, small signal
     - 0.9893
     - 0.9898
     - 0.9897
   * - tt
     - gain at 125 mV
     - 0.9893
     - --
     - 0.9888
   * - tt
     - lag at 1 MHz (deg)
     - 1.87
     - 2.05
     - 2.05
   * - tt
     - bandwidth (MHz)
     - 41.5
     - 35.7
     - 45.9
   * - tt
     - THD at 125 mV (%)
     - --
     - --
     - 0.31
   * - tt
     - supply without the reference (uA)
     - 18.0
     - --
     - 18.0
   * - ss_hot
     - gain, small signal
     - 0.9894
     - 0.9898
     - 0.9883
   * - ss_hot
     - gain at 125 mV
     - 0.9894
     - --
     - 0.9875
   * - ss_hot
     - lag at 1 MHz (deg)
     - 2.13
     - 2.63
     - 2.69
   * - ss_hot
     - bandwidth (MHz)
     - 36.7
     - 29.2
     - 36.8
   * - ss_hot
     - THD at 125 mV (%)
     - --
     - --
     - 0.30
   * - ss_hot
     - supply without the reference (uA)
     - 18.0
     - --
     - 17.9
   * - ff_cold
     - gain, small signal
     - 0.9895
     - 0.9900
     - 0.9912
   * - ff_cold
     - gain at 125 mV
     - 0.9895
     - --
     - 0.9902
   * - ff_cold
     - lag at 1 MHz (deg)
     - 1.60
     - 1.55
     - 1.51
   * - ff_cold
     - bandwidth (MHz)
     - 48.5
     - 45.0
     - 58.2
   * - ff_cold
     - THD at 125 mV (%)
     - --
     - --
     - 0.36
   * - ff_cold
     - supply without the reference (uA)
     - 18.0
     - --
     - 18.1

The small-signal gain of the model and of the run lies within 0.2 % of the bench at every corner, and so does the bench's gain at 125 mV against the model's. The model's lag lies 9 % below the bench's at tt, 21 % below at ss_hot and 5 % above at ff_cold. Its bandwidth lies 9 % below the bench's at tt and 17 % below at ff_cold, and matches it at ss_hot. The two-pole model holds no pole at the mirror's diode (xb) and no drain capacitance of the pairs, which is the likely cause of its short lag at tt and ss_hot. The run's lag lies within 0.06 degrees of the bench's at every corner, which is why the predictions use it. The run's bandwidth comes from a fit matched at 10 MHz and below, well short of the -3 dB point, and lies 20 to 23 % below the bench's.

The mismatch run (``signoff sim signoff/mso3.toml buf --schematic --corner tt --samples 20``) gives the spread below. Signoff prints one sigma over the 20 samples, 0.00866 for gain_amp and 0.00761 for gain_ss, which over a mean gain near 0.99 is a spread of 0.87 % and 0.77 %. The tool's figures come from ``python -m draftsizer size``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Tool
     - 20 samples
   * - gain spread at 125 mV (%)
     - 0.76
     - 0.87
   * - gain spread, small signal (%)
     - --
     - 0.77
   * - offset (mV)
     - 9.94
     - 8.06
   * - largest THD at 125 mV (%)
     - --
     - 1.90

The gain spread at the regulated amplitude is 0.87 % against the 0.8 % aim, a listed miss (miss:buffer_gain_spread_mc), while the small-signal spread of 0.77 % meets it. The tool's 0.76 % lies 13 % below the run, inside the uncertainty of a 20-sample sigma (about 16 %), but its spread model counts the tails and the strings only and leaves a margin of only 0.04 % to the aim. The run's offset sigma lies 19 % below the tool's.

4. Ring
=======

benches/ring.sp closes three stages from the schematics of mso3_ota, mso3_buf and mso3_cap, with R1 and R2 as bench resistors so that the ratio can be swept, no amplitude loop and 0.1 pF on each phase, at the size step's vcm. z1 starts 10 mV above vcm. ``python -m draftsizer ring`` runs it at tt, ss_hot, ff_cold and ss_cold, first at the tool's threshold minus and plus 0.04 in R1/R2, then at the interpolated estimate minus and plus 0.01, each run 20 us long. Each run's envelope growth is fitted from 2 us on, from the first half cycle until the swing reaches 60 mV or falls below 0.5 mV, and the threshold is the ratio of zero growth between the two narrow runs, with the small-signal frequency interpolated there. A third run at 1.1 times that threshold goes on to 40 us, and its frequency and amplitude over the last 10 us are set against the tool's large-signal frequency at that amplitude. A fourth run, the large start, begins with z1 300 mV above vcm at 0.02 under the ring's own threshold and also goes on to 40 us, and its peak-to-peak swing from 30 us on must stay under the regulated 250 mVpp. The ring is built from schematics, so the tool's side leaves the wiring estimate out here. The study runs in CI (``make ring``), and signoff's rebuilt check holds doc/ring_tables.rst equal to the run.

.. include:: ring_tables.rst

The tool's threshold, with both cells' runs in the stage, lies within 0.006 of the ring's at every point, inside the 0.02 aim. The ring's threshold lies at least 0.1 above the swapped-count ratio of 0.667 at every point, so a ring with the counts swapped lies below its threshold. The planted fault itself needs the block's benches (fault:r1_below_r2).

The small-signal frequency lies 0.16 to 0.46 % below the tool's, inside the 2 % aim at every point, so signoff/pending lists no miss for it. The OTA's own run carries the lag at the pair's sources into the stage through its fitted mirror pole (doc/ota.rst, section 2.4), where the model's pole held the mirror alone.

Without the loop the ring grows to 472 to 668 mVpp, far past the regulated 250 mVpp (Design review of the architecture, section 1, finding DR-1). Its frequency there lies 5.1 to 5.9 % below the tool's large-signal figure at tt, ss_hot and ff_cold, and 25.4 % below at ss_cold, where the ring reaches its largest swing of 668 mVpp. Against the 5 % aim the misses at all four points are listed (miss:ring_large_frequency). The tool's figure counts the OTA's compression at the reached amplitude but not the buffers' clipping. This run only shows how the loop-less ring behaves, and the amplitude loop sets the real operating point.

From the large start the swing falls to 77 mVpp at tt, 131 mVpp at ss_hot, 36 mVpp at ff_cold and 178 mVpp at ss_cold after 30 us, under 250 mVpp at every point. With vcm at 0.53 of vdd no point holds the clipped mode that the review found at vdd/2 (Design review of the architecture, section 1.3, finding DR-24).

``python -m draftsizer ring`` exits non-zero on a miss that signoff/pending does not list, and every miss above is listed there.
