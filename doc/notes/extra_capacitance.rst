Extra capacitance at VOUT
=========================

The always-on domain brings its own capacitance to VOUT, and at no load it lowers the output pole
where the loop has the least margin. The stability bench takes it as ``cextra`` beside the 50 pF of
``toula_cout``. All figures are ``signoff sim signoff/toula.toml stability`` runs on the extracted
core at code 4, made on 2026-12-26.

First reading
-------------

With the OTA's fixed tail at 0.33 uA (six fingers), no load was the binding load at every corner
(phase margin in degrees):

=====  =====  =======  ======  =============
Extra  tt     ss_cold  ff_hot  ss_hot_low_rc
=====  =====  =======  ======  =============
10 pF  51.8   53.4     50.7    53.3
20 pF  49.4   51.1     48.5    50.5
30 pF  47.2   49.1     46.7    48.2
50 pF  43.7   45.7     43.9    44.4
=====  =====  =======  ======  =============

With 30 mismatch samples at no load, 20 pF kept at least 47.2 degrees (ff_hot) and 30 pF at least
45.4 degrees (ff_hot), so the limit was 30 pF.

Two levers
----------

A bleed at VOUT raises the no-load output pole, but the replica sees the pass current, bleed
included, so the OTA's tail and the crossover rise with it. The 2 uA load case stands for a 2 uA
bleed: with 50 pF more it read 45.1 degrees at ff_hot and 46.9 degrees at tt, about a degree above
no load, for 2 uA of quiescent current (3.2 to 5.2 uA at tt, inside the 6 uA row, and the 3 uA
stretch row given up).

A slower loop at no load costs no current. The OTA's tail at no load is its fixed part
(0.33 uA) and its copy of the replica (about 0.36 uA). Cutting the fixed part to 0.22 uA (four
fingers) lowers the no-load crossover, and it also eases the replica's local loop, since the
copy's share of the tail rises by only 0.05 at 10 uA. This is the attempt to reach 50 pF, and it was
kept:

- with 50 pF more, at least 46.7 degrees at every corner and load, and 45.6 degrees over 30
  samples at no load at each of the five corners (tt the lowest);
- 60 pF more read 45.1 degrees at tt at no load, so 50 pF is the stated limit;
- ``phase_margin_crossing`` at 5 and 10 uA rose to 56.6 and 65.3 degrees over its 30 samples, and
  ``phase_margin_light`` at 2 uA to 57 to 62 degrees;
- supply rejection at ss_cold fell by 0.2 dB (43.26 dB), undershoot at ss_hot rose by 0.13 mV,
  and the quiescent current at tt fell to 3.09 uA.

The datasheet states 50 pF, and rows ``phase_margin_extra_cap`` and
``phase_margin_extra_cap_mismatch`` hold it.
