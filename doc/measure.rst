================================================
draftsizer.measure: figures of the ring benches
================================================

1. Use
======

``python -m draftsizer.measure FILE [--vdd 1.8]`` is the post script of the ring benches. It reads the bench's wrdata file, written with wr_vecnames set as ``wrdata FILE v(en) v(w1) v(w2) v(w3) i(vdd)``, and prints freq_mhz, phase_deg (three values), amp_mismatch_pct, thd_pct (one a phase), settle_us, amp_mvpp (one a phase) and idd_ua as defined in architecture section 4. Every figure is taken over the last ten whole cycles. A phase under 20 mVpp counts as stopped, and then only amp_mvpp is printed. settle_us is left out where a phase's swing still moves by more than 1 % of its final value over the last ten cycles, or where the run ends less than 50 us after en rises. A missing, empty, truncated or garbled file, or one whose header names other columns, stops the script with the file and line and prints no figure. tests/test_measure.py holds cases just inside and just past each limit, unequal amplitudes and spacings in every order, a ring in the reverse sequence (240 degrees), decaying and growing rings, stopped phases and each kind of broken file.

2. Comparison with ngspice
==========================

tests/compare_measure.py runs benches/ring.sp at tt with R1/R2 = 0.87, vcm at 0.52 of vdd and R2 of 8 units, for 40 us at a 5 ns step, with en added as a 1 ns ramp at the start. It reads the same run with draftsizer.measure and with ngspice's meas (frequency over ten periods, phase from the rising crossings) and fourier (harmonics 2 to 9 of the last period). The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - draftsizer.measure
     - ngspice
   * - freq_mhz
     - 0.83102
     - 0.83102
   * - phase_deg, p1, p2, p3
     - 120.00, 120.00, 120.00
     - 120.02, 119.97, 120.01
   * - thd_pct, w1, w2, w3
     - 4.939, 4.939, 4.939
     - 4.938, 4.938, 4.939

Both agree within 0.2 % in frequency, 0.3 degree in phase and 0.1 percentage point in THD, the tolerances at which the script marks a miss and exits non-zero. The run also gives amp_mvpp of 526.1 a phase and idd_ua of 77.37. settle_us and idd_ua were not compared with ngspice. No bench of the block writes this file yet, since osc.sp and loop.sp follow with the amplitude loop.
