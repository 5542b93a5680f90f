# Load step with mismatch at ss_hot

`signoff sim signoff/toula.toml load_step --corner ss_hot --samples 30`, run once outside CI on
the extracted core (toula_bias, toula_ota, toula_pass and toula_miller from their layouts; the dip
comparator, divider and output capacitor from their schematics), 30 fixed-seed mismatch samples
at ss, 85 °C, 1.62 V, high R and C. It took 11 minutes on 8 cores while a sign-off run shared them.

| Figure | Nominal | Least | Greatest | Sigma |
|---|---|---|---|---|
| undershoot, 10 uA to 2 mA in 5 us | 94.5 mV | 90.5 mV | 100.1 mV | 2.7 mV |
| settling to 1 % | 0.81 us | 0.40 us | 1.18 us | 0.24 us |
| overshoot, 2 mA to 10 uA in 5 us | 195.7 mV | 186.7 mV | 204.5 mV | 4.6 mV |

One sample of 30 (sample 8) dips 100.08 mV, just over the 100 mV limit that the specification
sets at the corners, and three more dip 98.5 to 98.9 mV. The row is judged at the corners without
mismatch, where ss_hot gives 94.5 mV, so the sample fails no row; it stands in `signoff/pending`
as `undershoot_mismatch`.
