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
     - 2.215
     - +0.4 %
     - 5 %
   * - Cgg (pF)
     - tt
     - extracted (signoff run signoff/afe_sky130.toml)
     - 1.014
     - 1.073
     - +5.8 %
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
     - 1.945
     - +0.5 %
     - 5 %
   * - Cgg (pF)
     - ss_hot
     - extracted (signoff run signoff/afe_sky130.toml)
     - 0.9739
     - 1.034
     - +6.2 %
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
     - 1.294
     - -4.3 %
     - 6 %
   * - csa decay against Rf Cf (us)
     - ff_cold
     - extracted (signoff run signoff/afe_sky130.toml)
     - 1.571
     - 1.567
     - -0.3 %
     - 3 %
   * - csa gain against 1/Cf (mV/fC)
     - ss_hot
     - extracted (signoff run signoff/afe_sky130.toml)
     - 1.07
     - 1.039
     - -2.9 %
     - 6 %
   * - csa decay against Rf Cf (us)
     - ss_hot
     - extracted (signoff run signoff/afe_sky130.toml)
     - 2.687
     - 2.704
     - +0.6 %
     - 3 %
   * - csa gain against 1/Cf (mV/fC)
     - tt
     - extracted (signoff run signoff/afe_sky130.toml)
     - 1.199
     - 1.154
     - -3.7 %
     - 6 %
   * - csa decay against Rf Cf (us)
     - tt
     - extracted (signoff run signoff/afe_sky130.toml)
     - 2.085
     - 2.087
     - +0.1 %
     - 3 %
