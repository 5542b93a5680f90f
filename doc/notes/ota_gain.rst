OTA gain below its aim
======================

The OTA gives 42.1 to 43.7 dB over the corners and both ends of its swing, against an aim of 46 dB
(``ota_gain``). The gain of 100 (40 dB) that load regulation needs is met, and load regulation is
4.5 mV at tt.

Cause: the gm*r_o of nfet_01v8_lvt levels off at 180 to 205 for L of 4 um and more (an Early voltage
of 8 to 9 V), so even an ideal load would give about 46 dB. Longer mirror devices added under 1 dB
and pulled the mirror pole under 5 MHz.

No fix in the plain five-transistor OTA. A cascode would change the architecture.

Drawn and extracted, with the 48/4 um mirror of ``replica_tail_loop.rst``, the OTA gives 39.3 to
41.4 dB into its real GATE load (``ota_open_loop`` in ``signoff/toula_ota.toml``, the CI run), and
39.0 to 40.5 dB in ``ota_gain`` over the corners and both ends of the swing. Load regulation still
meets its row at 7.3 mV worst.
