# Load step with mismatch at ss_hot

This record is of the design before the comparator's tail was steered to the OTA. Since then the
row `undershoot_mismatch` runs 30 samples at ss_hot in CI (`doc/notes/undershoot.rst`).

`signoff sim signoff/toula.toml load_step --corner ss_hot --samples 30 -j 8`, run once outside CI
on 2026-12-25 on the extracted core (toula_bias, toula_ota, toula_pass and toula_miller from their
layouts; the dip comparator, the divider with its trim at code 4 and the output capacitor from
their schematics), 30 fixed-seed mismatch samples at ss, 85 °C, 1.62 V, high R and C. It took
4 minutes on 8 cores. The figures were read from each sample's post log.

| Figure | Nominal | Least | Greatest | Sigma |
|---|---|---|---|---|
| undershoot, 10 uA to 2 mA in 5 us | 94.6 mV | 90.7 mV | 100.2 mV | 2.7 mV |
| settling to 1 % | 0.80 us | 0.38 us | 1.17 us | 0.24 us |
| overshoot, 2 mA to 10 uA in 5 us | 195.6 mV | 186.6 mV | 204.4 mV | 4.6 mV |

One sample of 30 (sample 8) dips 100.23 mV, just over the 100 mV limit that the specification
sets at the corners, and five more dip 98.0 to 99.0 mV. The row is judged at the corners without
mismatch, where ss_hot gives 94.6 mV, so the sample fails no row; it stands in `signoff/pending`
as `undershoot_mismatch`.

The run before the trim was built gave 90.5 to 100.1 mV, with the same sample 8 at 100.08 mV; the
trim's divider and its centring moved it by 0.15 mV.
