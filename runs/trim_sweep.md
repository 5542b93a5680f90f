# Trim code sweep

The `trim_sweep` bench writes every ordered pair of the eight trim codes once, each as a single
write from one code to the other, 20 µs after the one before, in one transient per load and
corner. The register starts at code 4 and the codes follow an Eulerian circuit of all 56 pairs.
Each bit is driven through 10 kΩ with 2 ns edges, TRIM1 2 ns and TRIM2 4 ns after TRIM0. The
bench has no row, so sign-off does not run it and these figures gate nothing.

The run began on 2026-12-25 20:25 UTC, took 470 s on three cores and exited with status 0.
`make trim_sweep` ran it and then `tools/trim_sweep.py`, which wrote this page from the
figures that the bench printed.

```
signoff sim signoff/toula.toml trim_sweep --corner tt,ss_cold,ss_hot,ff_hot --at iload=0,10u,2m -j 3 --out build/trim_sweep/signoff
```

The pull-down peak is the largest drain current of the dip comparator's pull-down from a write
to the next one. The levels of a write are VOUT's means over the microsecond before it and the
microsecond before the next write. Overshoot is how far VOUT rises above the higher of the two,
and undershoot how far it falls below the lower.

## Worst pairs

| Corner | Load | Pull-down peak | Pair | Overshoot | Pair | Undershoot | Pair |
|---|---|---|---|---|---|---|---|
| tt | no load | 241.93 nA | 0 to 7 | 4.05 mV | 0 to 7 | 3.14 mV | 7 to 0 |
| tt | 10 µA | 0.18 nA | 0 to 7 | 0.14 mV | 7 to 0 | 0.14 mV | 0 to 7 |
| tt | 2 mA | 0.31 nA | 0 to 7 | 0.01 mV | 7 to 1 | 0.01 mV | 0 to 7 |
| ss_cold | no load | 133.91 nA | 0 to 7 | 1.95 mV | 0 to 7 | 1.03 mV | 7 to 0 |
| ss_cold | 10 µA | 0.00 nA | 0 to 7 | 0.15 mV | 7 to 1 | 0.16 mV | 0 to 7 |
| ss_cold | 2 mA | 0.01 nA | 0 to 7 | 0.04 mV | 7 to 1 | 0.04 mV | 0 to 7 |
| ss_hot | no load | 11.76 nA | 0 to 7 | 0.99 mV | 7 to 0 | 0.87 mV | 7 to 0 |
| ss_hot | 10 µA | 1.42 nA | 0 to 7 | 0.15 mV | 7 to 1 | 0.16 mV | 0 to 7 |
| ss_hot | 2 mA | 1.54 nA | 0 to 7 | 0.03 mV | 7 to 1 | 0.04 mV | 0 to 7 |
| ff_hot | no load | 199.71 nA | 0 to 7 | 2.75 mV | 0 to 7 | 2.61 mV | 7 to 0 |
| ff_hot | 10 µA | 8.60 nA | 0 to 7 | 0.16 mV | 7 to 0 | 0.16 mV | 0 to 7 |
| ff_hot | 2 mA | 9.70 nA | 0 to 7 | 0.00 mV | 7 to 1 | 0.00 mV | 0 to 7 |

The corners are tt (tt, 27 °C, 1.8 V), ss_cold (ss, -20 °C, 1.62 V, high R and C), ss_hot (ss, 85 °C, 1.62 V, high R and C), ff_hot (ff, 85 °C, 1.98 V, low R and C).

## Writes above 50 nA

| Corner | Load | Pair | Pull-down peak |
|---|---|---|---|
| tt | no load | 0 to 6 | 100.5 nA |
| tt | no load | 0 to 7 | 241.9 nA |
| tt | no load | 1 to 7 | 110.8 nA |
| ss_cold | no load | 0 to 7 | 133.9 nA |
| ff_hot | no load | 0 to 6 | 94.6 nA |
| ff_hot | no load | 0 to 7 | 199.7 nA |
| ff_hot | no load | 1 to 7 | 101.2 nA |

## Failures

None: every load and corner gave all 168 figures.
