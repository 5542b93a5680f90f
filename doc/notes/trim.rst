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
then reads 4.42 mV at tt, in line with the others. It is the same rule that the datasheet gives an
integrator: one step at a time, at least 20 us apart.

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
regulates and shows loop gain above one at its lowest frequency. At that crossing the margin at
code 4 and no load is then 70.0 degrees.
