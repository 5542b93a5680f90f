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

Undershoot with mismatch at ss_hot
----------------------------------

Row ``undershoot_mismatch`` holds the 10 uA to 2 mA step to 100 mV over 30 fixed-seed samples at
ss_hot. The design before the steering read 90.7 to 100.2 mV over its 30 samples
(``runs/load_step_mismatch.md``), and a second set of 30 seeds (``--seed 1``, run on 2026-12-26)
read up to 101.2 mV on it too, with a sigma of 3.7 mV, so the first set had been kind to it. The
runs below are ``signoff sim signoff/toula.toml load_step --corner ss_hot --samples 30`` on the
extracted core, made on 2026-12-26.

1. The design with the tail steering and the OTA's fixed tail at four fingers: 87.4 to 108.1 mV,
   sigma 4.4 mV, with samples 13 and 12 at 108.1 and 100.5 mV (the corner itself 94.1 mV). The
   second seed set read up to 104.7 mV. In sample 13 HEAVY rises 1.3 us after the dip's bottom, so
   the steering does not take part; switches ten times wider in the comparator's tail and in the
   pull-down's source, the OTA's copy of SENSE back at 32 fingers and its fixed tail back at six
   fingers each left sample 13 within 0.7 mV of 108 mV.
2. Pair units of 8/2 um in place of 4/2 um, for half the offset variance: 88.6 to 108.8 mV, and the
   corner itself rose to 95.5 mV, since the larger gates load FB against Cff.
3. A 4:3 pair in place of 3:2, a smaller threshold: 88.5 mV at the corner and at most 97.1 mV over
   29 samples (one stopped on the divider's overflow in the transient), but the comparator then
   trips only 4.9 mV below VREF at ff_hot against the 5 mV row and rests at 28.7 nA there, so it
   was not kept.

4. A 7:5 pair, between the two: the corner dipped 93.9 mV and the samples 87.0 to 106.3 mV, one
   over 100 mV, while the comparator's trip fell to 6.1 mV at ff_hot and 8.3 mV at tt
   (``boost_trip``), close to its 5 mV row. It was not kept.

5. After the load detector's repair the same row read 86.7 to 104.4 mV on new draws (the corner
   93.9 mV). Two levers not tried before, on copies of the repaired netlists, each
   ``load_step`` at ss_hot with 30 samples (seeds 1 to 30 unless named):

   ==========================================  ==========  ================
   Change                                      Corner      Largest of 30
   ==========================================  ==========  ================
   none, as built                              93.9 mV     104.4 mV
   limiter MLIM twice as wide (320 um)         92.5 mV     103.0 mV
   Cff 6 pF (three units)                      90.2 mV     99.7 mV
   Cff 8 pF (four units)                       91.7 mV     102.3 mV
   Cff 6 pF and MLIM twice as wide             88.7 mV     98.2 mV; 101.0 mV on ``--seed 1``
   ==========================================  ==========  ================

   The last meets the row on the draws that CI uses but not on a second set, and a whole
   ``signoff run`` of that copy lost rows that pass today: 43.1 degrees at 2 uA with 50 pF more at
   VOUT at ff_hot (row ``phase_margin_extra_cap``), and 50.7 degrees at 2 uA against 57.1
   (``phase_margin_light``). A larger Cff puts its zero near 44 kHz, by the no-load crossover, and
   lifts the loop's gain above it where the light-load output pole is lowest. Not kept.

The row stays in ``signoff/pending`` with its best figure on the design as built, 104.4 mV. A
smaller threshold trades the tail of the mismatch spread against the trip and rest rows at
ff_hot, a larger Cff against the light-load margin, and none of the changes tried takes every
sample under 100 mV with those rows kept.
