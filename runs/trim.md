# Production trim on simulated dies

Each die is a corner's process with one fixed-seed mismatch draw. The `trim` bench reads its
VOUT at code 4 at 27 °C, 1.8 V and 150 µA, chooses the code with `toula.trim.choose_code`,
and then runs the same die with that code at the corner's own temperature and supply at
10 µA, 100 µA, 1 mA and 2 mA. The error after trim is the worst of |VOUT - 1.2 V| there.
The figures come from the transistors, with the four drawn cells extracted.

The run began on 2026-12-25 20:25 UTC, took 450 s and exited with status 0.
`make trim_record` ran it and then `tools/trim_record.py`, which wrote this page.

```
signoff sim signoff/toula.toml trim --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/trim/signoff
```

## tt

tt, 27 °C, 1.8 V. 30 dies, 30 with figures.

| Figure | Value |
|---|---|
| VOUT read at code 4 | 1.1944 V to 1.2060 V |
| Error after trim, worst | 5.64 mV (die 3) |
| Error after trim, mean | 4.21 mV |
| Dies clipped at code 0 or 7 | 0 |

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Dies | 0 | 0 | 0 | 8 | 15 | 7 | 0 | 0 |

## ss_cold

ss, -20 °C, 1.62 V, high R and C. 30 dies, 30 with figures.

| Figure | Value |
|---|---|
| VOUT read at code 4 | 1.1951 V to 1.2066 V |
| Error after trim, worst | 6.98 mV (die 30) |
| Error after trim, mean | 4.50 mV |
| Dies clipped at code 0 or 7 | 0 |

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Dies | 0 | 0 | 0 | 8 | 16 | 6 | 0 | 0 |

## ss_hot

ss, 85 °C, 1.62 V, high R and C. 30 dies, 30 with figures.

| Figure | Value |
|---|---|
| VOUT read at code 4 | 1.1951 V to 1.2066 V |
| Error after trim, worst | 6.49 mV (die 22) |
| Error after trim, mean | 4.96 mV |
| Dies clipped at code 0 or 7 | 0 |

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Dies | 0 | 0 | 0 | 8 | 16 | 6 | 0 | 0 |

## ff_hot

ff, 85 °C, 1.98 V, low R and C. 30 dies, 30 with figures.

| Figure | Value |
|---|---|
| VOUT read at code 4 | 1.1939 V to 1.2054 V |
| Error after trim, worst | 6.52 mV (die 27) |
| Error after trim, mean | 4.55 mV |
| Dies clipped at code 0 or 7 | 0 |

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Dies | 0 | 0 | 0 | 7 | 14 | 9 | 0 | 0 |

## Failures

None: every die at the four corners gave its figures.
