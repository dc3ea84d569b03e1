.. Written by eupyx study (make study) from frontend/study.py; do not edit.

Run: ``make study`` on 2026-12-23 with ngspice-45.

.. list-table:: The reference channel: 20 fC, ti = 450 ns unless named, ENC from 1 kHz to 100 MHz
   :header-rows: 1

   * - Figure
     - Reference
     - Equations
     - ngspice
   * - FWHM at ti = 16 ns (ns)
     - 83
     - 71
     - 71
   * - FWHM at ti = 120 ns (ns)
     - 196
     - 154
     - 154
   * - FWHM at ti = 450 ns (ns)
     - 336
     - 259
     - 259
   * - FWHM at ti = 1200 ns (ns)
     - 461
     - 352
     - 352
   * - FWHM at ti = 15000 ns (ns)
     - 698
     - 491
     - 491
   * - gain at 10 pF (mV/fC)
     - 4.50 (fit), 4.12 (66 mV per 1e5 e)
     - 4.48
     - 4.48
   * - gain at 100 pF (mV/fC)
     - --
     - 3.47
     - 3.47
   * - ENC at 10 pF (e rms)
     - 315
     - 730
     - 730
   * - ENC at 100 pF (e rms)
     - 2230
     - 4754
     - 4754
   * - ENC slope, 10 to 100 pF (e/pF)
     - 21.3
     - 44.7
     - 44.7

.. list-table:: ENC of the reference channel under each reading (equations, ti = 450 ns)
   :header-rows: 1

   * - Reading
     - 10 pF (e)
     - 100 pF (e)
     - slope (e/pF)
   * - whole circuit, noise integrated (taken)
     - 730
     - 4754
     - 44.7
   * - equation 3.2 with Cd alone, plain sum
     - 639
     - 4705
     - 45.2
   * - equation 3.2 with Cd alone, root of squares as printed
     - 953
     - 7154
     - 68.9
   * - vn^2 times the reference's B at the peak gain
     - 332
     - 2805
     - 27.5
   * - equation 3.4 (the reference)
     - 315
     - 2230
     - 21.3

.. list-table:: Readings of the shaper (equations, 10 pF)
   :header-rows: 1

   * - Reading
     - FWHM at 120 ns (ns)
     - FWHM at 450 ns (ns)
     - FWHM at 1200 ns (ns)
     - gain at 450 ns (mV/fC)
   * - taken: Bsr = 1, Zs in series with C3
     - 154
     - 259
     - 352
     - 4.48
   * - Bsr = 0.89
     - 161
     - 270
     - 362
     - 4.55
   * - Zs left out
     - 149
     - 257
     - 350
     - 4.53

.. list-table:: Series-noise gain of the reference channel (equations, ti = 450 ns)
   :header-rows: 1

   * - Cd (pF)
     - peak, reference (kHz)
     - peak, equations (kHz)
     - B, reference (MHz)
     - noise bandwidth, equations (MHz)
   * - 10
     - 700
     - 1288
     - 1.68
     - 8.12
   * - 100
     - 600
     - 1168
     - 1.58
     - 4.54
