# Crossings of the ranges

The locked corners pair slow transistors with high R and C and fast ones with low R and C, each at
one supply. `make crossings` runs the block benches and the short regulator benches once at four
crossings that they leave out, with `runs/crossings.toml`, on the schematic netlists. It is not
part of CI. The figures below are from that command on 2026-12-25, on the design with the output
trim at code 4 (its bits driven through 10 kOhm as the register drives them), the dip comparator,
its bleed, the 48/4 um OTA mirror and Cc of 11.2 pF. It took 6.2 minutes on one core while a
sign-off run shared the machine. The trim_steps rows were run again on the same day, alone, once
its plateaus had been lengthened to 30 us (`doc/notes/trim.rst`).

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 V | -20 °C | high |
| ff_hot_low | ff | 1.62 V | 85 °C | low |
| ss_hot_low_rc | ss | 1.62 V | 85 °C | low |
| ff_cold_high_rc | ff | 1.98 V | -20 °C | high |

| Figure | ss_cold_high | ff_hot_low | ss_hot_low_rc | ff_cold_high_rc |
|---|---|---|---|---|
| bias_startup start_ratio | 1.000 | 1.000 | 1.000 | 1.000 |
| bias_startup leg_na | 0.0016 | 0.0051 | 0.0031 | 0.0017 |
| ota_clamp isense_max_ua | 0.79 | 0.94 | 0.86 | 0.86 |
| pass_dc vsg_2m_v | 1.066 | 0.809 | 0.882 | 0.990 |
| pass_dc leak_015_ua | 5.7e-06 | 0.056 | 0.0065 | 1.2e-05 |
| function vout_error_mv | 3.99 | 4.39 | 5.72 | 2.55 |
| stability pm_deg at 10 uA | 70.1 | 62.0 | 63.7 | 70.0 |
| load_step undershoot_mv | 72.0 | 84.9 | 84.7 | 69.5 |
| load_step fall_overshoot_mv | 149.8 | 164.9 | 161.8 | 148.6 |
| load_step settle_us | 0.02 | 0.25 | 0.35 | 0.00 |
| long_settle drift_mv | 0.000 | 0.000 | 0.000 | 0.000 |
| boost_trip trip_mv | 11.0 | 14.7 | 16.7 | 9.3 |
| boost_trip react_ns | 54 | 54 | 68 | 45 |
| boost_rest pull_rest_na | 0.00 | 13.10 | 2.87 | 0.04 |
| boost_rest ripple_rest_mv | 0.001 | 0.000 | 0.000 | 0.007 |
| boost_band ramp_ripple_mv | 0.012 | 0.015 | 0.015 | 0.007 |
| trim_steps vout_code4_v | 1.2014 | 1.2014 | 1.2029 | 1.2000 |
| trim_steps step_min_mv | 4.53 | 4.49 | 4.45 | 4.57 |
| trim_steps step_max_mv | 5.08 | 5.12 | 5.16 | 5.08 |

Every block works at every crossing, the output holds and every figure that has a row in
`signoff/toula.toml` would meet it here. Every trim step lies between 4 and 6 mV, and code 4 sits
within 3 mV of 1.2 V at the 150 uA trim load. The stability bench at ff_cold_high_rc first gave no
valid figure once the trim was in; its third operating-point search mends that
(`doc/notes/trim.rst`). The loop at ss_hot_low_rc, which once read 180 degrees at
DC below the ISENSE clamp's knee, now has 64 degrees at 10 uA; that corner is part of the sign-off
configuration (`phase_margin_crossing`, with 30 mismatch samples at 5 and 10 uA).

The first run of this file, before the dip comparator, had undershoot of 135 to 166 mV here and no
stability figure at ss_hot_low_rc (design review, C2).
