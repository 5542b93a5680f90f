# Crossings of the ranges

The locked corners pair slow transistors with high R and C and fast ones with low R and C, each at
one supply. `make crossings` runs the block benches and the short regulator benches once at four
crossings that they leave out, with `runs/crossings.toml`, on the schematic netlists. It is not
part of CI. The figures below are from that command on 2026-12-26, on the design with the load
detector repaired (hysteresis, 12 of the comparator's 34 fingers kept at heavy load, the other 22
handed to the OTA's tail over about 20 us), the OTA's fixed tail at 0.22 uA and its copy of SENSE
at 28 fingers, and the output trim at code 4 (its bits driven through 10 kOhm as the register drives
them). It ran one bench at a time while other runs held the rest of the machine.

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
| function vout_error_mv | 3.79 | 4.17 | 5.52 | 2.29 |
| stability pm_deg at 10 uA | 74.8 | 67.3 | 68.9 | 74.5 |
| load_step undershoot_mv | 70.8 | 84.5 | 84.1 | 68.7 |
| load_step fall_overshoot_mv | 132.0 | 150.2 | 141.2 | 131.0 |
| load_step settle_us | 0.10 | 0.54 | 0.68 | 0.00 |
| long_settle drift_mv | 0.000 | 0.000 | 0.000 | 0.000 |
| boost_trip trip_mv | 11.1 | 14.8 | 16.8 | 9.5 |
| boost_trip react_ns | 53 | 53 | 67 | 44 |
| boost_rest pull_rest_na | 0.00 | 12.58 | 2.77 | 0.29 |
| boost_rest ripple_rest_mv | 0.001 | 0.000 | 0.000 | 0.005 |
| boost_band ramp_ripple_mv | 0.018 | 0.122 | 0.046 | 0.017 |
| boost_band ramp_down_ripple_mv | 1.608 | 3.547 | 3.160 | 1.893 |
| trim_steps vout_code4_v | 1.2012 | 1.2011 | 1.2026 | 1.1997 |
| trim_steps step_min_mv | 4.53 | 4.49 | 4.45 | 4.56 |
| trim_steps step_max_mv | 5.08 | 5.11 | 5.16 | 5.08 |

Every block works at every crossing, the output holds and every figure that has a row in
`signoff/toula.toml` would meet it here. Every trim step lies between 4 and 6 mV, and code 4 sits
within 3 mV of 1.2 V at the 150 uA trim load. The stability bench at ff_cold_high_rc first gave no
valid figure once the trim was in; its third operating-point search mends that
(`doc/notes/trim.rst`). The loop at ss_hot_low_rc, which once read 180 degrees at
DC below the ISENSE clamp's knee, now has 69 degrees at 10 uA; that corner is part of the sign-off
configuration (`phase_margin_crossing`, with 30 mismatch samples at 5 and 10 uA).

The first run of this file, before the dip comparator, had undershoot of 135 to 166 mV here and no
stability figure at ss_hot_low_rc (design review, C2).
