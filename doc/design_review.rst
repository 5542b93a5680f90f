Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and
the plan. Each finding below names the failing case, how bad it is, what was done about it and which
bench or run shows it covered. R1 to R11 come from the first review of the plan; C1 comes from a
second reading of the plan and the requirements, in which nothing was simulated; C2 was found by
the run at the crossings of the ranges (``make crossings``). Findings are
worked through again when the architecture changes.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 27 15

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Pass device in pfet_01v8 at L = 0.5 um. That bin needs 0.93 V of VSG for 1 uA in a 10/0.5 um
       device, so 300 um carries only about 0.24 mA at VSG = 1.2 V at ss_cold and the output collapses.
     - high
     - Pass device at short L, sized at ss_cold for 2 mA near VSG = 1.0 V. The first cut uses
       L = 0.18 um (L = 0.15 um leaked 2 uA at ff_hot), 896 um in eight units. OTA mirror in
       pfet_01v8_lvt.
     - ``regulation`` and ``function`` at ss_cold, ``pass_dc``
   * - R2
     - No load. The pass device carries only the divider's 1 uA, the output pole drops to about
       70 kHz under a 200 kHz crossover and the margin is 12 to 15 degrees.
     - high
     - OTA tail of a fixed 0.35 uA plus a clamped copy of the replica current, so the crossover
       follows the load.
     - ``phase_margin_no_load`` (``stability`` at iload = 0); ``quiescent`` rejects a ringing window
   * - R3
     - Loop sign swapped or bias dead. A latched output near VIN, or a dead bias, passes the figures
       that are relative to the output itself (undershoot, settling, power-up error, current).
     - high
     - Every bench checks VOUT against 1.2 V +/- 45 mV and VBN against its range in the same run and
       prints no figure otherwise. The Python measurements refuse a flat 1.8 V trace and a dead one.
     - ``tests/test_measure.py``; the planted bias fault (pending)
   * - R4
     - 10 uA to 2 mA in 5 us. The pass gate must slew faster than the OTA can at the start of the
       edge; estimates of the dip run from 65 mV to 150 mV against the 100 mV row.
     - high
     - Undershoot is the binding row, measured first at tt and ss_hot. A gate pull-down comes only
       after its own review if the dip exceeds 80 mV.
     - ``undershoot`` at every corner
   * - R5
     - 85 C with high R. The weak-inversion ramp error scales with R times T, so the worst undershoot
       and supply rejection sit at ss_hot, which three corners missed.
     - medium
     - Fourth corner ss_hot.
     - every row at ss_hot
   * - R6
     - Supply rejection at ss_cold, where R and Cc are 11% high and the crossover drops to 150 kHz.
     - medium
     - Crossover of at least 200 kHz at the slow corners; pass device saturated at VSD = 0.42 V.
     - ``supply_rejection`` at ss_cold and ss_hot
   * - R7
     - Load regulation at ff_hot, where the gate swing is widest and the OTA gain lowest.
     - medium
     - OTA gain of 46 dB at both ends of its swing.
     - ``load_regulation`` at ff_hot; ``ota_gain``
   * - R8
     - A start-up leg that never turns off makes ``start_ratio`` meaningless.
     - medium
     - ``start_ratio`` against the on state, and the leg current as its own row below 5 nA.
     - ``bias_startup``, row ``startup_leg``
   * - R9
     - Power-up with nothing holding GATE. The pass device conducts early and VOUT overshoots; at no
       load only the divider discharges 50 pF.
     - low
     - ``power_up`` prints the overshoot peak; ``quiescent`` averages from 50 us after the ramp.
     - ``power_up``, ``quiescent``
   * - R10
     - Divider units 0.35 um wide mismatch by 22 mV (3 sigma) at VOUT.
     - low
     - Units 0.69 um wide.
     - ``output_low_mismatch``, ``output_high_mismatch``
   * - R11
     - The stretch quiescent saving from a 2.4 Mohm divider is smaller than claimed, and the same
       tail current was counted twice.
     - low
     - The load-dependent tail gives the saving instead.
     - ``quiescent_current_stretch``
   * - C1
     - The replica shares the pass device's gate and source at a seventh of its width. A diode on
       ISENSE with the limit placed after the copy lets the replica itself carry 2 mA / 7, about
       286 uA, from VIN to VSS at full load, and 14 uA at 100 uA. The quiescent row runs at no load,
       where the branch takes 0.15 uA, so no row saw it.
     - high
     - The clamp sits in series with the replica's drain inside the OTA, so the ISENSE current itself
       is limited. The branch is in the current budget, and ground current is held to 6 uA at 10 uA
       and 2 mA of load.
     - row ``ground_current`` (``quiescent`` at iload = 10 uA and 2 mA); ``ota_clamp``
   * - C2
     - ss transistors with low R and C at 85 C and 1.62 V, 5 uA or 10 uA of load. The replica current
       that feeds the tail moves the tail node, which modulates the output-side input device through
       its r_o, and that local loop through GATE and the replica exceeds unity below the clamp's
       knee. The loop gain measured at FB is then about 80 dB with a phase of 180 degrees at DC.
     - medium
     - None yet. The regulator held 1.2021 V through the 30 ms ``long_settle`` transient there. Halving the tail
       copy removed the sign flip but cost 19 mV of undershoot and over 40% of the crossover at 2 mA,
       so it was not kept. A smaller local loop gain (clamp knee, copy ratio or a cascode on the
       output side) is for the next round.
     - ``make crossings`` (``stability`` at ss_hot_low_rc); pending row ``crossing_ss_hot_low_rc``
