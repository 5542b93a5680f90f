Replica share of the OTA tail
=============================

With the ISENSE clamp at 2.2 uA and a 1:1 tail copy, the loop gain at ss transistors with low R and C,
85 C and 1.62 V showed 180 degrees at DC at 5 and 10 uA of load (``make crossings``). Below the
clamp's knee (about 10 uA of load) the tail follows the replica, GATE follows the tail through the
r_o imbalance of the OTA's output side, and the replica follows GATE, and that local loop exceeded
unity there. Adding the dip comparator's own copy of ISENSE also took the ground current at ff_hot
and 2 mA to 11.7 uA against the 10 uA row.

Fix: the clamp was halved to about 1.04 uA (its reference from VBN halved, 65 nA), which it reaches
near 5 uA of load, and the tail copy doubled to 2:1, so the tail still reaches 2.2 uA at 2 mA. The
comparator copies ISENSE at 2:1 as well. The local loop is then cut by the clamp from 5 uA up, and
the replica branch itself carries half as much.

The price is a larger tail at no load (about 0.7 uA against 0.4 uA) and a higher crossover at 5 uA.
With Cc at 8 pF the margin at the crossing corner and 5 uA was 45.4 degrees, so Cc went to 9.6 pF
(six units), which gave 51 degrees there, 57 degrees at no load at tt, and cost 1.4 dB of supply
rejection at ss_cold (41.4 dB) and about 3 mV of undershoot (``stability`` at ss_hot_low_rc with
iload = 5u, ``supply_rejection`` and ``load_step``, schematic).
