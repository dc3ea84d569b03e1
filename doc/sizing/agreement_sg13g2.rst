.. Written by eupyx agree --table (make agreement-tables); do not edit.

Run: ``eupyx agree --kit sg13g2`` on 2026-12-23 with ngspice-45.

.. list-table:: Agreement on sg13g2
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
     - 4.388
     - 4.389
     - +0.0 %
     - 5 %
   * - Cgg (pF)
     - tt
     - schematic
     - 2.191
     - 2.192
     - +0.1 %
     - 10 %
   * - ENC (e)
     - tt
     - schematic
     - 761
     - 768.3
     - +1.0 %
     - 15 %
   * - gm (mS)
     - ss_hot
     - schematic
     - 3.776
     - 3.764
     - -0.3 %
     - 5 %
   * - Cgg (pF)
     - ss_hot
     - schematic
     - 2.108
     - 2.124
     - +0.8 %
     - 10 %
   * - ENC (e)
     - ss_hot
     - schematic
     - 887.2
     - 899.2
     - +1.4 %
     - 15 %
