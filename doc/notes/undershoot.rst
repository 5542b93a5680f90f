Undershoot of the plain loop
============================

The 10 uA to 2 mA step with a 5 us edge dips VOUT by 155 mV at tt and 182 mV at ss_hot, against
the 100 mV row (``load_step``). The dip forms in the first 0.4 us of the edge, when the load has
risen by about 160 uA. The pass device then sits in weak inversion at 11 uA and its gate must fall
by n*UT*ln(15), about 90 mV, which only the output's own dip can drive through Cc.

Three attempts inside the plain loop, each a load step at tt with the rest unchanged:

.. list-table::
   :header-rows: 1

   * - Change
     - Undershoot at tt
     - Phase margin at 10 uA and at no load
   * - none (Cc 8 pF, tail 2 uA at 10 uA)
     - 155 mV
     - 58 and 50 degrees
   * - Cc 11.2 pF
     - 160 mV
     - 65 and 57 degrees
   * - Cc 1.6 pF (one Miller unit)
     - 154 mV
     - 11 and 19 degrees
   * - tail copy doubled (4 uA at 10 uA)
     - 139 mV
     - 43 and 37 degrees, and about 2 uA more ground current from the doubled copy (not run)

Cc barely moves the dip, and more tail current buys 15 mV for a lost margin and a broken ground
current row. The dip is set by the weak-inversion gate swing of the pass device against 50 pF.
The next step is the gate pull-down that draws no static current and acts only when VOUT falls.
It changes the architecture, so it is reviewed before it is built, and the row stays pending.
