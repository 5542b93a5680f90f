# Production trim on simulated dies

Each die is a corner's process with one fixed-seed mismatch draw. The `trim` bench reads its
VOUT at code 4 at 27 °C, 1.8 V and 150 µA, chooses the code with `toula.trim.choose_code`,
and then runs the same die with that code at the corner's own temperature and supply at
10 µA, 100 µA, 1 mA and 2 mA. The error after trim is the worst of |VOUT - 1.2 V| there.
The figures come from the transistors, with the four drawn cells extracted.

The run began on 2026-12-26 02:13 UTC, took 128 s and exited with status 0.
`make trim_record` ran it and then `tools/trim_record.py`, which wrote this page.

```
signoff sim signoff/toula.toml trim --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/trim/signoff
```

## tt

tt, 27 °C, 1.8 V. 30 dies, 30 with figures.

| Figure | Value |
|---|---|
| VOUT read at code 4 | 1.1919 V to 1.2158 V |
| Error after trim, worst | 5.63 mV (die 20) |
| Error after trim, mean | 4.15 mV |
| Dies clipped at code 0 or 7 | 0 |

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Dies | 0 | 1 | 1 | 9 | 9 | 8 | 2 | 0 |

## ss_cold

ss, -20 °C, 1.62 V, high R and C. 30 dies, 30 with figures.

| Figure | Value |
|---|---|
| VOUT read at code 4 | 1.1926 V to 1.2165 V |
| Error after trim, worst | 5.58 mV (die 14) |
| Error after trim, mean | 4.17 mV |
| Dies clipped at code 0 or 7 | 0 |

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Dies | 0 | 1 | 1 | 11 | 11 | 4 | 2 | 0 |

## ss_hot

ss, 85 °C, 1.62 V, high R and C. 30 dies, 30 with figures.

| Figure | Value |
|---|---|
| VOUT read at code 4 | 1.1926 V to 1.2165 V |
| Error after trim, worst | 6.71 mV (die 30) |
| Error after trim, mean | 4.50 mV |
| Dies clipped at code 0 or 7 | 0 |

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Dies | 0 | 1 | 1 | 11 | 11 | 4 | 2 | 0 |

## ff_hot

ff, 85 °C, 1.98 V, low R and C. 30 dies, 30 with figures.

| Figure | Value |
|---|---|
| VOUT read at code 4 | 1.1913 V to 1.2152 V |
| Error after trim, worst | 7.05 mV (die 23) |
| Error after trim, mean | 4.91 mV |
| Dies clipped at code 0 or 7 | 0 |

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Dies | 0 | 1 | 1 | 5 | 13 | 7 | 3 | 0 |

## Failures

None: every die at the four corners gave its figures.
