.. Written by eupyx study (make study) from frontend/study.py; do not edit.

Run: ``make study`` on 2026-12-23 with ngspice-45.

On sky130: pfet_01v8 300/0.7 um at 155 uA (gm 2.21 mS, Cgg 1.01 pF, white 2.57 nV/rtHz), sink 640/2 um over 0.55 V, td 35 ns, tf 2 us, C2 3.8 pF, C3 0.8 pF.

.. list-table:: Our channel on sky130 as sized, 20 fC, tt
   :header-rows: 1

   * - Figure
     - Architecture
     - Equations
     - ngspice
   * - gain at code 1 (mV/fC)
     - 4.3
     - 4.20
     - 4.20
   * - FWHM at code 0, ti = 120 ns (ns)
     - --
     - 207
     - 207
   * - FWHM at code 1, ti = 450 ns (ns)
     - 380
     - 396
     - 396
   * - FWHM at code 2, ti = 870 ns (ns)
     - --
     - 553
     - 553
   * - FWHM at code 3, ti = 1200 ns (ns)
     - --
     - 646
     - 646
   * - ENC at 10 pF, series white of M1 and the devices carrying its current (e)
     - 590
     - 502
     - 502
   * - ENC at 10 pF, series flicker (e)
     - --
     - 136
     - 136
   * - ENC at 10 pF, Rf (e)
     - 210
     - 207
     - 207
   * - ENC at 10 pF, R2 (e)
     - --
     - 163
     - 163
   * - ENC at 10 pF, R_int (e)
     - --
     - 105
     - 105
   * - ENC at 10 pF, shaper amplifier (e)
     - 100
     - 173
     - 173
   * - ENC at 10 pF, R2 and R_int together (e)
     - 150
     - 194
     - 194
   * - ENC at 10 pF, total (e)
     - 650
     - 617
     - 617
   * - ENC at 100 pF (e)
     - --
     - 3124
     - 3124
   * - ENC slope, 10 to 100 pF (e/pF)
     - --
     - 27.9
     - 27.9

On sg13g2: sg13_lv_pmos 1400/0.25 um at 160 uA (gm 4.39 mS, Cgg 2.19 pF, white 2.09 nV/rtHz), sink 640/4 um over 0.15 V, td 30 ns, tf 1.5 us, C2 3.8 pF, C3 0.8 pF.

.. list-table:: Our channel on sg13g2 as sized, 20 fC, tt
   :header-rows: 1

   * - Figure
     - Architecture
     - Equations
     - ngspice
   * - gain at code 1 (mV/fC)
     - 3.8
     - 4.21
     - 4.21
   * - FWHM at code 0, ti = 120 ns (ns)
     - --
     - 197
     - 197
   * - FWHM at code 1, ti = 450 ns (ns)
     - 380
     - 368
     - 368
   * - FWHM at code 2, ti = 870 ns (ns)
     - --
     - 501
     - 501
   * - FWHM at code 3, ti = 1200 ns (ns)
     - --
     - 577
     - 577
   * - ENC at 10 pF, series white of M1 and the devices carrying its current (e)
     - 590
     - 454
     - 454
   * - ENC at 10 pF, series flicker (e)
     - --
     - 210
     - 210
   * - ENC at 10 pF, Rf (e)
     - 210
     - 232
     - 232
   * - ENC at 10 pF, R2 (e)
     - --
     - 157
     - 157
   * - ENC at 10 pF, R_int (e)
     - --
     - 105
     - 105
   * - ENC at 10 pF, shaper amplifier (e)
     - 100
     - 178
     - 178
   * - ENC at 10 pF, R2 and R_int together (e)
     - 150
     - 189
     - 189
   * - ENC at 10 pF, total (e)
     - 650
     - 610
     - 610
   * - ENC at 100 pF (e)
     - --
     - 2985
     - 2985
   * - ENC slope, 10 to 100 pF (e/pF)
     - --
     - 26.4
     - 26.4
