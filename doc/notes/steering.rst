Steering the comparator's tail to the OTA
=========================================

Supply rejection at 1 kHz and 2 mA follows the OTA's gm over Cc, and with the trim it read
39.99 dB at ss_cold. The comparator's tail (32 fingers on SENSE, 1.86 uA at tt) is needed for the
step that starts at light load and buys nothing at a steady 2 mA. Its fingers now go to the OTA's
tail above a load detector's turn-over. The runs below are ``signoff sim`` runs of the named bench,
on the extracted drawn cells unless they say schematic, made on 2026-12-25 and 26 while the change
was built.

Detector too early with a minimum-length replica
------------------------------------------------

A pfet replica of 0.42/0.2 um against a 45 nA sink turned over at about 10 uA of load at tt
(steady transients at 0, 3, 20, 50, 100 and 200 uA, schematic), since the narrow device carries far
more than its share of the 896 um pass device. Fix: the replica sits in the L = 0.5 um bin, whose
higher threshold puts the turn-over near 250 uA at tt. It was then widened to 0.84 um for matching
(review finding S3), with the sink kept at 45 nA.

Pull-down leaking with a small tail at heavy load
-------------------------------------------------

With four fingers left in the comparator above the turn-over, its tail node, and Z with it, rest
higher (about 80 mV at ff_hot by the design review's estimate, not measured), and ``boost_rest`` at ff_hot with 30 samples read up to 60 nA at 2 mA against
the 50 nA row. A switch that held Z at VSS above the turn-over (MZC) brought it to 0.14 nA but
raised the ground current at 2 mA from 6.6 to 13.7 uA at tt: with Z below the tail node the FB
units of the pair conduct from the tail into Z, fed from VIN through the mirror diode and the
VREF units. Fix: the pull-down's source reaches its VBN limiter through a switch (MPS, gate LIGHT,
16/0.15 um, 56 Ohm at tt and 75 Ohm at ss_hot in a DC run of the device alone), which opens
above the turn-over, and the Z switch is gone.

Undershoot lost to the new devices
----------------------------------

With the steering and the OTA's copy of SENSE cut from 32 to 28 fingers (for ground current at
10 uA at ff_hot), ``load_step`` at ss_hot on the schematic read 93.29 mV against 92.83 mV before:
0.21 mV from the smaller OTA tail and the rest from the comparator's new devices at light load,
none of it from the steering itself, which acts a microsecond after the dip's bottom (a run with
the detector's gate tied to VIN read the same). Switches four times wider changed nothing. Fix: two
more fingers in the comparator's tail at light load (34 in all), which took the extracted core to
79.5 to 94.0 mV over the corners, under the 80.3 to 94.6 mV of the design before the change.

OTA layout: dummies side by side
--------------------------------

Cutting the OTA's copy to 28 fingers made the two fingers at each end of the M6/M7 array dummies,
next to the existing dummy fingers. The per-finger ties left 0.09 um of metal1 between neighbouring
pads, and Magic counted 8 spacing errors. Fix: a tie that spans neighbouring dummies as one bar
(``tie_span``). The same was used when the fixed tail went from six fingers to four.

Operating point of the supply rejection deck
--------------------------------------------

The detector adds two nodes that swing rail to rail, and the deck's stepped searches landed on a
latched point (VOUT at 1.62 V) at ss_cold. A nodeset of HEAVY and LIGHT at their 2 mA levels found
ss_cold but lost tt and ss_hot (VOUT at 1.80 V and -58 V). Fix: a fourth search that ramps the
supplies in a transient, as the stability deck's last one does. Where it is used its point sits
about 2 mV of VOUT under the DC one, and the rejection read 0.17 dB lower at ss_cold than the DC
point found in an earlier run.

Wider spread of VOUT with mismatch, cause not settled
-----------------------------------------------------

The CI run of the steered design reads VOUT from 1.1882 to 1.2208 V over the mismatch samples of
``output_low_mismatch`` and ``output_high_mismatch``, against 1.1885 to 1.2108 V before, and the
production trim's dies read 1.191 to 1.217 V at code 4 (codes 1 to 6) against 1.194 to 1.207 V
(codes 3 to 5). ``function`` at tt with 30 samples, VOUT at 10 uA, ``signoff sim`` on 2026-12-26:

==============================================  ==============  ==============
Design                                          seeds 1 to 30   second set
==============================================  ==============  ==============
before the steering (commit b577726)            sigma 3.5 mV    sigma 4.1 mV
steered                                         sigma 5.0 mV    sigma 5.2 mV
steered, with the comparator of b577726         sigma 3.9 mV
steered, fingers not merged                     sigma 4.3 mV
==============================================  ==============  ==============

The comparator carries no DC current into the loop at 10 uA (its pull-down rests under 0.65 nA
over the 30 samples at tt) and its new devices have no DC path to FB, GATE or the OTA's tail
there. But ngspice draws the mismatch of each device in netlist order, and the cells netlisted
after the comparator (pass device, Miller capacitor, divider) get other draws once it has more
devices, so each design above sees a different set of divider and pass draws. With 30 samples a
sigma is known to about 25 %, so part or all of the difference may be those draws. Every row that
reads the spread holds (VOUT within 1.2 V +/- 45 mV, error after trim at most 7.05 mV, no die
clipped); a run with several hundred samples would settle it and was not made.

The repair of the load detector added devices to the comparator, and the draws changed again: the
sign-off run of the repair reads 1.1862 to 1.2126 V over the same rows, and the production trim's
dies 1.190 to 1.208 V at code 4 (codes 2 to 6), narrower than either design above.

Benches that gave no figure in the first sign-off run
-----------------------------------------------------

The first ``signoff run`` of the steered design, before CI, had 15 runs with no figure. The
steering bench then ramped the load down as well as up: at ss_hot VOUT passed 1.245 V on the
falling ramp, so its band check refused every figure, and in nine mismatch samples the falling
crossing of HEAVY fell outside its window. Fix: the bench ramps up only and checks VOUT on its two
plateaus. Three dies of the trim bench and one sample of the steering bench stopped on the
res_xhigh_po overflow during the transient from zero. Fix: ``option rshunt=1e12`` in both, as the
stability and supply rejection decks already had; every sample then gave a figure.

Heavy-load step that did not start above the turn-over
------------------------------------------------------

The row for a step that starts above the detector's turn-over first stepped from 0.3 mA, taken
from the plan's example. A reading of the CI figures showed the turn-over at 328 uA at tt and
585 uA at ff_hot on the slow ramp, so that step started near it at tt and under it at ff_hot.
Fix: the row also steps from 1 mA, above the turn-over at every corner and in every mismatch
sample of the steering rows (at most 809 uA); it dips 5.8 to 8.9 mV there.
