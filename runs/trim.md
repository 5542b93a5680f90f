# Production trim on simulated dies

Each die is a corner's process with one fixed-seed mismatch draw. The `trim` bench reads its
VOUT at code 4 at 27 °C, 1.8 V and 150 µA, chooses the code with `toula.trim.choose_code`,
and then runs the same die with that code at the corner's own temperature and supply at
10 µA, 100 µA, 1 mA and 2 mA. The error after trim is the worst of |VOUT - 1.2 V| there.
The figures come from the transistors, with the four drawn cells extracted.

The run began on 2026-12-26 09:11 UTC, took 112 s and exited with status 0.
`make trim_record` ran it and then `tools/trim_record.py`, which wrote this page.

```
signoff sim signoff/toula.toml trim --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/trim/signoff
```

## tt

tt, 27 °C, 1.8 V. 30 dies, 30 with figures.

| Figure | Value |
|---|---|
| VOUT read at code 4 | 1.1904 V to 1.2077 V |
| Error after trim, worst | 5.54 mV (die 26) |
| Error after trim, mean | 3.79 mV |
| Dies clipped at code 0 or 7 | 0 |

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Dies | 0 | 0 | 2 | 3 | 20 | 4 | 1 | 0 |

## ss_cold

ss, -20 °C, 1.62 V, high R and C. 30 dies, 30 with figures.

| Figure | Value |
|---|---|
| VOUT read at code 4 | 1.1911 V to 1.2084 V |
| Error after trim, worst | 5.92 mV (die 5) |
| Error after trim, mean | 3.90 mV |
| Dies clipped at code 0 or 7 | 0 |

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Dies | 0 | 0 | 2 | 6 | 18 | 3 | 1 | 0 |

## ss_hot

ss, 85 °C, 1.62 V, high R and C. 30 dies, 30 with figures.

| Figure | Value |
|---|---|
| VOUT read at code 4 | 1.1911 V to 1.2084 V |
| Error after trim, worst | 5.71 mV (die 19) |
| Error after trim, mean | 4.39 mV |
| Dies clipped at code 0 or 7 | 0 |

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Dies | 0 | 0 | 2 | 6 | 18 | 3 | 1 | 0 |

## ff_hot

ff, 85 °C, 1.98 V, low R and C. 30 dies, 30 with figures.

| Figure | Value |
|---|---|
| VOUT read at code 4 | 1.1899 V to 1.2071 V |
| Error after trim, worst | 6.31 mV (die 28) |
| Error after trim, mean | 4.26 mV |
| Dies clipped at code 0 or 7 | 0 |

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Dies | 0 | 0 | 0 | 5 | 19 | 5 | 1 | 0 |

## Failures

None: every die at the four corners gave its figures.
