Bias mirror headroom at ss_cold
===============================

The first bias mirror was pfet_01v8 at L = 4 um. At ss_cold a long pfet_01v8 diode needs 1.1 to
1.2 V of VSG for 250 nA, and the nfet of the beta multiplier below it needs 0.56 V, which is more than
the 1.62 V supply.

Fix: the mirror is pfet_01v8_lvt at L = 4 um, which needs 0.67 V at ss_cold. The same choice was made
for the OTA's mirror and for the clamp reference mirror. The start-up injector stays pfet_01v8 at
minimum width, because its standard threshold keeps its off leakage in the femtoamps.

The first cut also gave 195 nA with 8 x 70 um of res_high_po. Shortening the units to 55 um brought
the core to 248 nA at tt (``bias_startup``).
