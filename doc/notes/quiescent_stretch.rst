Quiescent current against the 3 uA stretch row
==============================================

The stretch row asks for 3 uA at no load at tt. The steering work took the design from 3.21 to
3.09 uA (extracted core, ``quiescent`` at tt), through the OTA's smaller fixed tail and copy of
SENSE. At no load the budget is the divider (0.98 uA), the bias core and its VBN branch (0.76 uA),
the comparator's tail (0.46 uA), the OTA's tail (0.59 uA), the replica (0.22 uA) and the clamp
reference (0.12 uA) (README, current budget).

One attempt, made on 2026-12-26 with ``signoff sim`` on the schematic netlists (``--schematic``),
against the same runs of the design as built: the bias resistor 9 % longer (eight units of
L = 60 um in place of 55 um), so that every current but the divider's falls by about 8 %.

=====================================  ==========  =============
Figure                                 As built    Bias 8 % less
=====================================  ==========  =============
Quiescent current, tt                  3.124 uA    3.032 uA
Supply rejection at 1 kHz, ss_cold     44.31 dB    43.76 dB
Undershoot, ss_hot                     92.1 mV     94.3 mV
=====================================  ==========  =============

The current still misses 3 uA, and about 11 % less bias would be needed, at some 0.8 dB of
rejection at ss_cold and 3 mV of undershoot at ss_hot, where both rows are closest to their
limits. The bias was left as it is; the row stays missed as a stretch row, which gates nothing.
