# Crossings of the ranges

The locked corners pair slow transistors with high R and C and fast ones with low R and C, each at
one supply. `make crossings` runs the block benches and the short regulator benches once at four
crossings that they leave out, with `runs/crossings.toml`, on the schematic netlists. It is not
part of CI. The figures below are from that command at the commit that added this file.

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 V | -20 °C | high |
| ff_hot_low | ff | 1.62 V | 85 °C | low |
| ss_hot_low_rc | ss | 1.62 V | 85 °C | low |
| ff_cold_high_rc | ff | 1.98 V | -20 °C | high |

| Figure | ss_cold_high | ff_hot_low | ss_hot_low_rc | ff_cold_high_rc |
|---|---|---|---|---|
| bias_startup start_ratio | 1.000 | 1.000 | 1.000 | 1.000 |
| bias_startup leg_na | 0.0020 | 0.0054 | 0.0036 | 0.0020 |
| bias_startup iref_na | 195.8 | 325.2 | 328.2 | 194.4 |
| ota_clamp isense_max_ua | 1.85 | 2.00 | 1.90 | 1.93 |
| pass_dc vsg_2m_v | 1.032 | 0.755 | 0.850 | 0.921 |
| pass_dc leak_ua | 5.5e-6 | 0.0104 | 5.9e-4 | 6.4e-6 |
| function vout_error_mv | 3.88 | 3.66 | 2.78 | 4.46 |
| stability pm_deg at 10 uA | 61.8 | 56.2 | no figure | 63.0 |
| load_step undershoot_mv | 138.9 | 165.7 | 144.8 | 135.2 |
| load_step settle_us | 0.17 | 0.01 | 0.01 | 0.19 |
| long_settle drift_mv | | | -0.001 | |

Every block works at every crossing and the regulator holds its output. Undershoot misses its row
here as at the locked corners.

At ss_hot_low_rc the stability bench prints no figure at 5 uA and 10 uA. The loop gain there is
about 80 dB at low frequency with a phase of 180 degrees, so the OTA with its replica-fed tail is
itself unstable once the main loop is broken. At 20 uA and above, where the ISENSE clamp holds the
tail copy, the loop gain is a normal 64 dB and the margin is 65 degrees or more. The 30 ms transient
of `long_settle` at 10 uA at this corner held VOUT at 1.2021 V (drift under 0.1 mV), which suggests that the closed loop is stable, but it
is not proved. The case stands in `signoff/pending` and in the design review as C2.
