Replica-tail loop below the clamp's knee
======================================

With the ISENSE clamp halved (``tail_share.rst``) the first full sign-off run still gave no
figure in 6 of the 30 mismatch samples of ``phase_margin_crossing`` at 5 uA: the loop gain read
180 degrees at DC. The nominal circuit did the same at 3 and 4 uA at ss_hot_low_rc, and at 2 and
3 uA at tt, loads that no row had asked for.

Cause: a rise of the tail current moves the mirror's diode node down by dI / (2 gm3), and GATE
follows it, which opens the pass device and its replica further. Below the clamp's knee the local
loop gain is the replica's share of the tail times gm/ID of the replica over gm/ID of the mirror.
At tt the scratch operating-point runs gave a share of 0.88 to 0.94 between 1 and 5 uA, gm/ID of
17 to 19 for the replica and only 10 to 12.5 for the 6/4 um mirror, which runs in moderate
inversion, so the estimate was 1.3 to 1.6. The clamp cuts it from about 5 uA up.

Attempts, each a ``stability`` run on the schematic with 30 mismatch samples at ss_hot_low_rc and
5 uA unless named otherwise:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - fixed tail M5 from 0.1 to 0.3 uA (8/2 to 24/2 um)
     - 5 of 30 samples still without a figure
   * - fixed tail 0.5 uA (40/2 um)
     - 5 of 30 without a figure; the share falls, but gm/ID of the mirror does not move
   * - mirror 48/4 um (gm/ID 16 to 17) and fixed tail 0.3 uA
     - no sign flip at 2, 3 and 5 uA at tt, ss_cold and ss_hot_low_rc, but margins of 42 to 45
       degrees (41.9 degrees worst at 5 uA), since the crossover rose and the mirror pole fell
   * - mirror 32/4 um and fixed tail 0.3 uA
     - 43.1 degrees worst at 5 uA, 38.5 degrees in a no-load sample at ff_hot
   * - mirror 48/4 um, fixed tail 0.3 uA and Cc 11.2 pF (seven units)
     - 47.7 degrees worst at 5 uA and 56.6 at 10 uA; at 2 uA 47.6 to 51.1 degrees at tt and 44.3
       to 50.0 at ff_hot over the samples

The last one was kept. The estimate of the local loop gain falls to about 0.8 to 0.85 at tt. It
costs 0.2 uA of quiescent current (3.28 uA at tt), 0.3 dB of supply rejection at ss_cold
(41.1 dB) and about 2 mV of undershoot at ss_hot (90.7 mV), all on the schematic. The row
``phase_margin_light`` holds the margin at 2 uA at every corner.
