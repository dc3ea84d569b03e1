.. Written by eupyx study (make study) from frontend/study.py; do not edit.

Run: ``make study`` on 2026-12-23 with ngspice-45.

M1 on sky130: pfet_01v8 300/0.5 um at 150 uA: gm 2.28 mS, Cgg 0.723 pF, white 2.45 nV/rtHz, flicker 28.2 nV/rtHz at 1 kHz.

.. list-table:: Our channel on sky130 at its planned values, ideal amplifiers, 20 fC, tt
   :header-rows: 1

   * - Figure
     - Architecture
     - Equations
     - ngspice
   * - gain at code 1 (mV/fC)
     - 4.3
     - 3.99
     - 3.99
   * - FWHM at code 0, ti = 120 ns (ns)
     - --
     - 208
     - 208
   * - FWHM at code 1, ti = 450 ns (ns)
     - 380
     - 405
     - 405
   * - FWHM at code 2, ti = 870 ns (ns)
     - --
     - 565
     - 565
   * - FWHM at code 3, ti = 1200 ns (ns)
     - --
     - 658
     - 658
   * - ENC at 10 pF, series white (M1 and the devices carrying its current) (e)
     - 590
     - 578
     - 578
   * - ENC at 10 pF, M1 flicker (e)
     - --
     - 141
     - 141
   * - ENC at 10 pF, Rf (e)
     - 210
     - 209
     - 209
   * - ENC at 10 pF, R2 (e)
     - --
     - 320
     - 320
   * - ENC at 10 pF, R_int (e)
     - --
     - 159
     - 159
   * - ENC at 10 pF, R2 and R_int together (e)
     - 150
     - 357
     - 357
   * - ENC at 10 pF, total without the shaper amplifier (e)
     - 650 with it
     - 725
     - 725
   * - ENC at 100 pF (e)
     - --
     - 4860
     - 4860
   * - ENC slope, 10 to 100 pF (e/pF)
     - --
     - 45.9
     - 45.9

M1 on sg13g2: sg13_lv_pmos 800/0.3 um at 150 uA: gm 3.84 mS, Cgg 1.53 pF, white 2.26 nV/rtHz, flicker 45.3 nV/rtHz at 1 kHz.

.. list-table:: Our channel on sg13g2 at its planned values, ideal amplifiers, 20 fC, tt
   :header-rows: 1

   * - Figure
     - Architecture
     - Equations
     - ngspice
   * - gain at code 1 (mV/fC)
     - 3.8
     - 3.99
     - 3.99
   * - FWHM at code 0, ti = 120 ns (ns)
     - --
     - 208
     - 208
   * - FWHM at code 1, ti = 450 ns (ns)
     - 380
     - 405
     - 405
   * - FWHM at code 2, ti = 870 ns (ns)
     - --
     - 565
     - 565
   * - FWHM at code 3, ti = 1200 ns (ns)
     - --
     - 658
     - 658
   * - ENC at 10 pF, series white (M1 and the devices carrying its current) (e)
     - 590
     - 568
     - 568
   * - ENC at 10 pF, M1 flicker (e)
     - --
     - 241
     - 241
   * - ENC at 10 pF, Rf (e)
     - 210
     - 209
     - 209
   * - ENC at 10 pF, R2 (e)
     - --
     - 320
     - 320
   * - ENC at 10 pF, R_int (e)
     - --
     - 159
     - 159
   * - ENC at 10 pF, R2 and R_int together (e)
     - 150
     - 357
     - 357
   * - ENC at 10 pF, total without the shaper amplifier (e)
     - 650 with it
     - 743
     - 743
   * - ENC at 100 pF (e)
     - --
     - 4775
     - 4775
   * - ENC slope, 10 to 100 pF (e/pF)
     - --
     - 44.8
     - 44.8
