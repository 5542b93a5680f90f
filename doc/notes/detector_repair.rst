Load detector repair
====================

The steered design gave the comparator's tail to the OTA above the detector's turn-over and
opened the pull-down's source there. Two cases broke it, and the new benches showed both on the
landed design (commit ccd7e97, extracted core, ``signoff sim`` on 2026-12-26). The runs at ss_cold
of ``load_step_repeat`` and at tt and ss_cold of ``line_step`` at 2 mA were made before the circuit
changed; the rest ran afterwards on a copy of that commit with the new benches added.

=====================================================  =====  =======  ======  ======  =============
Figure on the landed design                            tt     ss_cold  ss_hot  ff_hot  ss_hot_low_rc
=====================================================  =====  =======  ======  ======  =============
Step 2, 5 or 10 us after a release, worst (mV)         109.1  117.9    140.7   79.8    107.5
Same, less the settled step of the same run (mV)       28.9   38.2     46.7    -0.3    21.4
Supply fall 1.98 to 1.62 V in 1 us at 2 mA (mV)        192.9  241.3    206.2   144.8   148.5
Same at 10 uA (mV)                                     67.7   69.4     79.0    66.1    67.3
=====================================================  =====  =======  ======  ======  =============

At ss_cold HEAVY, discharged by its 45 nA sink alone, still read high 5 us after the release. The
plain ``stability`` bench at 450 uA at ff_hot gave no figure (180 degrees at DC, design review R28).
``stability_band`` gave 89 to 93 degrees on that design, but it measured nothing in a band: its
20 uA/us ramp read the old detector's slow LIGHT late (534 to 871 uA against 193 to 585 uA on the
slow ramp of ``steering``), so every point it held lay above the true turn-over.

The runs below were made on copies of the comparator's netlist on the same day, each with
``signoff sim`` at the corners named, extracted core.

Armed pull-down and a faster detector
-------------------------------------

First cut: the pull-down's source switch removed, 10 fingers fixed in the comparator and 22
steered, the 0.2 pF on HEAVY removed, and the sink doubled to 90 nA with one half switched off by
LIGHT for hysteresis, the replica widened to 1.68 um to keep the turn-over. Repeated steps then
dipped 75.6 to 89.6 mV over five corners (less than the settled steps), and the 1 us supply fall at
2 mA 54 to 75 mV. But LIGHT came from a pfet-input inverter, which only trips with HEAVY near
VIN - |Vtp|. On a slow ramp up HEAVY rose through mid-rail over a wide stretch of load (400 to
800 uA at ff_hot) before the hysteresis acted, so the steering still had an analog middle, and the
turn-over read 447 uA at tt.

Fix: an inverter with a weak pfet (0.42/4 um) and a strong nfet (2/0.5 um), which trips with HEAVY
near 0.5 V where the replica is still saturated, so removing the second half of the sink drives
HEAVY to VIN at once. The replica went to 2.2 um for a turn-over near 390 uA at tt.

A node named twice
------------------

The first run with a buffered gate for the OTA-side switch regulated to 1.38 V on a ramp down. The
buffer's output was named STEER, and the steered fingers' drain is ``steer``; SPICE node names
ignore case, so the switch's gate sat on its own source. Fix: the node is ARM_OTA.

Steps in VOUT when the fingers move
-----------------------------------

With a clean snap, ``boost_band`` read 2.0 to 8.0 mV of ramp ripple over the five corners against
its 1 mV row. Probing the ff_hot run showed two steps at the moment LIGHT fell:

- The comparator's tail node rose by about 50 mV when it lost its fingers, Z followed it (0.227 to
  0.271 V), and the extra leakage of the pull-down moved VOUT by 1.1 mV at once.
- The OTA's tail grew by about 1.3 uA within tens of nanoseconds, and the mirror pole let that
  common-mode step through to GATE: VOUT jumped 8 mV and settled 2 mV higher a microsecond later.

Slowing only the OTA side (ARM_OTA charged by 5 nA into 0.14 pF) left 6.2 mV at ff_hot. Fix: both
sides are slow. KEEP, the gate of the comparator-side switch, follows LIGHT up through an nfet at
once but falls through a 5 nA sink into 0.2 pF, and ARM_OTA rises through a 5 nA pfet source into
0.2 pF and falls at once. The fingers then move over about 20 us, starting about 10 us after the
detector turns heavy, and the ramp ripple read 0.02 to 0.05 mV. The hand-back stays immediate, so
the comparator is armed within about a microsecond of the detector turning light.

The hand-back is a step of its own: on a 200 us ramp from 2 mA down to 10 uA the OTA's tail falls at
once and VOUT dips 1.7 to 4.3 mV for about a microsecond (the review's finding D3). Slowing the
hand-back would delay the arming that repeated steps need, so the kick stays and row
``ramp_down_ripple`` holds it to 10 mV.

Pull-down at rest at heavy load
-------------------------------

With 10 fixed fingers, ``boost_rest`` at ff_hot with 30 samples read the pull-down at 2 mA at up
to 53.9 nA against the 50 nA row: the smaller tail lifts Z by about 50 mV. Trials with the two shed
fingers kept in the comparator:

==========================  ==================  ==============================
Fixed, steered fingers      Largest of 30       Supply rejection at ss_cold
==========================  ==================  ==============================
10, 22 (2 shed)             53.9 nA             42.6 dB
12, 22                      42.2 nA             42.6 dB
14, 20                      38.6 nA             not run
==========================  ==================  ==============================

We kept 12 fixed and 22 steered, with nothing shed. The ground current at 2 mA at ff_hot went from
9.33 to 9.50 uA.

Operating-point searches
------------------------

The supply rejection deck gave no figure at ss_cold, ff_hot and ss_hot_low_rc. At ss_cold its three
DC searches stopped on false points with VOUT at 1.59 to 1.62 V, and the transient search, with the
2 mA current source present from time zero, ended with VOUT at 1.31 V (finding R30). Where a DC
search fails ngspice also falls back on a 10 us transient, which leaves KEEP and ARM_OTA
part-way. Fixes, in the supply rejection, stability and noise decks: the load is
2 mA x tanh(VOUT / 0.1 V), which draws nothing while VOUT is near ground and has a few picosiemens
of conductance at 1.2 V; the transient search runs 200 us; and a point is used only with the
detector at rest in one of its states. At ss_cold the transient search then ends at VOUT
1.1969 V, the level that the power-up and quiescent benches settle to at 2 mA, and reads 42.6 dB.

Runs of a deck by hand, outside signoff, miss signoff's start-up file (``ngbehavior=hsa`` among
its settings) and land elsewhere: the same transient search read 1.1989 V and 43.4 dB that way.
Such runs are repeated with ``SPICE_USERINIT_DIR`` pointing at the ``spice`` folder of a signoff
run before their figures are used.

``stability_band`` needs the operating point of a state that the transient reached, light or
heavy, at a load where both exist. Newton's method from the held node levels alone never found the
heavy state, and at 0.85 times the turn-over at ss_cold it lost the light one too, since HEAVY
rests there at 0.47 V, close to the inverter's trip. The deck now sweeps the DC load to the point
from the side the transient came from, so that each Newton start is the point before, and falls
back on the transient search (a power-up at the held load), which reaches the heavy state. It
keeps the point that matches the held state and VOUT within 2 mV. The transient search reads every
time-dependent source at time zero, so the deck's ramps start at their final values there.

False states of the divider in the first sign-off runs
------------------------------------------------------

The first ``signoff run`` of the repair lost three mismatch samples to the res_xhigh_po divider,
not to the circuit. In ``regulation`` at tt, sample 13, FB jumped from 0.6 V to 4.6 V in a few
nanoseconds 299 us into the run, while VOUT sat at 1.19 V, and VOUT then fell to -1.27 V under the
ideal load; at ff_hot, sample 1, ``regulation`` and ``boost_rest`` sat at VOUT = VIN from the
power-up. Rerunning the samples with ``option rshunt=1e12``, with a start from the zero state
(``tran ... uic``) or with 100 ns steps each took them through, so the false branch is one that
any small change of the solver's path avoids. With ``rshunt`` in every transient deck of the whole
regulator, the next run lost only ``power_up`` at ss_hot_low_rc and 10 uA, to a state with VOUT at
-75 V. A start from the zero state in every deck as well moved the false state elsewhere:
``trim_steps`` at ss_cold, sample 2, and ``trim_change`` at ff_hot and 2 mA, sample 6, where the
divider's foot sat at -1.29 V from 20 us on while the comparator held GATE at VSS. Fix: ``rshunt``
in every transient deck of the whole regulator, and the start from the zero state in ``power_up``
alone, where it read the same figures as before at every corner and load. Every bench refuses a
run whose output is out of band, so a false state costs a figure and never passes as one; a change
to the circuit or the decks can move these states to other samples again.

Sizing report without a plan for the new devices
------------------------------------------------

The first clean-clone CI of the repair stopped in ``make sizing`` after 12 s: ``tools/sizing.py``
refuses a device that has no planned current, and the detector's new devices had none. Fix: the
plan lists them at 10 uA, where the detector reads light.
