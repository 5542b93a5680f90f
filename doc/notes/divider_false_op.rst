False operating point of the divider
====================================

The stability bench at 2 mA found VOUT at 1.77 V at tt while the transient benches regulated at
1.196 V under the same load. Node voltages showed no real second state of the loop; the solver had
stopped on a false point of the res_xhigh_po divider, whose body resistance is a behavioural
expression of its own voltage. Whether it landed there depended on incidental things such as the
list of saved vectors. DC load and supply sweeps jumped to the same false point part way through and
stopped with ``out of range for ^`` errors from the resistor's expression.

Cause: ngspice's dynamic gmin stepping follows the divider's expression into a false solution.
Nodesets on VOUT and FB alone did not help.

Fix: ``gminsteps=0`` in the sign-off options, so that a failed operating point is found by source
stepping, which ramps the supplies up as a real power-up does. The regulation and dropout benches
use slow transient ramps instead of DC sweeps. Every bench still checks VOUT and VBN after its
operating point and prints no figure when either is off.

With the extracted core and mismatch samples the stability bench met the problem again in two
forms: a false point with VOUT at 1.77 V at 2 mA at tt (FB computed at -733 V), and in 8 of 30
samples at 2 mA an operating point that looked regulated but whose small-signal matrix carried no
loop gain, since the OTA's tail did not follow INP at all. Source stepping alone, in 100 fixed
steps (``optran 0 0 1`` with ``srcsteps=100``), cured the second form at 2 mA but found false
points in 9 of 30 samples at 10 uA, where ngspice's own search was right.

Fix: the stability bench searches twice. It takes the first point that regulates and shows loop
gain above one at its lowest frequency, first by source stepping alone and then by ngspice's own
search, and gives no figure if neither does. The supply rejection bench retries by source stepping
when its first point does not regulate. In about one sample in ten at 2 mA the resistor's
expression still overflows during the stepping (``out of range for ^``) before the search
recovers; ngspice reports it as an error, so such a run counts as failed. No mismatch row runs
the stability bench at 2 mA.
