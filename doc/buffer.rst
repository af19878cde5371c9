==========================================
mso3_buf: differential difference buffer
==========================================

1. Design
=========

mso3_buf forms w = (v - z) + vcm for its stage. It is a two-stage differential difference amplifier in unity feedback. The signal pair takes v against z and the feedback pair takes w against vcm, and both are split-tail nfet_01v8_lvt pairs with a res_xhigh_po string between their sources, like the OTA's. Their drains meet at two nodes, xa (v and vcm) and xb (z and w), loaded by a pfet_01v8_lvt mirror with its diode on xb. A class-A pfet_01v8_lvt stage on xa with an nfet_01v8 sink drives w, and a MiM capacitor in series with a res_xhigh_po nulling resistor compensates it between xa and w. The buffer holds its own reference diode, so the bias block hands it a current.

In unity feedback v - z equals w - vcm, so each pair carries the whole phase amplitude differentially (design review, finding DR-19). The gain is the ratio of the two pairs' transconductance, so their compression cancels and only their mismatch sets the gain's spread. The degeneration keeps that mismatch nearly independent of the amplitude.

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

``python -m draftsizer size`` tries pair lengths of 0.5 and 1 um, 4 to 12 fingers of 2 um, tails of 3 to 5 uA a side in 2 or 4 fingers a microampere, 1 to 3 degeneration units a side, an output stage at one or two times the mirror's current and a Cc of 8, 10 or 12 um square, cheapest first. A size is kept only where

- the buffer's current, reference included, is 45 uA or less,
- the headroom of architecture section 5.2 holds at every corner and at ss_cold (ss, -40 C, 1.62 V) with the phase at its 125 mV peak, for the tails, the pairs, the output device and the sink,
- the ring's threshold (R1/R2)_th lies between 0.80 and 1.15 and at least 0.1 above the swapped-count ratio of 0.667 at the three sign-off corners, and
- the gain spread (one sigma) at the regulated amplitude is 0.8 % or less.

The search uses a two-pole model of the sized devices. The first stage has the degenerated Gm of each pair into the mirror's and the pairs' output conductance at xa, the second stage the output device's gm into its own and the sink's conductance and R1 + R2. The dominant pole is set by Cc with the Miller gain, the second by the output device's gm over the capacitance at w (the 0.1 pF amux3 input, the next OTA's input and 20 fF of wiring), and the nulling resistor of about 1/gm moves the zero out. Once a size is chosen, the tool runs the sized buffer's own small-signal AC run at every corner, with that load and R1 + R2, and fits the closed-loop response g0/(1 + s a1 + s^2 a2) to it at 10 Hz, 1 MHz and 10 MHz, with the capacitance at v from the same run. These replace the model in every prediction. g0, a1, a2 and the capacitance at v and z enter the theory module's stage as beta_v, beta_z and the buffer terms, together with the OTA's mirror pole (doc/ota.rst), so the threshold and the frequency count the buffer in full. The window of the threshold and the frequency row are checked again with the run's figures.

The gain spread is found from the kit's own mismatch. One ngspice run with mismatch switched on (seed 11) biases 40 pairs of the tail size at its gate voltage, and the spread of their current ratio gives one device's sigma. The gain's sensitivity to a tail current and to the string resistance is taken from the large-signal pair model at the regulated amplitude, and the string's sigma from the kit's res_xhigh_po coefficient of 4.64 % over the square root of w l for each unit. The offset adds the pair devices, the tails through their strings, and the mirror's error current over the degenerated Gm, each from the same kind of run.

The pair type, vcm and the regulated amplitude are not searched. The tool checks the design file's vcm (half of vdd) and amplitude (250 mVpp) with nfet_01v8_lvt pairs, and a pfet_01v8_lvt pair is not tried, since at ss_cold and 1.62 V its 0.72 V source-gate voltage above a 0.94 V input peak leaves no room for a tail. The sizes chosen are listed below.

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
     - 6 units between the sources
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

The buffer takes 19 uA with its reference, well inside the 45 uA of the plan's budget.

3. Bench
========

benches/buf.sp loads w with 100 kOhm to vcm (R1 + R2 at tt) and 150 fF, and drives v and z differentially about vcm with 1 uA into ibias. It prints the offset, the supply current without the reference, the small-signal gain from a 2 mV sweep, the gain and lag at 1 MHz and the -3 dB bandwidth from an AC run, and the gain and THD (harmonics 2 to 9) of a 125 mV peak sine at 100 kHz. The table below sets ``signoff sim signoff/mso3.toml buf --schematic`` beside the tool's figures from ``python -m draftsizer size``, both its two-pole model and its small-signal run (design.json, the model under each corner's "model"). The model's gain at the regulated amplitude is its small-signal gain, since the pairs' compression cancels, and the tool does not predict THD.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Model
     - Run
     - Bench
   * - tt
     - gain, small signal
     - 0.9894
     - 0.9899
     - 0.9897
   * - tt
     - gain at 125 mV
     - 0.9894
     - --
     - 0.9888
   * - tt
     - lag at 1 MHz (deg)
     - 1.88
     - 2.06
     - 2.06
   * - tt
     - bandwidth (MHz)
     - 42.0
     - --
     - 45.7
   * - tt
     - THD at 125 mV (%)
     - --
     - --
     - 0.32
   * - tt
     - supply without the reference (uA)
     - 18.0
     - --
     - 17.9
   * - ss_hot
     - gain, small signal
     - 0.9894
     - 0.9899
     - 0.9883
   * - ss_hot
     - gain at 125 mV
     - 0.9894
     - --
     - 0.9876
   * - ss_hot
     - lag at 1 MHz (deg)
     - 2.13
     - 2.64
     - 2.70
   * - ss_hot
     - bandwidth (MHz)
     - 37.2
     - --
     - 36.6
   * - ss_hot
     - THD at 125 mV (%)
     - --
     - --
     - 0.32
   * - ss_hot
     - supply without the reference (uA)
     - 18.0
     - --
     - 17.8
   * - ff_cold
     - gain, small signal
     - 0.9894
     - 0.9900
     - 0.9913
   * - ff_cold
     - gain at 125 mV
     - 0.9894
     - --
     - 0.9902
   * - ff_cold
     - lag at 1 MHz (deg)
     - 1.60
     - 1.56
     - 1.52
   * - ff_cold
     - bandwidth (MHz)
     - 49.2
     - --
     - 57.8
   * - ff_cold
     - THD at 125 mV (%)
     - --
     - --
     - 0.37
   * - ff_cold
     - supply without the reference (uA)
     - 18.0
     - --
     - 17.9

The gain lies within 0.2 % of the bench at every corner. The model's lag lies up to 21 % below the bench's and its bandwidth up to 15 %, the worst being the lag at ss_hot, where the two-pole model leaves out the mirror's pole and the pairs' drain capacitance inside the loop. The run's lag lies within 0.06 degrees of the bench's, which is why the predictions use it. The run's bandwidth is not given, since its fit holds near 1 MHz only.

The mismatch run (``signoff sim signoff/mso3.toml buf --schematic --corner tt --samples 20``) gives the spread below, as the one-sigma figures that signoff prints over the 20 samples.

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
     - 0.76
   * - offset (mV)
     - 10.0
     - 8.1

The gain spread at the regulated amplitude is 0.87 % against the 0.8 % aim, a listed miss (miss:buffer_gain_spread_mc). The tool's 0.76 % and the run's 0.87 % differ by less than the uncertainty of a 20-sample sigma (about 16 %), but the aim is not met. A sizing that aimed at 85 % of the limit found no size in its grid (nearest 0.76 %), so larger resistor units for the buffer's strings are the next step. The largest THD over the samples is 1.9 %, from the samples with the largest offset, which the mirror dominates.

4. Ring
=======

benches/ring.sp closes three stages from the schematics of mso3_ota, mso3_buf and mso3_cap, with R1 and R2 as bench resistors so that the ratio can be swept, no amplitude loop and 0.1 pF on each phase. z1 starts 10 mV above vcm. ``python -m draftsizer ring`` runs it at each corner, first at the tool's threshold minus and plus 0.04 in R1/R2, then at the interpolated estimate minus and plus 0.01. Each run's envelope growth is fitted from 2 us on, from the first half cycle until the swing reaches 60 mV or falls below 0.5 mV, and the threshold is the ratio of zero growth between the two narrow runs, with the small-signal frequency interpolated there. A third run at 1.1 times that threshold goes on to 40 us, and its frequency and amplitude over the last 10 us are set against the tool's large-signal frequency at that amplitude. The ring is built from schematics, so the tool's side leaves the wiring estimate out here.

.. include:: ring_tables.rst

The tool's threshold, with the buffer's own run in the stage, lies within 0.01 of the ring's at every corner, inside the 0.02 aim. The small-signal frequency lies 2.1 to 2.6 % below the tool's, just past the 2 % aim, and the misses are listed in signoff/pending (miss:ring_small_frequency, miss:ring_large_frequency). An AC run of one stage's schematic at tt and R1/R2 = 0.85 shows the OTA lagging about 0.4 degrees more at 1 MHz than the tool's model with its mirror pole, which the tool does not yet carry. Before the buffer's run replaced its two-pole model, the ring's threshold lay 0.021 and 0.033 below the tool's at tt and ss_hot, since the model's lag was up to 21 % short. The ring's threshold lies at least 0.1 above the swapped-count ratio of 0.667 at every corner (0.776 at ff_cold), so the R1-below-R2 fault stops it.

Without the loop the ring grows until the buffers clip, to 470 to 640 mVpp, far past the regulated 250 mVpp (design review, finding DR-21). Its frequency there lies 7.5 to 8.6 % below the tool's large-signal figure, which counts the OTA's compression but not the buffer's clipping. This run only shows how the loop-less ring behaves, and the amplitude loop sets the real operating point.
