Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and
the plan. Each finding below names the failing case, how bad it is, what was done about it and which
bench or run shows it covered. R1 to R11 come from the first review of the plan; C1 comes from a
second reading of the plan and the requirements, in which nothing was simulated; C2 was found by
the run at the crossings of the ranges (``make crossings``). R12 to R16 come from the review of the
transient change (the dip comparator ``toula_boost``, Cff and the smaller replica share of the
tail), held with only the requirements and the changed plan, and B1 and B2 were found while
building it. R17 to R20 come from a second review of the same change as built, held with only the
requirements and a summary of the built circuit; that reviewer built a transistor model of the
plan from its sizes and ran about 330 short ngspice cases on it. R21 to R25 come from the review
of the plan's output trim, macro and integration limits, held by one reviewer with only the
specification, the changed plan, the README of the built design and the built divider's netlist,
who worked the cases by hand with no simulation. S1 to S5 come from the review of the steering of
the comparator's tail to the OTA, held the same way. R26 to R34, D1 to D3 and B3 to B5 come with the
repair of the load detector, in a section of their own below. Findings are worked through again
when the architecture changes.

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
     - The ISENSE clamp was halved to about 1 uA, which it reaches near 5 uA of load, and the tail
       copy went to 2:1, so the local loop is cut by the clamp from 5 uA up and the tail still
       reaches 2.1 uA at 2 mA. Cc went from 8 to 9.6 pF for the margin at 5 uA there
       (``notes/tail_share.rst``). The crossing is a corner of our own configuration,
       ``ss_hot_low_rc``.
     - row ``phase_margin_crossing`` (``stability`` at 5 and 10 uA, 30 mismatch samples)
   * - R12
     - Comparator on at rest. Unequal drain voltages in the pair and the mirror (Z low, the mirror
       diode near VIN - 0.5 V) shift the trip by 4 to 12 mV towards VREF at 2 mA at ss_cold and at
       ff_hot, FB rests 1 to 2 mV below VREF, and about 5 mV of 3 sigma offset remains, against a
       threshold of 8 to 12 mV. The pull-down then conducts at rest.
     - high
     - 3:2 pair at L = 2 um with a long 2/4 um mirror and a regular-Vt pull-down behind a resistor
       and diode load on Z (``notes/comparator_rest.rst``). With the bleed of R17 the trip sits 12.8 /
       14.6 / 16.3 / 11.4 mV below VREF at tt / ss_cold / ss_hot / ff_hot (``boost_trip`` in the
       sign-off run; the comparator runs from its schematic), with a sigma of about 1.9 mV at ff_hot.
       That is about 1.5 times the rest error at ff_hot, not the twice that was aimed at, so the aim
       is on the pending list.
     - rows ``boost_rest_current`` and ``boost_rest_ripple`` at every corner and
       ``boost_rest_current_mismatch`` and ``boost_rest_ripple_mismatch`` with 30 samples; row
       ``comparator_trip``
   * - R13
     - Unstable loop in the comparator's band. Once the pull-down carries tens of nanoamps the
       second loop from FB to GATE has little margin, and a slow ramp or a sample from R12 can park
       it there, while the stability bench measures with the comparator off.
     - high
     - The comparator is a large-signal path that must never rest in its band. Its pull-down rises
       faster than linearly, since V(Z) = VGS + I R1, so it is weak near the trip and strong beyond.
       ``boost_loop`` holds it at 80 nA with an offset on VREF and prints the in-band margin, about 0
       degrees at tt (schematic), with no row.
     - rows ``boost_rest_ripple`` and ``ramp_ripple`` (``boost_band``, a 200 us ramp from 10 uA to
       2 mA) at every corner, and the mismatch rows of R12
   * - R14
     - Local loop through the replica tail. In weak inversion every OTA current scales with the tail,
       so the local loop gain follows the replica's share of it and can pass one at ss, 85 C,
       1.62 V, low R and C, at 5 and 10 uA.
     - medium
     - The share is set by the clamp, which is reached near 5 uA of load (C2).
     - row ``phase_margin_crossing`` at ``ss_hot_low_rc`` with 30 mismatch samples
   * - R15
     - Supply rejection and no-load margin lost together when the tail copy is cut and Cc changed.
     - medium
     - The full tail is kept at 2 mA. Supply rejection at 1 kHz reads 40.0 dB at ss_cold and 41.4 dB
       at ss_hot in the sign-off run on the extracted core, after Cc went to 11.2 pF for R18, so the
       44 dB aim at the slow corners is missed and listed as pending. Cc of 9.6 pF gave 41.2 dB at
       ss_cold but 44.4 degrees at the crossing corner (``notes/replica_tail_loop.rst``). No-load margin is 45 degrees or more at every corner.
     - ``supply_rejection`` at every corner; ``phase_margin_no_load``
   * - R16
     - Pass-device leakage judged at the wrong gate voltage. GATE reaches only about VIN - 0.1 V,
       where a weak-inversion device carries ten times its leakage at VSG = 0.
     - low
     - Limit restated as the pass current at VSG = 0.15 V, at most half the divider's no-load
       current at ff_hot. L = 0.18 um let 0.52 uA through there, so the pass device went to
       L = 0.2 um, 75 nA (``notes/pass_leakage.rst``).
     - row ``pass_leakage`` (``pass_dc`` at ff_hot); ``quiescent`` at no load at ff_hot
   * - B1
     - Falling step, 2 mA to 10 uA. The comparator only pulls GATE down, so on the way back the
       small-signal loop alone lifts GATE, and VOUT overshoots by 167 mV at tt with 5 us edges and
       246 mV with 1 us edges (``load_step`` and ``load_step_fast``, extracted core). The specification
       has no row for it.
     - medium
     - None in the circuit. The overshoot is printed as ``fall_overshoot_mv`` and goes into the
       datasheet.
     - ``load_step`` and ``load_step_fast`` print it
   * - B2
     - In-band margin of the comparator loop is about 0 degrees when it is held at 80 nA, worse than
       the review's estimate for a linear pull-down.
     - medium
     - Kept out of its band by R12 and R13. A sample parked in band would ring, which the ripple
       rows catch.
     - ``boost_loop`` prints it; rows of R12 and R13
   * - R17
     - Comparator in its band at no load. The comparator's tail is then only its copy of a small
       ISENSE, the trip falls to about 8 mV at tt, and mismatch samples rest a few millivolts from
       it with only 3 to 15 nA in the pull-down, under the 50 nA rest row. The reviewer's model
       gave 27, 20 and 44 degrees in 3 of 20 samples at tt, and our schematic 36.9 degrees in the
       worst of 30 samples at tt.
     - high
     - A 26 nA bleed from VBN holds Z low until the pair is well past its trip
       (``notes/comparator_rest.rst``). The worst no-load margin over 30 samples at tt, ff_hot and
       ss_cold rose to 47.5 degrees, for about 4 mV more undershoot at ss_hot. The reviewer's
       other fixes (a tail floor from VBN, a larger pair) were tried or weighed there; the floor
       made it worse.
     - row ``phase_margin_no_load_mismatch`` (``stability`` at no load, 30 samples, every corner)
   * - R18
     - Local loop through the replica-fed tail above unity below the clamp's knee, at 0.5 to 3 uA
       of load, where no row looked: the loop gain's phase flips at DC in samples at tt and ss_cold
       at no load and 2 uA. Our first sign-off run found the same at 5 uA at ss_hot_low_rc in 6 of
       30 samples.
     - medium
     - Mirror 48/4 um for gm/ID near 17, fixed tail 0.3 uA, Cc 11.2 pF
       (``notes/replica_tail_loop.rst``).
     - rows ``phase_margin_light`` (2 uA, every corner) and ``phase_margin_crossing``
   * - R19
     - Step up from no load rebounds above 1.2 V: 0 to 10 uA with a 1 us edge dips 61 mV and comes
       back 59 mV high at tt in the reviewer's model.
     - low
     - None in the circuit, since the step starts outside the specified load range.
       ``load_step_light`` steps from 0 to 10 uA and back with 1 us edges and prints the dip, 68 mV,
       and the overshoot on the way back, 68 mV, at tt (extracted core), with no row.
     - ``load_step_light``, printed only
   * - R20
     - Figures of the plan that disagree with the kit: R1 is 56 kOhm at tt (46 to 67 kOhm over the
       corners), not 45 kOhm, and the rest current of the pull-down depends on the load.
     - low
     - The comment beside R1 gives the kit's value; ``boost_rest`` prints the worst rest current of
       its three loads.
     - ``boost_rest``
   * - R21
     - The domain's own capacitance at VOUT. At no load the pass device carries about 1.1 uA, the
       output pole sits near 82 kHz against a 53 kHz crossover, and 50 pF more takes the margin to
       about 42 degrees; the worst no-load figure with mismatch leaves room for some 10 pF only. A
       stability run with extra capacitance made after the review gave 47.6 degrees with 20 pF
       more at tt and 42.2 degrees with 50 pF.
     - high
     - Cout is a total. The stability bench takes the domain's capacitance as ``cextra``. With the
       OTA's fixed tail cut from 0.33 to 0.22 uA, which slows the no-load loop, 50 pF more keeps
       at least 46.7 degrees at the five corners and four loads and 45.6 degrees over 30 samples
       at no load at each of the five, against 43.7 degrees at tt with the old tail
       (``notes/extra_capacitance.rst``). The datasheet states 50 pF. ``toula_cout`` built of
       units comes with its drawing.
     - rows ``phase_margin_extra_cap`` (no load, 2 uA, 10 uA, 2 mA, every corner) and
       ``phase_margin_extra_cap_mismatch`` (no load, 30 samples, five corners), both at 50 pF
   * - R22
     - Code 4 is 15 mV low. With equal strings and the segments under the lower one, code 4 leaves
       15 kOhm in the lower string, VOUT is 1.185 V and the built loop sits another 3 to 11 mV
       low, so a typical die would ask for code 9 and be clipped at 7.
     - high
     - Three always-in units in the upper string match the three that code 4 leaves in the lower
       one (units 1 and 2 in series with the shorted 4). An always-on dummy switch between VOUT
       and the upper string stands in for the on switch; it is a pfet with its gate on VSS, since
       an nfet there would need a gate above VOUT, and four times wider (W = 32 um) for about the
       same on-resistance, which it tracks over the corners less closely than an nfet would. A
       centring piece of the same
       body (L = 9.2 um) sets code 4 on 1.2 V at the 150 uA trim load at tt: 1.2001 V in
       ``trim_steps`` at tt. The ``trim`` bench counts dies whose code falls outside 0 to 7; none
       did at any corner.
     - ``trim_steps`` prints VOUT at code 4; rows ``trim_clipped`` (30 samples, four corners),
       ``output_low_mismatch`` and ``output_high_mismatch`` at code 4
   * - R23
     - Segments of res_high_po under a res_xhigh_po string move VOUT over temperature and widen
       the steps to 4.1 to 6.3 mV with switch resistance; a 1 mA trim load leaves about 16 mV of
       error after trim against 12 mV. ngspice drops the res_xhigh_po temperature coefficient, so
       no simulation would show the mixing.
     - medium
     - Segments of res_xhigh_po_2p85 (L = 7 um, 5.05 kOhm at tt), the strings' own body; switches
       nfet_01v8 W = 8 um, L = 0.15 um, two fingers, 0.23 kOhm at ss_hot and 0.19 kOhm at ff_hot with the gate at 1.2 V; trim load 150 uA, where
       VOUT is midway over load (``notes/trim.rst``). Steps 4.41 to 5.43 mV over every corner and
       30 samples in the CI run of 2026-12-26; error after trim at most 7.05 mV over 120 dies.
     - rows ``trim_step_smallest`` and ``trim_step_largest`` with their ``_mismatch`` and
       ``_temperature`` rows (``trim_steps``); rows ``trim_error`` and ``trim_clipped``
       (``trim``); the material named in the divider's comments
   * - R24
     - The power-on code and large code changes: a register reset to 000 leaves a die trimmed to
       7 about 36 mV low after power-up, and a jump from 0 to 7 dips FB about 10 mV, near the
       comparator's trip at ff_hot.
     - medium
     - Integration rules in the datasheet: the register resets to code 4 on the domain's power-on
       reset, and codes are written one step at a time, at least 20 us apart. Every bench powers
       up at code 4. On single steps the pull-down stays under 26 nA against its 50 nA rest limit,
       with 30 samples at ff_hot in CI and at every corner in a run with 30 samples at each; the
       jump from 0 to 7 fires the comparator at no load (up to about 0.5 uA) and overshoots by up
       to 11 mV, printed.
     - rows ``trim_change_pull``, ``trim_change_pull_mismatch`` and ``trim_change_settle``
       (``trim_change``); ``make trim_sweep`` over all 56 code pairs (``runs/trim_sweep.md``)
   * - R25
     - Macro area. The drawn Miller cell packs 1.67 fF/um2, so 50 pF takes about 30,000 um2 and the
       macro about 52,000 um2 with straps, shields and pins, not 45,000 um2.
     - low
     - Open. Budget of about 52,000 um2; the bias or comparator may sit under the output capacitor.
     - open: the macro's configuration, which prints its area against the budget in the datasheet

Review of the tail steering
---------------------------

The dip comparator's tail buys nothing at a steady heavy load, while the OTA's tail sets the
crossover that supply rejection needs there. The change steers most of the comparator's tail into
the OTA's tail above a few hundred microamps of load, with a load detector made of a small pass
replica against a VBN sink. One reviewer who had only the specification, the plan and a note of
the change with its sizes and trial figures worked cases through it with hand estimates and small
Python models, and ran no circuit. S1 was also seen in a trial run before the review came back.
The fixes are in the built design, and the runs named below were made on it.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 27 15

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Pull-down rest current at heavy load. With four tail fingers left in the comparator its
       tail node, and with it Z, rests about 80 mV higher at ff_hot, and the pull-down leaks about
       seven times more. A trial at ff_hot with 30 samples read up to 60 nA at 2 mA against the
       50 nA limit.
     - high
     - The pull-down's source opens through a switch (MPS, gate LIGHT) above the turn-over, so
       the comparator cannot act there. A switch that held Z at VSS was tried first and drew 7 uA
       through the FB units, which then conduct from the tail into Z (``notes/steering.rst``).
       The detector repair removed the switch and keeps 12 fingers fixed instead (R31, D1).
     - rows ``boost_rest_current`` and ``boost_rest_current_mismatch`` (their 2 mA plateau is
       above the turn-over at every corner)
   * - S2
     - Steering during the dip. The dip's bottom comes 0.2 us into the 10 uA to 2 mA ramp, with
       90 to 125 uA in the pass device, and a mismatch sample can put the turn-over near there;
       the comparator then loses its tail before the bottom.
     - medium-high
     - 0.2 pF on HEAVY (MCD) and the replica widened to 0.84 um: HEAVY reaches 0.6 V 1.2 to 2.6 us
       into the ramp at the four corners, against the bottom at 0.2 us (probe runs of the load step
       on 2026-12-26, not in CI); in the sample that dips deepest at ss_hot it rises 1.3 us after
       the bottom. The switches are not
       break-before-make; both tails share current for the microsecond or two while LIGHT falls,
       after the dip. The detector repair removed the 0.2 pF; the fingers now start to move about
       10 us after the detector turns heavy (B3).
     - rows ``undershoot`` at every corner and ``undershoot_mismatch`` (30 samples at ss_hot)
   * - S3
     - Detector range. One small replica and one sink spread the turn-over from about 50 to
       900 uA over 3 sigma, so steering could be part-way at 2 mA at ff_hot.
     - medium
     - Replica 0.84/0.5 um (about 9 mV sigma) against a 45 nA sink. On a slow ramp up the
       turn-over reads 193 to 585 uA over the corners and 151 to 809 uA over 30 samples at ss_cold
       and ff_hot in the CI run of 2026-12-26; HEAVY is above 0.99 of VIN at 2 mA. No hysteresis
       was added (S4). The repair widened the replica to 2.2 um against the same sink, with a
       second 45 nA for hysteresis (R26).
     - rows ``steer_turn_over``, ``steer_turn_over_mismatch``, ``steer_light`` and ``steer_full``
       (``steering``)
   * - S4
     - The steering closes a slow loop through GATE, the detector and the OTA's tail, whose gain
       near the turn-over is close to one, and a run that starts at its operating point would not
       show it ring.
     - medium
     - None at first. Runs at tt and ss_hot that stepped the load by 5 % either side of the
       turn-over with 1 us edges, and the supply by 10 mV, show no ringing; VOUT moves by up to
       1.0 mV over tens of microseconds as HEAVY settles, since the detector's node is slow
       half-way (probe runs, not in CI). The repair gave the detector hysteresis (R28).
     - row ``ramp_ripple`` (the 200 us ramp crosses the turn-over); ``steering``
   * - S5
     - Comparator in its band at heavy load, with a small tail, in the 0.3 to 2 mA step.
     - low
     - With S1's switch the comparator cannot pull down above the turn-over. The step from
       0.3 mA dips 17 to 25 mV, and the step from 1 mA, where the loop acts alone at every corner,
       5.8 to 8.9 mV. Since the repair the comparator is armed there with 12 fingers.
     - row ``undershoot_from_heavy`` (``load_step_heavy`` from 0.3 mA and from 1 mA, which is
       above the turn-over at every corner and sample)

Checked and found sound by the reviewer: the headroom of the steered fingers and switches at
ss_cold (about 45 mV above saturation), the detector's state at 10 uA and at power-up (GATE alone
sets it, so nothing latches), the ground current at ff_hot, leakage of the open fingers and
switches at 85 C, and the gain in supply rejection (about 4 dB from gm1). Not checked by the
reviewer: CI time, the redrawn OTA's parasitics, the model and noise.

Review of the load detector repair
----------------------------------

Runs on the steered design (extracted core, code 4, ``signoff sim`` on 2026-12-26, against the
tree before the steering) found R26 to R30, and the plan gained a section on the load detector and
the tail steering. One reviewer who had only the specification, the changed plan, the built
comparator's netlist and the datasheet worked cases through the planned repair by hand (R31 to
R33); R34 was found by runs after that review. The repair was then built, and a second reviewer who
had only the specification, the plan and a note of the built change with its sizes and first
figures worked cases through it by hand and with short ngspice runs of single kit devices and of
the detector's own devices, with no run of the whole regulator (D1 to D3). B3 to B5 were found
while building the repair (``notes/detector_repair.rst``). The figures named "CI run" are from
the clean-clone CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 45 8 27 15

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R26
     - Step soon after a release. 2 mA held, released to 10 uA in 5 us, then 10 uA to 2 mA in 5 us
       starting 5 us later: 117.8 mV at ss_cold against 80.0 mV from a settled load, because HEAVY,
       discharged by 45 nA alone, still read heavy.
     - high
     - The 0.2 pF on HEAVY is gone and the detector is a current comparator with hysteresis:
       HEAVY falls within about a microsecond once the replica drops under 45 nA, and KEEP gives
       the comparator its fingers back within nanoseconds of LIGHT. Repeated steps dip
       75.7 to 89.7 mV over the corners in the CI run, less than the settled steps.
     - rows ``undershoot_repeat``, ``undershoot_repeat_excess`` (every corner) and
       ``undershoot_repeat_excess_mismatch`` (30 samples at ss_cold and ss_hot); planted fault
       ``detector_slow_arm.patch``
   * - R27
     - Supply falling under load. VIN from 1.98 V to 1.62 V in 1 us at 2 mA dipped 193 to
       241.5 mV, because the pull-down's source was open above the turn-over.
     - high
     - The pull-down's source switch is gone, so the comparator is armed at every load, with 12
       of its 34 fingers at heavy load (R31). The fall dips 50.1 to 79.0 mV at 10 uA and 2 mA over the five corners in the CI run.
     - row ``line_step_dip`` at 10 uA and 2 mA, every corner (``line_step``)
   * - R28
     - Stability in the turn-over. The stability bench's operating point at 450 uA at ff_hot read a
       loop gain of +353 at DC, an equilibrium that the circuit does not settle to.
     - medium
     - Hysteresis: in its band the detector rests in one of two states with its switches at the
       rails, so the loop is the plain loop in either. ``stability_band`` measures the turn-over
       in the same run, holds the load at 0.7 and 0.85 times it from both sides and at 1.25 times
       it from below for 260 us, checks that the detector is still, and measures the loop at an
       operating point that must match the held state and VOUT. The margin reads 89.3 to 98.0 degrees
       in the CI run. The plain ``stability`` bench at 450 uA at ff_hot, which gave no figure before,
       reads 93.7 degrees there, and 89.3 degrees at 500 and 530 uA (single runs on 2026-12-26).
     - rows ``phase_margin_band`` and ``phase_margin_band_high``
   * - R29
     - Step from no load. 0 to 2 mA in 5 us dips 211 to 244 mV, outside the specified range, and
       the datasheet did not say so.
     - low
     - The datasheet states the dip from no load and the minimum load of the undershoot row.
     - datasheet; ``load_step_light`` printed
   * - R30
     - An ideal current-source load present from t = 0 pulls VOUT below ground through the divider
       while the supply is down, and the kit's res_xhigh_po model can then hold a false state for
       the whole run.
     - low
     - The datasheet says how to simulate TOULA. The benches start current loads after the
       supply, and the operating-point searches that power up in a transient use a load of
       iload x tanh(VOUT / 0.1 V), which draws nothing near ground (B5).
     - datasheet; ``supply_rejection``, ``stability``, ``stability_band``
   * - R31
     - Armed pull-down with the heavy-load tail. With two fixed fingers the trip grows to 25 to
       36 mV and Z drives about 1 uA, too little for a supply fall.
     - high
     - 12 fixed fingers, 22 steered and none shed (B4 took it from the planned 10). Supply
       rejection at ss_cold 42.6 dB in the CI run; ground current at 2 mA at ff_hot 9.50 uA.
     - rows ``supply_rejection``, ``ground_current``, ``boost_rest_current_mismatch`` (2 mA,
       ff_hot), ``line_step_dip``
   * - R32
     - Mid-load rows can miss the band, which is only a factor of about 1.5 in load wide, and the
       detector takes tens of microseconds to settle there.
     - medium
     - The points come from the turn-over measured in the same run, each held 260 us with the
       detector checked still, and approached from below and from above (R28).
     - rows ``phase_margin_band`` and ``phase_margin_band_high``
   * - R33
     - The repeated-step bench can pass falsely with a short dwell, and a 100 mV row with mismatch
       fails whatever the detector does, since settled steps alone come near it at ss_hot.
     - medium
     - 2 mA is held 50 us before each release, and the post script refuses a run whose detector
       does not read light before the settled step and heavy before each release. The mismatch
       row holds each sample's worst repeated dip against its own settled dip (5 mV).
     - rows ``undershoot_repeat_excess`` and ``undershoot_repeat_excess_mismatch``; tests of the
       post script with an unsettled detector
   * - R34
     - Power-up overshoot at the fast corner: 229 mV into 10 uA at ff_hot, none elsewhere.
     - medium
     - Not mended. The CI run reads 229.9 mV against 229.0 mV on the landed design with the same
       deck, so the repair adds 0.9 mV. It is printed at every corner and
       load, and an aim of 100 mV stands in the pending list.
     - ``power_up`` overshoot printed; pending ``power_up_overshoot_aim``
   * - D1
     - Pull-down at rest at 2 mA at ff_hot with mismatch. With 10 fixed fingers the comparator's
       tail node and Z rise by about 57 mV at heavy load and the pull-down's leakage triples; the
       reviewer put the 3-sigma sample at 35 to 55 nA against 50 nA, and noted that the largest of
       30 samples sits near 2 sigma.
     - medium
     - Seen in a trial before the review came back (53.9 nA, B4). 12 fixed fingers: the largest
       of 30 samples read 42.2 nA in a trial, 36 nA for the log-normal 3-sigma point of the same
       draws, and 37.4 nA in the CI run. A clamp on Z was not tried.
     - row ``boost_rest_current_mismatch`` at 2 mA at ff_hot
   * - D2
     - KEEP's high level is LIGHT less an nfet threshold, 0.92 V at ss_cold, so a narrow
       comparator-side switch would lose the tail a few microseconds into a step.
     - low
     - MSC is 4 um wide, which the reviewer puts at 7.9 us after LIGHT falls at ss_cold before it
       starts to pinch, after the dip's bottom. No change.
     - row ``undershoot_repeat_excess_mismatch`` at ss_cold, whose settled steps dip 70.6 to 91.7 mV
       over 30 samples in the CI run
   * - D3
     - On a slow ramp down the hand-back is immediate, so the OTA's tail steps down and VOUT takes
       a kick that no row saw, since the ramp ran up only.
     - low
     - Measured at 1.7 to 4.3 mV in a trial. The hand-back stays fast, because repeated steps need
       it; the ramp bench now also ramps down, and the kick is held to 10 mV with no ringing.
     - row ``ramp_down_ripple`` (``boost_band``)
   * - B3
     - An abrupt move of the steered fingers steps the OTA's tail and Z: 2.0 to 8.0 mV of ramp
       ripple against 1 mV.
     - high
     - KEEP and ARM_OTA move the fingers over about 20 us, starting about 10 us after the detector
       turns heavy (0.02 to 0.05 mV in the CI run).
     - row ``ramp_ripple``
   * - B4
     - With 10 fixed fingers the pull-down rested at up to 53.9 nA at 2 mA at ff_hot with 30
       samples.
     - high
     - 12 fixed fingers (D1).
     - row ``boost_rest_current_mismatch``
   * - B5
     - Operating-point searches at 2 mA: the DC searches stopped on false points and the transient
       search ended on the false state of R30; ngspice's 10 us fallback left the detector's slow
       nodes part-way.
     - high
     - tanh load, a 200 us transient search, and a check that the detector rests in one of its
       states before a point is used.
     - rows ``supply_rejection``, ``phase_margin`` and the other stability rows

Checked and found sound by the second reviewer: the hysteresis is regenerative at every corner
(heavy at 73.5 to 129 nA of replica current, light at 31.4 to 58.5 nA, 44 to 53 mV at GATE) and
LIGHT trips with HEAVY at 0.50 to 0.62 V where the replica is still saturated; the detector arms
within about a microsecond at every corner; the thresholds stay in range with 3-sigma mismatch of
the replica; the steering and the loop cannot form a limit cycle, since the hysteresis at GATE is
ten times what the steering moves; the loop's margin during the hand-over lies between the two
states' margins; power-up at no load meets its row even with an overshoot to VIN at ff_hot; and
the pull-down has headroom at 2 mA at ss_cold. Not checked by the reviewer: the absolute rest
current and offset of the comparator, the extracted capacitance of the new nodes, the cause of the
power-up overshoot at ff_hot, any dip after a supply rise, ``trim_change`` with the comparator
armed at heavy load, and CI time.
