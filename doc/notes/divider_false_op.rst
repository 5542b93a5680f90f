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
