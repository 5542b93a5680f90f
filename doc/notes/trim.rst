Output trim: failures met while building it
===========================================

The trim is three binary segments of res_xhigh_po_2p85 units (L = 7 um, 5.05 kOhm at tt) under
the lower divider string, each shorted by an nfet whose gate is its bit. Four failures came up
while it was built; each is kept here with its cause and fix.

First step read short
---------------------

The first ``trim_steps`` deck stepped from code 4 straight to code 0 and read code 0 10 us later.
At tt the step from code 0 to code 1 read 4.13 mV, under the 4 mV row, while every other step read
4.5 to 5.1 mV.

Cause: the jump of four codes drops FB by about 10 mV at fixed VOUT, and VOUT had not settled to
its code-0 level when it was read, so code 0 read high and the first step short. The divider
itself was fine.

Fix: the deck walks down from code 4 one code every 5 us, holds code 0 for 20 us and then steps
up one code every 15 us, reading each code over the last part of its plateau. The step from 0 to 1
then read 4.42 mV at tt, in line with the others.

That fix was not whole. A review of the bench after the CI run of 2026-12-25 ran ss_cold with
100 us plateaus and wrote VOUT out: after each step VOUT settles with a time constant of about
4 us, and 15 us after a step it is still 0.22 to 0.25 mV short of its settled level (65 to 76 uV at
20 us, 5 to 6 uV at 30 us). Every code but 0 was read at the same lag, so most steps came out
nearly right, but code 0, held longer, was read settled and code 1 short: the first step read
4.23 mV at ss_cold against 4.53 mV settled. The bench therefore understated the smallest step by
about 0.3 mV at ss_cold and by about 0.1 mV at tt.

Second fix: code 0 holds 35 us and every other code 30 us, so each is read within 0.01 mV of its
settled level; the model bench's trim run holds each code 30 us as well. The smallest step over the
corners then reads 4.45 mV (ss_hot_low_rc) and 4.38 mV with mismatch, and the tt table moved by at
most 0.1 mV. ``trim_change`` reads VOUT 20 us after each write, as the datasheet's rule allows, and
its figures (a 1 mV band and pull-down peaks) are not moved by 76 uV.

Trim load too light
-------------------

The production procedure reads VOUT at one load and the die must then hold 1.2 V over 10 uA to
2 mA. With 50 uA as the trim load the first ``trim`` runs gave up to 6.9 mV of error after trim at
tt without mismatch, and more with it.

Cause: load regulation moves VOUT by about 6.5 mV from 10 uA to 2 mA, and VOUT at 50 uA lies near
its 10 uA end, so a die trimmed there carries nearly the whole load regulation as error at 2 mA,
on top of half a step of rounding.

Fix: the trim load is 150 uA, where VOUT is midway between its 10 uA and 2 mA values at tt. The
worst error after trim at tt over 30 mismatch samples fell to 5.6 mV. The centring piece of the
upper string (L = 9.2 um) was set again at 150 uA so that code 4 lands on 1.2 V there.

Trim bench too slow
-------------------

The ``trim`` command bench simulates each die twice (the measurement at 27 C and the check at the
corner). With a 20 ns transient step it took 36 s a die, so 120 dies would add over an hour of
simulation to CI.

Cause: the step was set for edges that the bench does not have; its loads change by slow ramps
and its figures are plateaus.

Fix: a 200 ns step. The figures of the dies that were run both ways agreed (the printed VOUT
plateaus to within 0.01 mV), and a die takes about 8.5 s.

False point in the stability bench at code 0 and 7
--------------------------------------------------

With the trim in place, ``make crossings`` ran the stability bench at ff_cold_high_rc (ff, -20 C,
1.98 V, high R and C) with no valid figure: the first search (source stepping alone) stopped on a
point with no loop gain, and the second (ngspice's own) found VOUT at 2.68 V under the sign-off's
own .spiceinit. Neither point is a state of the circuit.

Cause: as in ``divider_false_op.rst``, the res_xhigh_po bodies are expressions of their own
voltage, and both DC searches can follow them to a false solution.

Fix: a third search, ``optran``, which ramps the supplies in a short transient from zero, as a
real power-up does, and takes the point it reaches. The bench still keeps only a point that
regulates and shows loop gain above one at its lowest frequency.

The first full sign-off run with the trim (2026-12-25) then failed three runs of the existing
benches: the stability bench at ss_cold and 2 mA and one no-load mismatch sample at ss_cold
printed ``out of range for ^`` during source stepping, and the supply rejection bench at tt found
a point with no loop gain and then VOUT at 1.80 V. The res_xhigh_po body's resistance is
rbody (1.12 - 0.12 sqrt(1 + (1.3 V Efac)^2)) with Efac about 1/L per um, so it falls to zero and
turns negative near 50 V across a 7 um trim unit (320 V across a 47.5 um string unit). The eleven
short units of the trim make that reachable by a wild Newton step, and the node behind such a
unit is left with no conductance (ngspice warned of a singular matrix at the units' inner nodes).

Fix: ``option rshunt=1e12`` in both benches, a 1 TOhm conductance from each node to ground, which
keeps the matrix regular; it moved no phase margin by more than 0.01 degree where both ran. The
supply rejection bench gained a third search, source stepping in 50 steps, which found the tt
point (43.32 dB) where the other two did not. The stability bench keeps the transient ramp as its
third search, the last resort: rerun by hand, its point lay 1.5 to 3 mV of VOUT from the DC point,
since the transient stops before every slow node has settled, so a figure from it is near but not
exact. In the run of the whole stability bench after the fix (220 runs, 2026-12-25) it was needed
at ss_cold and ff_hot at 2 mA only, where the margins read 97.3 and 93.2 degrees against 45. At the crossing
ff_cold_high_rc the margin at code 4 and 10 uA is 70.0 degrees (``make crossings``).

Mismatch rows on the divider and the resistor's overflow
--------------------------------------------------------

This is not a failure met here but the reason none was. The stability bench, with mismatch at
2 mA, can print ngspice's ``out of range for ^`` from the res_xhigh_po body during source stepping,
and signoff then counts the run as failed (``divider_false_op.rst``). The trim adds five mismatch
rows that read the divider: ``trim_step_smallest_mismatch`` and ``trim_step_largest_mismatch``
(``trim_steps``), ``trim_error`` and ``trim_clipped`` (``trim``) and ``trim_change_pull_mismatch``
(``trim_change``).
None of them searches for a DC operating point of the powered circuit: each deck starts with every
source at zero, where the operating point is trivial, and ramps the supply and VREF over 10 us in
the transient, as a real power-up does. The bias cell's start-up then brings the loop up, and each
deck checks VBN before it prints a figure. The new stability rows at codes 0 and 7 run without
mismatch, as their rows ask. In the sign-off run named in the README none of these rows' samples
failed.

Supply rejection at ss_cold fell under 40 dB
--------------------------------------------

The same run read 39.99 dB of supply rejection at 1 kHz and 2 mA at ss_cold, against the 40 dB row;
before the trim it read 40.0 dB, with nothing to spare.

Cause: the centring piece set code 4 on 1.2 V, which raised VOUT at ss_cold and 2 mA by about
6 mV, to 1.196 V. At 1.62 V that leaves the pass device 6 mV less headroom, and the rejection there
falls with VOUT: with the bits wired for each code on a copy of the ss_cold deck it read 40.14 dB at
code 0 (VOUT 1.177 V), 40.02 dB at code 3 (1.191 V), 39.99 dB at code 4 (1.196 V) and 39.95 dB at
code 5 (1.201 V), about 0.008 dB per mV.

Three attempts, each a run of the supply rejection deck at ss_cold on a copy of the extracted
netlists (2026-12-25):

1. The dip comparator's pull-down taken off GATE, to see whether its drain loads the gate against
   VIN: 39.99 dB. It does not; the pull-down stays.
2. One more fixed-tail unit (W = 4 um, L = 2 um on VBN, a sixth more fixed tail) and then two, in
   the OTA's extracted netlist: neither run found a regulating operating point (VOUT at 1.62 V and
   at -57 V), so these gave no figure.
3. Eight of the comparator's 32 tail fingers moved into the OTA's tail copy, so that about a
   quarter of the comparator's tail goes to the OTA at every load with no more ground current:
   41.33 dB. This is the lever that the margin work plans (current steered to the OTA at heavy
   load only), but it changes the drawn OTA, which then has to be redrawn, and it changes the
   light-load local loop and the comparator's speed on the load step.

No change confined to the leaves that run from their schematics (comparator, divider, output
capacitor) raises the rejection at 1 kHz, which follows the OTA's gm over Cc. The row stays in
``signoff/pending`` with its best figure of 39.99 dB until the OTA carries more tail current at
heavy load.
