# Records of the Verilog-A model

These figures come from the Verilog-A model of the whole regulator, not from the transistors.
At each corner the `model_records` bench fits the model's parameters from block runs on the
extracted core, as the `model` bench does, and then simulates the model alone. The bench has
no row, so sign-off does not run it and these figures gate nothing.

The run that made them began on 2026-12-25 15:41 UTC, took 93 s on two cores and exited with
status 0. `make records` ran it and then `tools/model_records.py`, which wrote this
page from the figures that the bench printed at each corner.

```
signoff sim signoff/toula.toml model_records --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/records/signoff
```

The transistors' figures beside them are the ones that the overview (TOULA) reports, each
with the run that made it. "sign-off" is the CI run of its Results section, "model bench"
the transistors' step in the table of its Model section, and "load_step_fast" the single run at tt
named in its Load transient section. Where it gives no figure, the cell is empty.

## tt

tt, 27 °C, 1.8 V. The bench took 44 s at this corner.

| Figure | Model | Transistors |
|---|---|---|
| Undershoot, 10 µA to 2 mA in 0.2 µs | 223.0 mV |  |
| Undershoot, 10 µA to 2 mA in 0.5 µs | 171.7 mV |  |
| Undershoot, 10 µA to 2 mA in 1 µs | 137.3 mV | 142 mV (load_step_fast) |
| Undershoot, 10 µA to 2 mA in 2 µs | 107.2 mV |  |
| Undershoot, 10 µA to 2 mA in 5 µs | 76.9 mV | 80.97 mV (model bench) |
| Undershoot, 10 µA to 2 mA in 10 µs | 58.8 mV |  |
| Undershoot, 10 µA to 0.5 mA in 5 µs | 44.5 mV |  |
| Undershoot, 10 µA to 1 mA in 5 µs | 58.7 mV |  |
| Undershoot, 10 µA to 2 mA in 5 µs | 76.9 mV | 80.97 mV (model bench) |
| Supply rejection at 2 mA, 1 kHz | 44.0 dB | 43.4 dB (sign-off) |
| Supply rejection at 2 mA, 10 kHz | 24.2 dB |  |
| Supply rejection at 2 mA, 100 kHz | 8.4 dB |  |
| Supply rejection at 2 mA, 1 MHz | 0.4 dB |  |
| VOUT at 10 µA | 1.1959 V |  |
| VOUT at 100 µA | 1.1933 V |  |
| VOUT at 500 µA | 1.1914 V |  |
| VOUT at 1 mA | 1.1905 V |  |
| VOUT at 2 mA | 1.1895 V |  |
| Load regulation, VOUT at 10 µA less VOUT at 2 mA | 6.39 mV | 6.54 mV (sign-off) |

## ss_cold

ss, -20 °C, 1.62 V, high R and C. The bench took 42 s at this corner.

| Figure | Model | Transistors |
|---|---|---|
| Undershoot, 10 µA to 2 mA in 0.2 µs | 206.6 mV |  |
| Undershoot, 10 µA to 2 mA in 0.5 µs | 161.8 mV |  |
| Undershoot, 10 µA to 2 mA in 1 µs | 132.1 mV |  |
| Undershoot, 10 µA to 2 mA in 2 µs | 105.0 mV |  |
| Undershoot, 10 µA to 2 mA in 5 µs | 75.6 mV | 80.17 mV (model bench) |
| Undershoot, 10 µA to 2 mA in 10 µs | 58.2 mV |  |
| Undershoot, 10 µA to 0.5 mA in 5 µs | 44.2 mV |  |
| Undershoot, 10 µA to 1 mA in 5 µs | 58.0 mV |  |
| Undershoot, 10 µA to 2 mA in 5 µs | 75.6 mV | 80.17 mV (model bench) |
| Supply rejection at 2 mA, 1 kHz | 41.0 dB | 40.0 dB (sign-off) |
| Supply rejection at 2 mA, 10 kHz | 21.2 dB |  |
| Supply rejection at 2 mA, 100 kHz | 6.7 dB |  |
| Supply rejection at 2 mA, 1 MHz | 0.2 dB |  |
| VOUT at 10 µA | 1.1953 V |  |
| VOUT at 100 µA | 1.1930 V |  |
| VOUT at 500 µA | 1.1912 V |  |
| VOUT at 1 mA | 1.1903 V |  |
| VOUT at 2 mA | 1.1894 V |  |
| Load regulation, VOUT at 10 µA less VOUT at 2 mA | 5.92 mV |  |

## ss_hot

ss, 85 °C, 1.62 V, high R and C. The bench took 44 s at this corner.

| Figure | Model | Transistors |
|---|---|---|
| Undershoot, 10 µA to 2 mA in 0.2 µs | 270.9 mV |  |
| Undershoot, 10 µA to 2 mA in 0.5 µs | 211.0 mV |  |
| Undershoot, 10 µA to 2 mA in 1 µs | 168.8 mV |  |
| Undershoot, 10 µA to 2 mA in 2 µs | 132.4 mV |  |
| Undershoot, 10 µA to 2 mA in 5 µs | 93.9 mV | 94.51 mV (model bench) |
| Undershoot, 10 µA to 2 mA in 10 µs | 71.9 mV |  |
| Undershoot, 10 µA to 0.5 mA in 5 µs | 54.8 mV |  |
| Undershoot, 10 µA to 1 mA in 5 µs | 71.8 mV |  |
| Undershoot, 10 µA to 2 mA in 5 µs | 93.9 mV | 94.51 mV (model bench) |
| Supply rejection at 2 mA, 1 kHz | 41.8 dB |  |
| Supply rejection at 2 mA, 10 kHz | 22.0 dB |  |
| Supply rejection at 2 mA, 100 kHz | 7.3 dB |  |
| Supply rejection at 2 mA, 1 MHz | 0.2 dB |  |
| VOUT at 10 µA | 1.1975 V |  |
| VOUT at 100 µA | 1.1946 V |  |
| VOUT at 500 µA | 1.1924 V |  |
| VOUT at 1 mA | 1.1913 V |  |
| VOUT at 2 mA | 1.1901 V |  |
| Load regulation, VOUT at 10 µA less VOUT at 2 mA | 7.40 mV | 7.34 mV (sign-off) |

## ff_hot

ff, 85 °C, 1.98 V, low R and C. The bench took 38 s at this corner.

| Figure | Model | Transistors |
|---|---|---|
| Undershoot, 10 µA to 2 mA in 0.2 µs | 236.4 mV |  |
| Undershoot, 10 µA to 2 mA in 0.5 µs | 176.3 mV |  |
| Undershoot, 10 µA to 2 mA in 1 µs | 139.6 mV |  |
| Undershoot, 10 µA to 2 mA in 2 µs | 108.2 mV |  |
| Undershoot, 10 µA to 2 mA in 5 µs | 77.3 mV | 81.06 mV (model bench) |
| Undershoot, 10 µA to 2 mA in 10 µs | 59.4 mV |  |
| Undershoot, 10 µA to 0.5 mA in 5 µs | 45.0 mV |  |
| Undershoot, 10 µA to 1 mA in 5 µs | 59.3 mV |  |
| Undershoot, 10 µA to 2 mA in 5 µs | 77.3 mV | 81.06 mV (model bench) |
| Supply rejection at 2 mA, 1 kHz | 47.3 dB |  |
| Supply rejection at 2 mA, 10 kHz | 27.6 dB |  |
| Supply rejection at 2 mA, 100 kHz | 10.6 dB |  |
| Supply rejection at 2 mA, 1 MHz | 0.8 dB |  |
| VOUT at 10 µA | 1.1964 V |  |
| VOUT at 100 µA | 1.1934 V |  |
| VOUT at 500 µA | 1.1911 V |  |
| VOUT at 1 mA | 1.1901 V |  |
| VOUT at 2 mA | 1.1889 V |  |
| Load regulation, VOUT at 10 µA less VOUT at 2 mA | 7.46 mV |  |

## Failures

None: every simulation and fit at the four corners gave its figures.
