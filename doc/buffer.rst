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
- the headroom of architecture section 5.2 holds at every corner and at ss_cold (ss, -40 C, 1.62 V) with the inputs at the phase's 125 mV trough and peak, for the tails, the pairs, the output device and the sink, by the same test as the OTA's (doc/ota.rst, section 2),
- the ring's threshold (R1/R2)_th lies between 0.80 and 1.15 and at least 0.1 above the swapped-count ratio of 0.667 at the three sign-off corners, and
- the gain spread (one sigma) at the regulated amplitude is 0.8 % or less.

The search uses a two-pole model of the sized devices. The first stage has the degenerated Gm of each pair into the mirror's and the pairs' output conductance at xa, the second stage the output device's gm into its own and the sink's conductance and R1 + R2. The dominant pole is set by Cc with the Miller gain, the second by the output device's gm over the capacitance at w (the 0.1 pF amux3 input, the next OTA's input and 20 fF of wiring), and the nulling resistor of about 1/gm moves the zero out. Once a size is chosen, the tool runs the sized buffer's own small-signal AC run at every corner, with that load and R1 + R2, and fits the closed-loop response g0/(1 + s a1 + s^2 a2) to it at 10 Hz, 1 MHz and 10 MHz, with the capacitance at v from the same run. These replace the model in every prediction. g0, a1, a2 and the capacitance at v and z enter the theory module's stage as beta_v, beta_z and the buffer terms, together with the OTA's mirror pole (doc/ota.rst), so the threshold and the frequency count the buffer in full. The window of the threshold and the frequency row are checked again with the run's figures.

The gain spread is found from the kit's own mismatch. One ngspice run with mismatch switched on (seed 11) biases 40 pairs of the tail size at its gate voltage, and the spread of their current ratio gives one device's sigma. The gain's sensitivity to a tail current and to the string resistance is taken from the large-signal pair model at the regulated amplitude, and the string's sigma from the kit's res_xhigh_po coefficient of 4.64 % over the square root of w l for each unit. The spread counts these two terms only. The offset adds the pair devices, the tails through their strings, and the mirror's error current over the degenerated Gm, each from the same kind of run.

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
     - 4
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
     - 2 units a side, 4 between the sources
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

``python -m draftsizer size`` gives the buffer 19.0 uA with its reference, 6.0 uA of it in the output stage, well inside the 45 uA of the plan's budget. By the 95 % test its least headroom is 1 mV, at the tails at ss_cold, where the model's own VDS - VDSAT leaves 39 mV. tests/test_headroom.py holds the tool's VDS and VDS - VDSAT of the tails and pairs within 20 mV of ngspice at ss_cold (doc/ota.rst, section 2).

3. Bench
========

benches/buf.sp loads w with 100 kOhm to vcm (R1 + R2 at tt) and 150 fF, and drives v and z differentially about vcm with 1 uA into ibias. It prints the offset, the supply current without the reference, the small-signal gain from a 2 mV sweep, the gain and lag at 1 MHz and the -3 dB bandwidth from an AC run, and the gain and THD (harmonics 2 to 9) of a 125 mV peak sine at 100 kHz. The table below sets ``signoff sim signoff/mso3.toml buf --schematic --corner C`` at each corner beside the tool's figures from ``python -m draftsizer size``, both its two-pole model (under each corner's "model" in design.json) and its small-signal run (the corner's own figures). The model's gain at the regulated amplitude is its small-signal gain, since the pairs' compression cancels, and the tool does not predict THD. The supply of the model column is the sum of the sized bias currents.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Model
     - Run
     - Bench
   * - tt
     - gain, small signal
     - 0.9905
     - 0.9909
     - 0.9907
   * - tt
     - gain at 125 mV
     - 0.9905
     - --
     - 0.9894
   * - tt
     - lag at 1 MHz (deg)
     - 1.61
     - 1.78
     - 1.78
   * - tt
     - bandwidth (MHz)
     - 46.7
     - 41.2
     - 52.1
   * - tt
     - THD at 125 mV (%)
     - --
     - --
     - 0.42
   * - tt
     - supply without the reference (uA)
     - 18.0
     - --
     - 17.8
   * - ss_hot
     - gain, small signal
     - 0.9906
     - 0.9910
     - 0.9896
   * - ss_hot
     - gain at 125 mV
     - 0.9906
     - --
     - 0.9886
   * - ss_hot
     - lag at 1 MHz (deg)
     - 1.83
     - 2.27
     - 2.32
   * - ss_hot
     - bandwidth (MHz)
     - 41.6
     - 33.9
     - 41.8
   * - ss_hot
     - THD at 125 mV (%)
     - --
     - --
     - 0.42
   * - ss_hot
     - supply without the reference (uA)
     - 18.0
     - --
     - 17.7
   * - ff_cold
     - gain, small signal
     - 0.9905
     - 0.9909
     - 0.9920
   * - ff_cold
     - gain at 125 mV
     - 0.9905
     - --
     - 0.9904
   * - ff_cold
     - lag at 1 MHz (deg)
     - 1.38
     - 1.35
     - 1.32
   * - ff_cold
     - bandwidth (MHz)
     - 54.5
     - 51.7
     - 65.9
   * - ff_cold
     - THD at 125 mV (%)
     - --
     - --
     - 0.50
   * - ff_cold
     - supply without the reference (uA)
     - 18.0
     - --
     - 17.9

The small-signal gain of the model and of the run lies within 0.2 % of the bench at every corner, and so does the bench's gain at 125 mV against the model's. The model's lag lies 9 % below the bench's at tt, 21 % below at ss_hot and 4 % above at ff_cold, and its bandwidth lies 0.5 to 17 % below. The two-pole model holds no pole at the mirror's diode (xb) and no drain capacitance of the pairs, which is the likely cause of its short lag at tt and ss_hot. The run's lag lies within 0.05 degrees of the bench's at every corner, which is why the predictions use it. The run's bandwidth comes from a fit matched at 10 MHz and below, well short of the -3 dB point, and lies 19 to 22 % below the bench's.

The mismatch run (``signoff sim signoff/mso3.toml buf --schematic --corner tt --samples 20``) gives the spread below. Signoff prints one sigma over the 20 samples, 0.0151 for gain_amp and 0.0118 for gain_ss, which over the mean gain of 0.993 is a spread of 1.52 % and 1.19 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Tool
     - 20 samples
   * - gain spread at 125 mV (%)
     - 0.79
     - 1.52
   * - gain spread, small signal (%)
     - --
     - 1.19
   * - offset (mV)
     - 8.91
     - 9.81
   * - largest THD at 125 mV (%)
     - --
     - 2.22

The gain spread at the regulated amplitude is 1.52 % against the 0.8 % aim, a listed miss (miss:buffer_gain_spread_mc). This buffer is worse than the earlier one of 8 pair fingers and 3 degeneration units a side, for which the same 20-sample command gave 0.87 %. The corrected headroom test, with the pairs' VGS at the trough and peak and the saturation voltage interpolated, admitted the cheaper pair of 4 fingers with 2 units a side, and the size step, which keeps the first size that passes in its cheapest-first order, took it. The tool's spread model counts the tails and the strings only, and for this buffer it lies a third to a half below the run, well beyond the uncertainty of a 20-sample sigma (about 16 %). The offset's sigma lies 10 % above the tool's.

4. Ring
=======

benches/ring.sp closes three stages from the schematics of mso3_ota, mso3_buf and mso3_cap, with R1 and R2 as bench resistors so that the ratio can be swept, no amplitude loop and 0.1 pF on each phase. z1 starts 10 mV above vcm. ``python -m draftsizer ring`` runs it at each corner, first at the tool's threshold minus and plus 0.04 in R1/R2, then at the interpolated estimate minus and plus 0.01. Each run's envelope growth is fitted from 2 us on, from the first half cycle until the swing reaches 60 mV or falls below 0.5 mV, and the threshold is the ratio of zero growth between the two narrow runs, with the small-signal frequency interpolated there. A third run at 1.1 times that threshold goes on to 40 us, and its frequency and amplitude over the last 10 us are set against the tool's large-signal frequency at that amplitude. The ring is built from schematics, so the tool's side leaves the wiring estimate out here.

.. include:: ring_tables.rst

The tool's threshold, with the buffer's own run in the stage, lies within 0.01 of the ring's at every corner, inside the 0.02 aim. The ring's threshold lies at least 0.1 above the swapped-count ratio of 0.667 at every corner, so a ring with the counts swapped lies below its threshold. The planted fault itself needs the block's benches (fault:r1_below_r2).

The small-signal frequency lies 1.9 to 2.5 % below the tool's. It meets the 2 % aim at ss_hot only, and the misses at tt and ff_cold are listed (miss:ring_small_frequency). The tool's stage carries the OTA's mirror pole but no pole at the pair's sources, and a lag there is the likely cause. tests/test_headroom.py finds the tool's mirror pole and input capacitance within 10 % of an AC run of the OTA, with the mirror pole 3 to 4 % low (doc/ota.rst, section 2), so the lag that the tool misses lies elsewhere.

Without the loop the ring grows to 448 to 618 mVpp, far past the regulated 250 mVpp (Design review of the architecture, section 1, finding DR-1). Its frequency there lies 9.7 to 12.1 % below the tool's large-signal figure, against the 5 % aim, and the misses at all three corners are listed (miss:ring_large_frequency). The tool's figure counts the OTA's compression at the reached amplitude but not the buffers' clipping. This run only shows how the loop-less ring behaves, and the amplitude loop sets the real operating point.

``python -m draftsizer ring`` exits non-zero on a miss that signoff/pending does not list, and every miss above is listed there.
