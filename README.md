# TOULA

TOULA is a capless low-dropout regulator for the always-on domain of a SKY130 microcontroller. It
makes 1.2 V from a 1.62 V to 1.98 V supply over -20 °C to 85 °C, for loads from 10 µA to 2 mA, with
50 pF of MIM capacitance on chip and under 6 µA of quiescent current.

The loop is a two-stage Miller regulator. A five-transistor OTA drives the gate of a PMOS pass
device, Cc from that gate to VOUT sets the dominant pole, and a 2:1 res_xhigh_po divider closes the
loop against a 0.6 V reference that comes from outside. At microamp bias a minimum-length OTA has an
intrinsic gain of 10 to 20, so we keep gm fixed and buy gain with r_o instead: the OTA devices are
long (L = 4 µm) and wide, at the same gm/ID, and every device is sized from gm/ID and r_o tables
extracted from ngspice sweeps of the kit's devices. The OTA tail has a small fixed part and a part
copied from a replica of the pass device, so the loop slows down at light load where the output
pole is low, and the quiescent current stays small.

```
 VIN ──┬──────────────┬───────────────────────────┬─────────────┐
       │              │                           │             │
  ┌────┴─────┐  VBN  ┌┴──────────────┐   GATE    ┌┴──────────┐  │
  │ bias     ├──────►│ OTA, 5T       ├─────┬────►│ pass PMOS │  │
  │ beta     │ VREF ─┤ INN       INP │     │     │ + replica │  │
  │ mult.    │       │ tail ◄ clamp ◄┼─────┼─────┤ ISENSE    │  │
  └────┬─────┘       └┬──────────▲───┘    ═╪═ Cc └─┬─────────┘  │
       │              │          │ FB      │       │            │
      VSS            VSS    ┌────┴─────┐   └───────┼──► VOUT ──► load
                            │ divider  ├───────────┤
                            │ 2 x 600k │       ═══╪═══ Cout 50 pF
                            └────┬─────┘          │
                                VSS              VSS
```

## Results

Every figure below comes from one run of `signoff run signoff/toula.toml`, as `make test` runs it in
CI, on the schematic
netlists (transistor level, with junction areas and estimated wire loads, no layout yet), at the
four locked corners: tt (27 °C, 1.8 V), ss_cold (-20 °C, 1.62 V), ss_hot (85 °C, 1.62 V) and ff_hot
(85 °C, 1.98 V), the slow corners with high R and C and ff_hot with low. The mismatch rows use 30
fixed-seed samples at each corner.

| Row | Limit | tt | Worst | Bench | Status |
|---|---|---|---|---|---|
| regulates_typical | ≤ 45 mV | 3.78 mV | | function | met |
| regulates | ≤ 45 mV | 3.78 mV | 4.50 mV, ss_cold | function | met |
| output_low | ≥ 1.155 V | 1.1954 V | 1.1944 V, ss_cold | regulation | met |
| output_high | ≤ 1.245 V | 1.2007 V | 1.2032 V, ff_hot | regulation | met |
| output_low_mismatch | ≥ 1.155 V | 1.1875 V | 1.1864 V, ss_cold | regulation | met |
| output_high_mismatch | ≤ 1.245 V | 1.2102 V | 1.2128 V, ff_hot | regulation | met |
| load_regulation | ≤ 10 mV | 4.49 mV | 6.21 mV, ff_hot | regulation | met |
| quiescent_current | ≤ 6 µA | 2.71 µA | | quiescent | met |
| quiescent_current_stretch | ≤ 3 µA | 2.71 µA | | quiescent | met (stretch) |
| phase_margin, 10 µA and 2 mA | ≥ 45° | 58.4°, 81.5° | 55.1°, ff_hot, 10 µA | stability | met |
| undershoot | ≤ 100 mV | 154.7 mV | 181.9 mV, ss_hot | load_step | **missed** |
| settling | ≤ 10 µs | 0.08 µs | 0.45 µs, ss_hot | load_step | met |
| supply_rejection | ≥ 40 dB | 46.6 dB | 43.9 dB, ss_cold | supply_rejection | met |
| power_up, 10 µA and 2 mA | ≤ 2 % | below 0.001 % | below 0.001 % | power_up | met |
| bias_startup | 0.95 to 1.05 | 1.000 | 1.000 | bias_startup | met |
| model_undershoot | ≤ 15 % | | | model | not built |
| dropout_stretch (ss_cold) | ≤ 250 mV | | 70.9 mV, ss_cold | dropout | met (stretch) |
| phase_margin_no_load (own) | ≥ 45° | 50.3° | 47.2°, ff_hot | stability | met |
| ground_current, 10 µA and 2 mA (own) | ≤ 10 µA | 6.26 µA, 6.43 µA | 8.69 µA, ff_hot, 2 mA | quiescent | met |
| startup_leg (own) | ≤ 5 nA | 0.002 nA | 0.006 nA, ff_hot | bias_startup | met |

### Current budget

`signoff sim signoff/toula.toml budget --corner tt --at iload=...` reads each branch of the whole
regulator after power-up. Its total is the supply current less the load's, as in `quiescent`.

| Branch | No load | 10 µA | 2 mA |
|---|---|---|---|
| Bias core, two branches | 0.50 µA | 0.50 µA | 0.50 µA |
| VBN branch | 0.26 µA | 0.26 µA | 0.26 µA |
| OTA tail, fixed part | 0.11 µA | 0.11 µA | 0.11 µA |
| OTA tail, copy of ISENSE | 0.28 µA | 1.98 µA | 2.07 µA |
| Replica current into ISENSE | 0.29 µA | 2.13 µA | 2.23 µA (clamped) |
| Clamp reference | 0.27 µA | 0.27 µA | 0.27 µA |
| Divider and the rest | 1.00 µA | 1.00 µA | 1.00 µA |
| Total | 2.71 µA | 6.26 µA | 6.43 µA |

The replica carries more than a seventh of the pass current because its drain sits near 0.5 V
while the pass device's sits at 1.2 V, and the short channel gives it a higher current at the higher
VSD. Its branch is limited by the clamp in series with its drain, so it stops growing at about
2.2 µA (at a seventh of the pass device it would otherwise reach about 286 µA at 2 mA). The start-up
leg adds 0.002 nA (`bias_startup`).

The run ends SIGNOFF OPEN: undershoot and the model row are the two items it fails, and both stand
in `signoff/pending` with the parts that are not built yet. The whole run takes about 90 s on 8
cores.

### Undershoot

The 10 µA to 2 mA step with a 5 µs edge dips VOUT by 155 mV at tt and 182 mV at ss_hot (the other
corners lie between, 144 mV at ss_cold and 161 mV at ff_hot), well over the 80 mV at which the plan
calls for a gate pull-down. The dip forms in the first 0.4 µs of the edge, while the pass device is
still in weak inversion. Changing Cc from 1.6 pF to 11 pF moved it by 6 mV, and doubling the OTA tail
saved only 15 mV at the cost of the phase margin. The pull-down changes the architecture, so it is
reviewed before it is built; `doc/notes/undershoot.rst` keeps the attempts.

### Crossings of the ranges

`make crossings` runs the block benches and the short regulator benches once, outside CI, at four
corners that cross the locked ones (`runs/crossings.md`). Every block works there and the output
holds, but at ss transistors with low R and C, 85 °C and 1.62 V, the loop gain at 5 µA and 10 µA has a
phase of 180 degrees at DC: the OTA's replica-fed tail forms a local loop above unity there, so the
stability bench gives no figure. The case is C2 in `doc/design_review.rst` and stands in the
pending list.

### Stability at tt

`signoff sim signoff/toula.toml stability --corner tt`, loop broken between FB and INP by
Middlebrook's double injection:

| Load | Phase margin | Crossover |
|---|---|---|
| 0 | 50.3° | 39 kHz |
| 10 µA | 58.4° | 200 kHz |
| 2 mA | 81.5° | 226 kHz |

### Gain from r_o

`signoff sim signoff/toula.toml ota_gain --corner tt` biases the OTA by a DC sweep to GATE at
VIN - 0.7 V with 1.5 µA in the replica, and reads its open-loop gain into the Miller cell and the
pass device's gate. The same deck holds a copy with minimum-length devices at the same gm/ID and current.

| OTA | Input pair | Mirror | Gain | GBW |
|---|---|---|---|---|
| toula_ota | 20/4 µm lvt | 6/4 µm lvt | 43.3 dB | 312 kHz |
| minimum-length copy | 0.75/0.15 µm lvt | 0.525/0.35 µm lvt | 19.8 dB | 219 kHz |

Over the corners and both ends of the output swing the long OTA gives 42.1 to 43.7 dB, short of its
46 dB aim (`doc/notes/ota_gain.rst`) but above the 40 dB that load regulation needs. The short copy's
GBW is lower because its input pair needs more VGS and leaves its tail with only 38 mV.

## Running it

Two commands do everything on a fresh machine with the tools below:

```
make          # netlists the cells and runs every bench of the whole regulator at tt
make test     # pytest, then signoff run on every configuration in signoff/
```

`make tables` writes the gm/ID, ID/W, gm·r_o, r_o·ID, fT and VGS tables under `build/gmid/`, and
`make sizing` prints each device's L, W, planned current, gm/ID, gm and r_o from them, and
`make crossings` runs the crossing corners. A single
bench at a single corner runs with `signoff sim signoff/toula.toml BENCH --corner tt`.

The project needs ngspice (45), xschem, the sky130A kit under `$PDK_ROOT`, Python 3 with the
packages in `requirements.txt`, and `signoff`, the project's sign-off command. Only a run whose last
line is SIGNOFF PASS is signed off. Until then the open items are listed in `signoff/pending`, which
`make test` prints.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells with their symbols; `arrays.py` types out the four regular array cells |
| `spice/` | hand-written top level, `toula` and `toula_core` (feedback node split for the stability bench) |
| `bench/` | ngspice decks, one per bench |
| `toula/` | measurements of phase margin, undershoot and settling, run as bench post scripts |
| `tools/` | device tables and the sizing report |
| `tests/` | tests of the measurements; `tests/cases/` holds inputs we wrote |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `runs/` | the crossing corners' configuration and their recorded results |
| `doc/` | design review and notes on each design failure |
