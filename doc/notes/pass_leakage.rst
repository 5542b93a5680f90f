Pass device leakage at ff_hot
=============================

The first pass device was pfet_01v8 at L = 0.15 um and about 714 um wide, which carries 2 mA at a VSG
of 1.0 V at ss_cold. At ff_hot with VSG = 0 and VSD = 0.78 V (1.98 V in, 1.2 V out) it leaked
2.8 nA/um, about 2 uA in all, against the 1 uA the plan allows. An earlier check at VSD = 0.42 V showed
only 1.0 nA/um and hid the problem, because the leakage grows with drain voltage.

Cause: short-channel leakage of the shortest bin, at 85 C in the fast corner.

Fix: L = 0.18 um. Leakage fell to 0.027 nA/um and gm*r_o at 2 mA rose about 2.5 times (18.6 against
7.7 at tt). The device is now 7 x 128 um plus a 128 um replica, and needs 1.045 V of VSG for 2 mA at
ss_cold (``pass_dc`` at ss_cold).

At L = 0.18 um the limit that matters was then restated as the pass current at VSG = 0.15 V, since
GATE only reaches about VIN - 0.1 V. There the device let 0.52 uA through at ff_hot against a limit
of 0.5 uA (half the divider's no-load current, ``pass_dc`` and ``pass_gate`` at ff_hot).

Fix: L = 0.2 um. The current at VSG = 0.15 V fell to 0.075 uA at ff_hot, and the VSG for 2 mA at
ss_cold rose from 1.045 V to 1.075 V (``pass_gate`` at ff_hot and ss_cold, schematic). The row
``pass_leakage`` holds it.
