=========================================
draftsizer: non-ideal study of the ring
=========================================

1. Design
=========

draftsizer predicts the threshold (R1/R2)_th and the frequency of the ring from the exact response of one stage, which is equation 27 of Electronically Tunable Voltage-Mode Multiphase Sinusoidal Oscillator with Low Output Impedance Nodes Employing VD-DIBAs (section 5) extended with the buffer's transfer errors of equation 17 and a one-pole buffer. The stage is

.. code-block:: text

   z / vin = gm / (gm + G + s (C + C- + Cz))
   v / w   = G2 / (G2 + G1 + Gv + s Cv)
   w (1 + s / 2 pi f_buffer) = beta_v v - beta_z z

where G is the conductance at z (G- + Gz), G1 = 1/R1 and G2 = 1/R2. An n-stage ring sits at threshold where the stage lags its inverted input by pi/n and its gain there is 1. ``draftsizer.theory.predict`` finds that frequency by a phase scan and bisection, and the threshold by bisection on R1 with R2 held, with a fixed number of steps. Without parasitics it returns equations 12 and 13 exactly (tests/test_theory.py).

The transfer-error gain is derived from the terminal equations of equation 17, which give w = beta_v v - beta_z z. With the divider v = w R1/(R1 + R2) this is

.. code-block:: text

   k = beta_z (R1 + R2) / (R1 + R2 - beta_v R1)

which falls for beta_v below 1. Equation 18 as printed puts beta_z and beta_v in the denominator and rises instead, and the tool keeps it only for comparison (``theory.printed_gain`` and ``theory.printed_threshold``). Section 4 shows that the behavioural ring follows the tool's form.

The paper's approximate forms are kept beside the exact root. Equations 30 and 31, taken to n stages, become

.. code-block:: text

   omega = tan(pi/n) (gm + G) / (C + C- + Cz)
   (R1 // Rv) / R2 >= sec(pi/n) (1 + G/gm) - 1

and they hold only while the frequency lies far below 1/(2 pi Cv (R1 // Rv)), the condition of equation 28. The buffer's own lag is about atan(k f / f_buffer) a stage, since the R1/R2 feedback divides its bandwidth by k, and ``theory.lag_prediction`` solves the ring with that lag alone.

2. Behavioural ring
===================

benches/ring_nonideal.sp is a linear macromodel of three stages referred to vcm, with one .param line for every term of the stage. Each stage has a transconductance into z with C, C- + Cz and G, a buffer that forms beta_v v - beta_z z through a one-pole network and drives w, and R2 and R1 with Gv and Cv at v. The deck is a study bench, so its elements are ideal by intent. It kicks z1 by 10 mV, runs 25 us with a 1 ns step (gear, second order) on one thread, and writes w1.

``python -m draftsizer nonideal`` runs the deck twice for every point of section 3, at the tool's threshold minus and plus 0.02 in R1/R2, each run in its own folder under build/study/runs and all runs in a process pool. ``draftsizer.envelope.fit`` takes the extrema of w1 from 5 us on, after the fast real mode of the ring has died away, and fits the logarithm of the half difference of successive extrema against time for the growth rate and the times of the maxima for the period. The ring's threshold is the ratio of zero growth, interpolated between the two runs, and its frequency is interpolated to that ratio in the same way. In that run the envelope grows and decays by about 3.8 % a microsecond at plus and minus 0.02 at the base point (the growth columns of build/study/nonideal.csv), which is far above the resolution of the fit.

The base point is given in the following table. Every other term is zero, and beta_v and beta_z are 1.

.. list-table::
   :header-rows: 1

   * - Term
     - Base value
   * - gm
     - 27 uS
   * - C
     - 7 pF
   * - R2
     - 40 kOhm (held, R1 varies)
   * - f_buffer
     - 1 THz (no pole in effect)
   * - n
     - 3

A point agrees where the ring's frequency lies within 2 % of the tool's, the ring's threshold within 0.01 of the tool's, and the ring's threshold between the two runs. The command prints one line for each point and exits non-zero when any point misses.

3. Results
==========

The tables below come from one run of ``python -m draftsizer nonideal`` (``make study`` in CI writes them to build/study, and signoff's rebuilt check holds them equal to the committed copy). In each, "tool" is the exact root, "ring" the behavioural ring, and "form" the approximate form named above the table. All 29 points agree. The largest frequency error is -0.008 % (Cv of 500 fF), and the largest threshold difference, which the command prints to five decimals, is -0.00004 (Cv of 500 fF).

.. include:: nonideal_tables.rst

4. Equation 18 as printed
=========================

At beta_v = 0.99 and beta_z = 1 the three forms give the thresholds below, from the run of section 3.

.. list-table::
   :header-rows: 1

   * - Form
     - (R1/R2)_th
   * - tool, from the terminal equations (equation 17)
     - 1.0204
   * - equation 18 as printed
     - 0.9608
   * - behavioural ring
     - 1.0204

The ring follows the tool's form to the fourth decimal, and equation 18 as printed is 0.060 low. The same holds for beta_z alone (tool 1.0202, printed 0.9800, ring 1.0202 at 0.99), so the tool's own form stays in the sizing.

5. Findings
===========

The findings below rest on the run of section 3. The forms of equations 30 and 31 match the exact root for G, C- + Cz and Rv, where they are exact. They miss the capacitance at v (section 3.5). At 500 fF, with R1 near 34 kOhm at threshold, the pole of equation 28 lies at about 9 MHz, only nine times the ring frequency, and the threshold falls from 1.0000 to 0.8576 with the frequency 10 % lower. Even 50 fF takes off 0.022, so the tool carries Cv in its prediction and the buffer sizing must count the capacitance at v.

The buffer pole acts as architecture section 1 describes. At 200, 100 and 50 MHz (section 3.8) the threshold falls to 0.965, 0.935 and 0.883, and the lag form atan(k f / f_buffer) matches the exact root, since a one-pole buffer closed around R1 and R2 has exactly that lag.

With G at 0.6 uS and 7.9 pF at z, the tool and the ring reproduce the exact root quoted in Design review of the architecture, section 1.2 (finding DR-18), to within 0.0005 (section 3.9): 1.0444 with an ideal buffer, 1.0116 at 200 MHz, 0.9823 at 100 MHz and 0.9317 at 50 MHz. Adding 50 fF at v to the 100 MHz case takes off another 0.016, inside the 0.015 to 0.02 that the review gives.

6. Limits of the study
======================

The ring is linear, so the study says nothing about amplitude, the large-signal transconductance of the OTA or the amplitude loop. Only n = 3 is simulated, and the tool's forms for five and seven phases are checked against equations 12 and 13 alone. The transistor-level ring, where the terms come from the sized OTA and buffer, is reported in doc/buffer.rst, section 4.
