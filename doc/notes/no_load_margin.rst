Phase margin at no load
=======================

With a fixed OTA tail of 0.35 uA the loop crossed over at 56 kHz at no load, where the pass device
carries only the divider's 1 uA and the output pole is lowest. The phase margin was 37 degrees at
tt against the project's 45 degree row (``stability`` at iload = 0).

Cause: the fixed part of the tail sets gm1, and so the crossover, when the replica carries almost
nothing.

Fix: the fixed tail device M5 went from W = 28 um to W = 8 um (0.1 uA). The no-load margin is now
50 degrees at tt, 52 at ss_cold, 55 at ss_hot and 47 at ff_hot, and the margins at 10 uA and 2 mA
stayed above 55 degrees (``signoff sim signoff/toula.toml stability`` at each corner).
