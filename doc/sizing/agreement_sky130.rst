.. Written by eupyx agree --table (make agreement-tables); do not edit.

Run: ``eupyx agree --kit sky130`` on 2026-12-23 with ngspice-45.

.. list-table:: Agreement on sky130
   :header-rows: 1

   * - Figure
     - Corner
     - Netlist
     - Predicted
     - ngspice
     - Deviation
     - Allowed
   * - gm (mS)
     - tt
     - schematic
     - 2.205
     - 2.214
     - +0.4 %
     - 5 %
   * - Cgg (pF)
     - tt
     - schematic
     - 1.014
     - 1.021
     - +0.7 %
     - 10 %
   * - gm (mS)
     - tt
     - extracted (signoff run signoff/afe_sky130.toml)
     - 2.205
     - 2.204
     - -0.0 %
     - 5 %
   * - Cgg (pF)
     - tt
     - extracted (signoff run signoff/afe_sky130.toml)
     - 1.014
     - 1.07
     - +5.5 %
     - 10 %
   * - ENC (e)
     - tt
     - schematic
     - 772.3
     - 784.2
     - +1.5 %
     - 15 %
   * - ENC of the csa cell (e)
     - tt
     - schematic
     - 651.3
     - 687.3
     - +5.5 %
     - 15 %
   * - gm (mS)
     - ss_hot
     - schematic
     - 1.936
     - 1.942
     - +0.3 %
     - 5 %
   * - Cgg (pF)
     - ss_hot
     - schematic
     - 0.9739
     - 0.9821
     - +0.8 %
     - 10 %
   * - gm (mS)
     - ss_hot
     - extracted (signoff run signoff/afe_sky130.toml)
     - 1.936
     - 1.936
     - +0.0 %
     - 5 %
   * - Cgg (pF)
     - ss_hot
     - extracted (signoff run signoff/afe_sky130.toml)
     - 0.9739
     - 1.032
     - +5.9 %
     - 10 %
   * - ENC (e)
     - ss_hot
     - schematic
     - 897.1
     - 910.2
     - +1.5 %
     - 15 %
   * - ENC of the csa cell (e)
     - ss_hot
     - schematic
     - 754.2
     - 779.9
     - +3.4 %
     - 15 %
   * - csa gain against 1/Cf (mV/fC)
     - ff_cold
     - extracted (signoff run signoff/afe_sky130.toml)
     - 1.353
     - 1.286
     - -5.0 %
     - 6 %
   * - csa decay against Rf Cf (us)
     - ff_cold
     - extracted (signoff run signoff/afe_sky130.toml)
     - 1.571
     - 1.567
     - -0.2 %
     - 3 %
   * - csa gain against 1/Cf (mV/fC)
     - ss_hot
     - extracted (signoff run signoff/afe_sky130.toml)
     - 1.07
     - 1.035
     - -3.3 %
     - 6 %
   * - csa decay against Rf Cf (us)
     - ss_hot
     - extracted (signoff run signoff/afe_sky130.toml)
     - 2.687
     - 2.705
     - +0.7 %
     - 3 %
   * - csa gain against 1/Cf (mV/fC)
     - tt
     - extracted (signoff run signoff/afe_sky130.toml)
     - 1.199
     - 1.149
     - -4.2 %
     - 6 %
   * - csa decay against Rf Cf (us)
     - tt
     - extracted (signoff run signoff/afe_sky130.toml)
     - 2.085
     - 2.087
     - +0.1 %
     - 3 %
   * - shaper gain against the equations (V/V)
     - tt
     - extracted (signoff run signoff/afe_sky130.toml)
     - 3.089
     - 3.021
     - -2.2 %
     - 5 %
   * - shaper FWHM against the equations (ns)
     - tt
     - extracted (signoff run signoff/afe_sky130.toml)
     - 454.6
     - 469.1
     - +3.2 %
     - 5 %
   * - shaper ENC against the sizing model (e)
     - tt
     - extracted (signoff run signoff/afe_sky130.toml)
     - 260
     - 313.7
     - +20.6 %
     - 15 %
   * - shaper gain against the equations (V/V)
     - ss_hot
     - extracted (signoff run signoff/afe_sky130.toml)
     - 3.044
     - 2.924
     - -3.9 %
     - 5 %
   * - shaper FWHM against the equations (ns)
     - ss_hot
     - extracted (signoff run signoff/afe_sky130.toml)
     - 555
     - 577.6
     - +4.1 %
     - 5 %
   * - shaper ENC against the sizing model (e)
     - ss_hot
     - extracted (signoff run signoff/afe_sky130.toml)
     - 297.2
     - 336.8
     - +13.3 %
     - 15 %
