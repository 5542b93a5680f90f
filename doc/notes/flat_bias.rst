A flatter bias, weighed and not built
====================================

The beta multiplier's current is close to PTAT over its res_high_po resistor, so it rises with
temperature and falls with the resistor's process spread, and every tail follows it. At ss_cold
the OTA's tail is lowest, which sets the supply rejection, and at ff_hot the whole ground current
is highest. A resistor whose value rises faster with temperature would flatten the bias.

These are hand estimates from the parameters of the kit's resistor models
(``models_resistors.spice`` and ``parameters_res_high.spice`` of the installed kit, read on
2026-12-26), with the current taken as T/R(T) and the corner spread taken as the models' high and
low sheet resistance. No circuit was run.

==============  ================  ========================  ===============
Body            Sheet resistance  Temperature coefficient   Corner spread
==============  ================  ========================  ===============
res_high_po     325 Ohm/sq        +0.51e-3 /K               +/- 45 (13.8 %)
n diffusion     120 Ohm/sq        +1.42e-3 /K               +/- 12 (10 %)
p diffusion     197 Ohm/sq        +1.26e-3 /K               +/- 31 (16 %)
n-well          1700 Ohm/sq       +1.48e-3 /K               +/- 460 (27 %)
==============  ================  ========================  ===============

With res_high_po the bias current at ss_cold is about 0.76 of its tt value and at ff_hot about
1.34, a ratio of 1.77 before the transistors add their own. An n-diffusion resistor would give
about 0.82 and 1.23, a ratio of 1.49: 8 % more current at ss_cold (about 0.7 dB of supply
rejection) and 9 % less at ff_hot (about 0.8 uA of ground current). The n-well resistor, whose
temperature coefficient is a little higher, loses that gain to its 27 % spread, and so does the
p diffusion.

It was not built here. The bias cell is drawn, the 207 kOhm of the resistor would be about
1700 squares of n diffusion (some 700 um of 0.42 um strip, with its junction to the p-well), the
start-up would have to be shown again at every corner with the start-up leg under 5 nA, and the
steering already took the supply rejection to 43.3 dB at ss_cold and the ground current at ff_hot
under 9.5 uA. It stays the next lever for both.
