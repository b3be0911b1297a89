Trim end codes
==============

The trim must leave the receiver working at both ends of its range, not
only at the codes that the search finds. This record holds one run of every
bench of the locked rows at codes 0 and 15, at ss_cold and at ff_hot, made
outside CI with ``make trim-ends`` at commit 2a56f1d on the extracted core
(the other blocks as schematics), without mismatch samples. The runs are in
``build/trim-ends/``, one folder for each bench. Code 0 gives the lowest
bias current (about -23 % against code 8) and code 15 the highest (about
+35 %). The rows at code 8 are those of the CI run.

Bias start-up
-------------

The bias starts from PD release and from a 10 us supply ramp at both codes.
settle_ns is the time from release to the last sample outside 5 % of the
final IREP (bias_startup, at most 150 ns). A ramp gives 0 because the band
is reached before the ramp ends.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - settle_ns, PD release
     - settle_ns, supply ramp
     - IREP (FAST)
   * - ss_cold
     - 0
     - 68.6 ns
     - 0
     - 6.36 uA
   * - ss_cold
     - 15
     - 52.4 ns
     - 0
     - 11.04 uA
   * - ff_hot
     - 0
     - 80.4 ns
     - 0
     - 8.45 uA
   * - ff_hot
     - 15
     - 61.2 ns
     - 0
     - 15.12 uA

Loops, noise and power-down
---------------------------

Worst figure over both codes at each corner, with the case that gave it.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss_cold
     - ff_hot
   * - tia_pm (tia_loop, 0 and 200 uA, both ranges)
     - at least 50 deg
     - 58.06 deg (FAST, 0 uA, code 15)
     - 70.33 deg (FAST, 200 uA, code 15)
   * - tia_bw_fast (tia_loop, FAST, 0 uA)
     - at least 350 MHz
     - 350.27 MHz (code 15); 370.44 MHz at code 0
     - 498.99 MHz (code 15)
   * - tia_bw_slow (tia_loop, SLOW, 0 uA)
     - at least 70 MHz
     - 95.37 MHz (code 0)
     - 95.01 MHz (code 0)
   * - replica_pm (replica_loop, both ranges)
     - at least 50 deg
     - 71.94 deg (FAST, code 15)
     - 85.40 deg (FAST, code 0)
   * - fast_noise (noise, FAST, to 350 MHz)
     - at most 500 nA rms
     - 42.90 nA (code 15)
     - 55.05 nA (code 15)
   * - slow_noise (noise, SLOW, to 70 MHz)
     - at most 200 nA rms
     - 7.32 nA (code 15)
     - 11.60 nA (code 15)
   * - pd_current (powerdown)
     - at most 2 uA at ff_hot
     - below 0.001 uA
     - 1.079 uA (code 15); 1.058 uA at code 0
   * - model_bw (model_fit, FAST)
     - -10 % to 10 %
     - -3.56 % (code 15); -2.67 % at code 0
     - 4.74 % (code 0); 2.93 % at code 15

The SLOW loop at 200 uA and ss_cold never reaches 0 dB at either code (DC
loop gain -4.0 dB), which the loop step reports as 180 degrees, as it does
at code 8. The noise bench feeds each code's own threshold current, so its
FAST input at ss_cold is 6.36 uA at code 0 and 11.05 uA at code 15.

Whole receiver on PRBS7
-----------------------

No case has a bit error. Each cell gives the errors, wake_ns, and DOUT's eye
width and height (eye_width_ui, eye_height_mv). The ss_cold runs at 1.32 V of fast_20u_ss_cold_high gave no
error either.

.. list-table::
   :header-rows: 1

   * - Case
     - ss_cold, code 0
     - ss_cold, code 15
     - ff_hot, code 0
     - ff_hot, code 15
   * - FAST, 20 uA p-p
     - 0 errors, 26 ns, 0.774 UI, 100.7 mV
     - 0 errors, 26 ns, 0.799 UI, 137.6 mV
     - 0 errors, 26 ns, 0.923 UI, 101.4 mV
     - 0 errors, 38 ns, 0.690 UI, 56.7 mV
   * - FAST, 200 uA p-p
     - 0 errors, 26 ns, 0.448 UI, 87.1 mV
     - 0 errors, 26 ns, 0.687 UI, 169.0 mV
     - 0 errors, 14 ns, 0.554 UI, 94.7 mV
     - 0 errors, 14 ns, 0.684 UI, 178.4 mV
   * - FAST, 400 uA p-p
     - 0 errors, 26 ns, 0.468 UI, 83.9 mV
     - 0 errors, 26 ns, 0.694 UI, 166.1 mV
     - 0 errors, 14 ns, 0.580 UI, 94.1 mV
     - 0 errors, 14 ns, 0.692 UI, 177.8 mV
   * - SLOW, 4 uA p-p
     - 0 errors, 30 ns, 0.810 UI, 106.9 mV
     - 0 errors, 30 ns, 0.910 UI, 157.2 mV
     - 0 errors, 10 ns, 0.920 UI, 109.2 mV
     - 0 errors, 30 ns, 0.752 UI, 57.4 mV

At code 15 and ff_hot the FAST threshold is 15.0 uA, three quarters of the
20 uA swing, so DOUT's eye there is the thinnest of the table in height,
and at code 0 and ss_cold the threshold is 6.4 uA, so the 200 uA eye is the
thinnest in width. Neither code is one that the search would choose at
these corners (12 at ss, 4 at ff).
