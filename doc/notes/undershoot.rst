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

The dip comparator ``toula_boost`` and Cff across the upper divider string were then added. The
steps below were each a ``load_step`` run at the corners named, on the schematic, in the order they
were made. Undershoot is given as tt / ss_cold / ss_hot / ff_hot.

.. list-table::
   :header-rows: 1

   * - Step
     - Undershoot
   * - comparator with a 3:2 pair, pull-down 2/0.5 um, Cff 2 pF
     - 96 mV at tt
   * - pull-down 8/0.5 um
     - 78 / 78 / 95 / 79 mV
   * - 4:3 pair
     - 70 / 72 / 89 / 71 mV
   * - pull-down 12/0.5 um, limiter 160 um
     - 67 / 70 / 84 / 67 mV
   * - Cff 4 pF
     - 64 / 68 / 80 / 63 mV
   * - comparator tail copy from 12 to 16 fingers of the ISENSE diode
     - 60 mV at tt, 76 mV at ss_hot
   * - 3:2 pair and a 2/4 um mirror, so that the pull-down is off at rest (``comparator_rest.rst``)
     - 74 / 73 / 87 / 74 mV
   * - ISENSE clamp halved with 2:1 copies (``tail_share.rst``), pass device at L = 0.2 um
     - 73 / 73 / 84 / 72 mV
   * - Cc 9.6 pF for the margin at the crossing corner
     - 76 / 76 / 88 / 76 mV

The row is met at every corner. The 70 mV aim is missed at ss_hot, where the limiter's VBN copy is
weakest and the threshold, which grows with temperature, is largest. Once the comparator has
tripped, ss_hot is bound by the reaction time (about 60 ns) and by the pull-down current.
