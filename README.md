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

At microamp bias the small-signal loop cannot follow a 10 µA to 2 mA step in 5 µs: the pass gate
would have to fall about 90 mV while the OTA has only a few microamps to move it. A dip comparator
(`toula_boost`) carries that step. It compares FB with VREF through a 3:2 pair, so it trips about
10 to 17 mV below VREF, and its output pulls GATE down through a device bounded by a copy of VBN.
Its tail is a copy of the replica current, so it is fast whenever there is load, and a 26 nA bleed
holds it off at rest. Cff across the upper divider string speeds the loop's answer to the dip.

At a steady heavy load most of the comparator's tail buys nothing, while the OTA's tail sets the
crossover and with it the supply rejection. A small pfet replica of the pass device in the
L = 0.5 µm bin, against a 45 nA sink from VBN, detects the load. The detector has hysteresis: it
turns heavy when the replica carries about 90 nA and light again below about 45 nA, near 390 µA and
200 µA of load at tt. At heavy load 22 of the comparator's 34 tail fingers move to the OTA's tail
over about 20 µs, and 12 stay, so the comparator is still armed for a falling supply. When the
load falls below the lower threshold the fingers come back within about a microsecond, ready for
the next step from light load.

A 3-bit output trim, set once at production test, takes out the spread that the reference, the
divider and the loop's offset leave. TRIM2 to TRIM0, static levels from a register in the always-on
domain, drive the gates of three nfets that short segments of one, two and four res_xhigh_po units
at the foot of the divider's lower string. Code 4 is the untrimmed setting and lands on 1.2 V at
the 150 µA trim load at tt; each step is about 4.8 mV. The ports of `toula` are VIN, VREF, VOUT,
VSS, TRIM0, TRIM1 and TRIM2.

```
 VIN ──┬──────────────┬─────────────────────────────┬─────────────┐
       │              │                             │             │
  ┌────┴─────┐  VBN  ┌┴──────────────┐    GATE     ┌┴──────────┐  │
  │ bias     ├──────►│ OTA, 5T       ├──────┬─────►│ pass PMOS │  │
  │ beta     │ VREF ─┤ INN       INP │      │      │ + replica │  │
  │ mult.    │       │ tail ◄ clamp ◄┼──────┼──────┤ ISENSE    │  │
  └────┬─────┘       └┬──────────▲───┘      │      └─┬─────────┘  │
       │              │          │      ┌───┴────┐   │            │
      VSS            VSS         │ FB   │ dip    │  ═╪═ Cc        │
                                 ├─────►│ compar.│   │            │
                            ┌────┴─────┐└────────┘   ├──► VOUT ──► load
                            │ divider  ├─────────────┤
                            │ 2 x 600k │ Cff     ═══╪═══ Cout 50 pF
                            └────┬─────┘            │
                                VSS                VSS
```

## Results

The datasheet for a designer who places TOULA is `doc/datasheet.md`.

The figures below come from `signoff run signoff/toula.toml` as `make test` ran it in CI on a clean
clone on 2026-12-26, with the output trim at code 4 (commit 8424357, after the load detector's
repair; the run of 7b34ef8 read the same figures). The whole of CI took 16.7 minutes on 8 cores,
`signoff/toula.toml` 15.5 of them, most of that in the repeated-step bench's 65 runs. It was not
timed on 2 cores this time; its 116 minutes of CPU time put it near an hour there, against
22.5 minutes before the repair.
The four drawn cells (bias, OTA, pass device with replica, Miller capacitor) are simulated from
their extracted layouts, the first three with their parallel fingers merged (Layout, below); the
dip comparator, the divider with its trim and Cff, and the output capacitor run from their
schematics, and the routes between cells carry estimated loads. The locked corners are tt (27 °C,
1.8 V), ss_cold (-20 °C, 1.62 V), ss_hot (85 °C, 1.62 V) and ff_hot (85 °C, 1.98 V), the slow
corners with high R and C and ff_hot with low. Our own configuration adds ss_hot_low_rc (ss,
85 °C, 1.62 V, low R and C), where the regulator's rows run as well. Mismatch rows use 30
fixed-seed samples at each corner named.

| Row | Limit | tt | Worst | Bench | Status |
|---|---|---|---|---|---|
| regulates_typical | ≤ 45 mV | 3.04 mV | | function | met |
| regulates | ≤ 45 mV | 3.04 mV | 4.99 mV, ss_hot_low_rc | function | met |
| output_low | ≥ 1.155 V | 1.1966 V | 1.1957 V, ss_cold | regulation | met |
| output_high | ≤ 1.245 V | 1.2030 V | 1.2050 V, ss_hot_low_rc | regulation | met |
| output_low_mismatch | ≥ 1.155 V | | 1.1862 V, ss_cold | regulation | met |
| output_high_mismatch | ≤ 1.245 V | | 1.2126 V, ss_hot | regulation | met |
| load_regulation | ≤ 10 mV | 5.49 mV | 6.23 mV, ss_hot | regulation | met |
| quiescent_current | ≤ 6 µA | 3.09 µA | | quiescent | met |
| quiescent_current_stretch | ≤ 3 µA | 3.09 µA | | quiescent | missed (stretch) |
| phase_margin, 10 µA and 2 mA | ≥ 45° | 72.6°, 92.6° | 65.7°, ff_hot, 10 µA | stability | met |
| undershoot | ≤ 100 mV | 80.0 mV | 93.9 mV, ss_hot | load_step | met |
| settling | ≤ 10 µs | 0.37 µs | 1.19 µs, ss_hot | load_step | met |
| supply_rejection | ≥ 40 dB | 45.7 dB | 42.6 dB, ss_cold | supply_rejection | met |
| power_up, 10 µA and 2 mA | ≤ 2 % | 0 % | 0.002 %, ss_cold, 10 µA | power_up | met |
| bias_startup | 0.95 to 1.05 | 1.000 | 1.000 | bias_startup | met |
| model_undershoot | ≤ 15 % | 4.61 % | | model | met |
| model_undershoot_level (own) | ≤ 100 mV | 76.3 mV | 93.8 mV, ss_hot | model | met |
| dropout_stretch (ss_cold) | ≤ 250 mV | | 71.7 mV, ss_cold | dropout | met (stretch) |
| phase_margin_no_load (own) | ≥ 45° | 58.7° | 57.8°, ff_hot | stability | met |
| phase_margin_no_load_mismatch (own) | ≥ 45° | | 55.9°, ff_hot | stability | met |
| phase_margin_light, 2 µA (own) | ≥ 45° | 58.3° | 57.1°, ff_hot | stability | met |
| phase_margin_crossing, 5 and 10 µA (own) | ≥ 45° | | 56.7°, 5 µA | stability at ss_hot_low_rc | met |
| phase_margin_extra_cap, 50 pF more, no load to 2 mA (own) | ≥ 45° | 46.7° | 46.7°, tt, no load | stability | met |
| phase_margin_extra_cap_mismatch, 50 pF more, no load (own) | ≥ 45° | | 45.2°, tt | stability | met |
| phase_margin_band, 0.7 and 0.85 of the turn-over, from below and above (own) | ≥ 45° | 90.9° to 96.0° | 89.3°, ff_hot, heavy | stability_band | met |
| phase_margin_band_high, 1.25 of the turn-over (own) | ≥ 45° | 91.8° | 89.9°, ff_hot | stability_band | met |
| ground_current, 10 µA and 2 mA (own) | ≤ 10 µA | 6.64 µA, 6.68 µA | 9.50 µA, ff_hot, 2 mA | quiescent | met |
| startup_leg (own) | ≤ 5 nA | 0.001 nA | 0.008 nA, ff_hot | bias_startup | met |
| boost_rest_current (own) | ≤ 50 nA | 0.30 nA | 16.7 nA, ff_hot | boost_rest | met |
| boost_rest_current_mismatch (own) | ≤ 50 nA | | 37.4 nA, ff_hot | boost_rest | met |
| boost_rest_ripple and its mismatch row (own) | ≤ 1 mV | 0.001 mV | 0.002 mV | boost_rest | met |
| ramp_ripple, 10 µA to 2 mA in 200 µs (own) | ≤ 1 mV | 0.04 mV | 0.05 mV, ss_hot_low_rc | boost_band | met |
| ramp_down_ripple, 2 mA to 10 µA in 200 µs (own) | ≤ 10 mV | 2.73 mV | 4.28 mV, ff_hot | boost_band | met |
| comparator_trip (own) | ≥ 5 mV | 13.0 mV | 11.6 mV, ff_hot | boost_trip | met |
| undershoot_mismatch, ss_hot (own) | ≤ 100 mV | | 104.4 mV | load_step | missed, pending |
| undershoot_repeat, 2, 5 and 10 µs after a release (own) | ≤ 100 mV | 78.4 mV | 89.7 mV, ss_hot | load_step_repeat | met |
| undershoot_repeat_excess, over the settled step (own) | ≤ 5 mV | -1.7 mV | -0.4 mV, ss_hot_low_rc | load_step_repeat | met |
| undershoot_repeat_excess_mismatch, ss_cold and ss_hot (own) | ≤ 5 mV | | -2.4 mV, ss_cold | load_step_repeat | met |
| line_step_dip, 1.98 V to 1.62 V in 1 µs and 10 µs, 10 µA and 2 mA (own) | ≤ 100 mV | 67.7 mV, 59.8 mV | 79.0 mV, ss_hot, 10 µA | line_step | met |
| undershoot_from_heavy, from 0.3 mA and from 1 mA to 2 mA (own) | ≤ 100 mV | 16.7 mV, 7.3 mV | 24.1 mV, ss_hot_low_rc, from 0.3 mA | load_step_heavy | met |
| steer_turn_over (own) | 50 to 1200 µA | 387 µA | 222 µA, ss_cold; 692 µA, ff_hot | steering | met |
| steer_turn_over_mismatch, ss_cold and ff_hot (own) | 50 to 1200 µA | | 134 µA; 783 µA | steering | met |
| steer_light and steer_full, HEAVY over VIN at 10 µA and 2 mA (own) | ≤ 0.1, ≥ 0.9 | 0.0002, 0.998 | 0.0007, ss_cold; 0.996, ff_hot | steering | met |
| pass_leakage, ff_hot (own) | ≤ 0.5 µA | | 0.075 µA | pass_dc | met |
| trim_step_smallest (own) | ≥ 4 mV | 4.52 mV | 4.45 mV, ss_hot_low_rc | trim_steps | met |
| trim_step_largest (own) | ≤ 6 mV | 5.08 mV | 5.16 mV, ss_hot_low_rc | trim_steps | met |
| trim_step_smallest_mismatch and _largest_mismatch (own) | 4 to 6 mV | | 4.33 mV, ff_hot; 5.29 mV, ff_hot | trim_steps | met |
| trim_step_smallest_temperature and _largest_temperature, tt at -20 and 85 °C (own) | 4 to 6 mV | | 4.50 mV, 85 °C; 5.10 mV, 85 °C | trim_steps | met |
| trim_error, 30 dies a corner (own) | ≤ 12 mV | | 6.31 mV, ff_hot | trim | met |
| trim_clipped, 30 dies a corner (own) | 0 | 0 | 0 | trim | met |
| phase_margin_trim_ends, codes 0 and 7, no load and 10 µA (own) | ≥ 45° | 57.9° | 57.0°, ff_hot, code 0, no load | stability | met |
| trim_change_pull (own) | ≤ 50 nA | 0.35 nA | 18.2 nA, ff_hot, no load | trim_change | met |
| trim_change_pull_mismatch, ff_hot (own) | ≤ 50 nA | | 43.5 nA, 2 mA | trim_change | met |
| trim_change_settle (own) | ≤ 10 µs | 0 µs | 0 µs | trim_change | met |

The run ends SIGNOFF OPEN: every row of the specification is met at every corner, and the one
row that fails, our own `undershoot_mismatch`, stands in `signoff/pending`. One of its 30 samples
at ss_hot dips 104.4 mV; earlier draws of the same row read 100.5 and 108.1 mV, and five attempts
to bring them under 100 mV are recorded in `doc/notes/undershoot.rst`. The four planted circuit
faults are caught (the comparator's reversed pair, its limiter a tenth of its size, the trim's two-
and four-unit switches swapped, and 0.2 pF left on the load detector's HEAVY node, which makes a
step soon after a release dip 8 to 13 mV more than a settled one). `signoff/pending` also lists the
aims that are missed. `trim_change_settle` reads 0 because a single step moves VOUT by 0.4 %,
inside the 1 % band from the start. Each drawn cell's own configuration (`signoff/toula_bias.toml`,
`toula_ota.toml`, `toula_pass.toml`, `toula_miller.toml`) ends SIGNOFF PASS with DRC and LVS clean.

### Load detector

The detector's repair (`doc/notes/detector_repair.rst`, design review R26 to R34 and D1 to D3) made
it a current comparator with hysteresis and kept the comparator armed at every load:

| Figure, CI run | tt | ss_cold | ss_hot | ff_hot | ss_hot_low_rc |
|---|---|---|---|---|---|
| Turn-over up, slow ramp (`steering`) | 387 µA | 222 µA | 281 µA | 692 µA | 355 µA |
| Turn-over up and down, 20 µA/µs ramps (`stability_band`) | 396, 163 µA | 232, 72 µA | 290, 115 µA | 701, 346 µA | 364, 159 µA |
| Settled step from 10 µA | 80.0 mV | 79.6 mV | 93.9 mV | 79.9 mV | 85.9 mV |
| Step 2, 5, 10 µs after a release, worst | 78.4 mV | 75.7 mV | 89.7 mV | 79.3 mV | 85.5 mV |
| Supply fall in 1 µs, 10 µA and 2 mA | 67.7, 59.8 mV | 69.4, 66.2 mV | 79.0, 62.8 mV | 66.1, 54.0 mV | 67.3, 50.1 mV |
| Supply rise in 1 µs, 10 µA and 2 mA (printed) | 237, 174 mV | 264, 218 mV | 247, 192 mV | 207, 134 mV | 209, 136 mV |
| Loop margin in the band, lowest in the light and in the heavy state | 95.8°, 90.9° | 97.8°, 92.6° | 96.0°, 90.6° | 94.2°, 89.3° | 95.3°, 89.8° |

Before the repair the step 5 µs after a release dipped 117.9 mV at ss_cold, and the 1 µs supply
fall at 2 mA 192.9 mV at tt and 241.3 mV at ss_cold (`signoff sim` on the landed design,
2026-12-26). A repeated step now dips less than a settled one, because VOUT is still above its
level from the release's overshoot when it starts. The rise after a 1 µs supply step has no row;
with 10 µs edges it is 20 to 54 mV.

### Output trim

The divider's lower string ends in segments of one, two and four res_xhigh_po_2p85 units
(L = 7 µm, 5.05 kΩ at tt), each shorted by an nfet (W = 8 µm, L = 0.15 µm) whose gate is its bit.
Three always-in units and a pfet stand-in for the on switch sit in the upper string, and a
centring piece (L = 9.2 µm) puts code 4 on 1.2 V at the 150 µA trim load at tt. `trim_steps` at
tt in the CI run:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| VOUT | 1.1807 V | 1.1852 V | 1.1900 V | 1.1947 V | 1.1998 V | 1.2046 V | 1.2097 V | 1.2146 V |

The production procedure (`toula/trim.py`) reads VOUT once at 27 °C, 1.8 V and 150 µA at code 4
and writes code = 4 + round((1.2 V - VOUT) / 4.8 mV), refusing a code outside 0 to 7 and a reading
more than 0.2 V off. The `trim` command bench (`toula/trim_bench.py`) runs it on 30 dies at each
corner, each die one mismatch draw of the corner's process, and then runs the same die with its
code at the corner's temperature and supply at 10 µA, 100 µA, 1 mA and 2 mA. In the CI run the
worst error after trim is 6.31 mV (ff_hot), and no die is clipped; `make trim_record` keeps the
codes chosen and each die's figures in `runs/trim.md`. `trim_change` writes codes through 10 kΩ
with 2 ns of skew between bits while the regulator runs at no load, 10 µA and 2 mA: single steps
20 µs apart keep the comparator's pull-down under 28 nA, and a jump from 0 to 7 fires it (0.30 µA
at tt and up to 0.52 µA with mismatch at ff_hot, no load), which is why the datasheet asks for
single steps. `make trim_sweep`
writes every ordered pair of codes at three loads and four corners to `runs/trim_sweep.md`; the
page there was written on 2026-12-25, before the tail steering, and was not made again.

### Current budget

`signoff sim signoff/toula.toml budget --corner tt --at iload=... --schematic` reads each branch of
the whole regulator after power-up, on the schematic netlists, since the device names it probes are
the schematic's. The figures are from that command on 2026-12-26, with the trim at code 4. Its
total is the supply current less the load's, as in `quiescent`.

| Branch | No load | 10 µA | 2 mA |
|---|---|---|---|
| Bias core, two branches | 0.50 µA | 0.50 µA | 0.50 µA |
| VBN branch | 0.26 µA | 0.26 µA | 0.26 µA |
| OTA tail, fixed part | 0.23 µA | 0.22 µA | 0.22 µA |
| OTA tail, copy of ISENSE | 0.36 µA | 1.62 µA | 1.61 µA |
| OTA tail, steered from the comparator | 0 | 0 | 1.27 µA |
| Replica current into ISENSE | 0.22 µA | 1.00 µA | 1.00 µA (clamped) |
| Clamp reference | 0.12 µA | 0.12 µA | 0.12 µA |
| Dip comparator, tail and bleed | 0.46 µA | 1.97 µA | 0.72 µA |
| Load detector, its inverter and the hand-over's sinks | 0.009 µA | 0.010 µA | 0.050 µA |
| Divider and the rest | 0.98 µA | 0.97 µA | 0.97 µA |
| Total | 3.13 µA | 6.68 µA | 6.72 µA |

The ISENSE clamp holds the replica near 1 µA from about 5 µA of load, so the OTA's copy (28
fingers against the diode's 16) and the comparator's tail (34 fingers) stop growing there. Above
the detector's turn-over, 387 µA at tt and 222 to 692 µA over the locked corners in the CI run,
22 of the comparator's fingers feed the OTA's tail and 12 stay, so the OTA's tail grows from 1.85
to 3.1 µA with no more ground current. The pull-down itself carries under 0.3 nA at rest in these
runs.

### Load transient

The dip forms in the first half microsecond of the 5 µs edge, while the pass device is still in
weak inversion. Inside the plain Miller loop no change of Cc or tail current brought it under
139 mV; the comparator and Cff took it to 76 to 88 mV, and the later mends for margin (R17 and R18
of the design review) cost a few millivolts back. `doc/notes/undershoot.rst`,
`doc/notes/comparator_rest.rst` and `doc/notes/replica_tail_loop.rst` keep the attempts.

The comparator only pulls GATE down, so the step back from 2 mA to 10 µA is left to the small-signal
loop, and VOUT overshoots by 146 mV at tt (`load_step`, printed with no row, 144 to 171 mV over the
corners in the CI run). With 1 µs edges at tt it dips 139 mV and overshoots 224 mV
(`load_step_fast`, printed). A step from no load to 10 µA and back with 1 µs edges dips 69 mV and
overshoots 72 mV at tt (`load_step_light`, printed). These two are single `signoff sim` runs at tt
on the extracted core, made on 2026-12-26 with the trim at code 4. A step from 0.3 mA to 2 mA dips
17 to 24 mV over the corners, and one from 1 mA, above the turn-over at every corner and sample,
6.1 to 9.8 mV (row `undershoot_from_heavy`, figures of the CI run named under Results).

With 30 mismatch samples at ss_hot the undershoot spans 86.7 to 104.4 mV in the CI run, and one
sample exceeds 100 mV (row `undershoot_mismatch`, pending). Adding the detector's devices gave the
cells netlisted after the comparator other mismatch draws, so these samples are not those of the
earlier runs, which read 87.4 to 108.1 mV. The design before the steering read 90.7 to 100.2 mV on
its own draws (`runs/load_step_mismatch.md`), and 101.2 mV at worst on a second set of seeds, so
that row would not have held there either (`doc/notes/undershoot.rst`).

### Crossings of the ranges

`make crossings` runs the block benches and the short regulator benches once, outside CI, on the
schematic at four corners that cross the locked ones (`runs/crossings.md`). Every block works
there, the output holds, and every figure that has a row would meet it.

### Stability at tt

`signoff sim signoff/toula.toml stability --corner tt --at iload=...` on the extracted core, loop
broken between FB and INP by Middlebrook's double injection, at code 4, at the trim's ends and
with 50 pF more at VOUT. The figures are from the CI run named under Results, except those at 2 mA
at codes 0 and 7, from single `signoff sim` runs on 2026-12-26:

| Load | Phase margin | Crossover | Code 0 | Code 7 | 50 pF more |
|---|---|---|---|---|---|
| 0 | 58.7° | 43 kHz | 57.9° | 59.4° | 46.7° |
| 2 µA | 58.3° | 117 kHz | | | 49.1° |
| 10 µA | 72.6° | 197 kHz | 72.0° | 73.1° | 62.7° |
| 2 mA | 92.6° | 353 kHz | 92.3° | 92.8° | 92.3° |

The crossover at 2 mA is 353 kHz, against 253 kHz before the comparator's tail began to feed the
OTA there; the repair of the load detector moves 22 fingers instead of 30, which took it from
413 kHz and cost 0.7 dB of supply rejection at ss_cold (43.3 to 42.6 dB). In the detector's band
the loop reads 89° to 98° in either state (Load detector, above).

### Gain from r_o

`signoff sim signoff/toula.toml ota_gain --corner tt` biases the OTA by a DC sweep to GATE at
VIN - 0.7 V with 0.6 µA in the replica, and reads its open-loop gain into the Miller cell and the
pass device's gate. The same deck holds a copy with minimum-length devices at the same gm/ID and
current. These figures are on the extracted OTA.

| OTA | Input pair | Mirror | Gain | GBW |
|---|---|---|---|---|
| toula_ota | 20/4 µm lvt | 48/4 µm lvt | 39.8 dB | 170 kHz |
| minimum-length copy | 0.75/0.15 µm lvt | 4.2/0.35 µm lvt | 19.4 dB | 148 kHz |

These are the runs of 2026-12-26, on the OTA with its 0.22 µA fixed tail and 28-finger copy, which
lower the GBW at this bias point but not the gain. Over the corners and both ends of the output
swing the drawn OTA gives 38.9 to 40.3 dB, short of
its 46 dB aim (`doc/notes/ota_gain.rst`). Load regulation, which needs about 40 dB, is still met.
The mirror went from 6/4 to 48/4 µm to bring its gm/ID near that of the replica and keep the local
loop through the replica-fed tail under one (`doc/notes/replica_tail_loop.rst`), and its pole sits
at 1.35 to 1.7 MHz.

## Model

`model/toula.va` is a Verilog-A model of the whole regulator with the ports of `toula`, the three
trim inputs included. OpenVAF
compiles it (`make model` writes `build/model/toula.osdi`), and each block is a short set of
equations:

| Part | Equations | Parameters |
|---|---|---|
| OTA | tail times tanh of (FB - VREF - vos) / vlin, plus (VSG - vsg_bal) / rota, into GATE; capacitance at GATE | vlin, vos, rota, vsg_bal, cota |
| OTA tail | fixed part plus a gain times the clamped replica current | tail_fixed, tail_gain |
| Pass device | ispec times the square of softplus((VSG - vth) / 2 nvt), times (1 + lambda VSD) tanh(VSD / vknee); gate capacitance to VIN and VOUT | ispec, vth, nvt, lambda, vknee, cgs, cgd |
| Replica | a fixed share of the pass current, through a soft clamp | replica, clamp, clamp_sharpness |
| Passives | Cc, the two divider strings with Cff across the upper one, Cout, and the capacitance that the blocks and routes add to ground at FB and VOUT | cc, rtop, rbot, cff, cout, cfb, cvout |
| Output trim | segments of one, two and four units under the lower string, each in parallel with a switch whose conductance is a tanh of its bit against half of VOUT, so the model has no event and the bits draw no current | trim_unit, trim_switch |
| Dip comparator | VREF - FB through a first-order lag, then a ramp from the trip point with an exponential foot, raised to a power and bent over to its bound, pulled from GATE | tau_pull, trip, trip_slope, pull_span, pull_exponent, pull_max |
| Bias | supply current of the bias cell | ibias |

The `model` bench (`python3 -m toula.model`, a command bench) fits these parameters at each corner
from short block runs on the same netlists as the other benches. It sweeps the pass device's gate
and drain, the OTA's tail against the replica current, its input and output, and the comparator's
static curve and its answer to 30 and 60 mV steps, and it reads the capacitances at 100 kHz. The
divider is read at each of the eight trim codes: rtop and rbot are the strings at code 4 (rbot
without the trim segments), and trim_unit and trim_switch come from the lower string's steps. It then
runs the 10 µA to 2 mA load step of `bench/load_step.inc` on the model and on the transistors and
prints both undershoots and their difference. It also steps the trim code from 0 to 7 at 150 µA on
the model and on the transistors and prints VOUT at each code from both, with the worst difference
as `trim_model_error_mv`. The route loads come from `spice/toula_core.spice`.

Figures from the `model` bench in the CI run named under Results, on the extracted core
(`trim error` is the worst difference of VOUT over the eight codes):

| Corner | Transistors | Model | Error | Trim error |
|---|---|---|---|---|
| tt | 80.03 mV | 76.33 mV | 4.61 % | 0.08 mV |
| ss_cold | 79.56 mV | 75.27 mV | 5.40 % | 0.24 mV |
| ss_hot | 93.93 mV | 93.78 mV | 0.16 % | 0.85 mV |
| ff_hot | 79.93 mV | 76.46 mV | 4.34 % | 0.53 mV |
| ss_hot_low_rc | 85.94 mV | 84.06 mV | 2.19 % | 0.81 mV |

The bench takes one to two minutes a corner.

VOUT at each code at 150 µA at tt, from the same run:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Transistors | 1.1807 V | 1.1852 V | 1.1900 V | 1.1947 V | 1.1998 V | 1.2046 V | 1.2097 V | 1.2146 V |
| Model | 1.1808 V | 1.1853 V | 1.1901 V | 1.1947 V | 1.1998 V | 1.2047 V | 1.2097 V | 1.2147 V |

The model's VOUT sits within 0.1 mV of the transistors' at every code at tt, with the same steps.
The model has no load detector: its OTA tail is that of light load at every load, which is right
for the step from 10 µA, since the detector moves after the dip's bottom, and it leaves the
model's supply rejection and loop at 2 mA those of the design before the steering. The
model dips a few millivolts less than the transistors at every corner. It covers the load step
from a regulated state. At power-up, with VIN near zero, its OTA can hold GATE below ground, which
the transistors cannot.

`make records` runs a second command bench, `model_records` (`python3 -m toula.records`), at tt,
ss_cold, ss_hot and ff_hot. It fits the parameters as `model` does and then runs the model alone
over edge times from 0.2 to 10 µs and steps to 0.5, 1 and 2 mA, over supply frequency from 10 Hz
to 10 MHz at 2 mA, and over load by a DC sweep. The bench has no row, so CI leaves it out, and
`runs/model_records.md` keeps its figures beside the transistors' where these exist; it was made
before the trim was built, with the divider of that time.

## Layout

The four core cells are drawn by short Magic Tcl scripts under `layout/` that place the kit's
devices with Magic's own generators and draw their wires. `make layout` builds GDS and .mag under
`build/layout/`; `make pictures` writes the pictures in `doc/layout/`. Each drawn cell has its own
sign-off configuration of kind analog (DRC, LVS and one row on the cell), and
`signoff/toula.toml` runs the whole regulator on their extracted netlists. For the bias, OTA and
pass cells it takes them through its `extracted` key from `make merged`: `signoff extract` writes
Magic's netlist, one device per finger, and `tools/merge_fingers.py` writes the fingers that share
their nets, model and size as one device with nf fingers, keeping every extracted capacitor. The
pass device's 128 fingers then cost ngspice 3 devices in place of 132, and the load step at tt ran
in 24 s against 61 s, reading 80.201 mV against 80.204 mV. Signoff checks the merged netlists
against the schematics.

| Cell | Area | Matching | Row of its own |
|---|---|---|---|
| toula_bias | 1499 µm² | 1:4 pair in common centroid with dummies, resistor string in one row | bias current ratio after start-up |
| toula_ota | 3957 µm² | input pair as ABBA over BAAB with dummies, mirror interdigitated with dummies, tail copy A B A with dummies at both ends | open-loop gain of at least 38 dB |
| toula_pass | 884 µm² | seven pass units and the replica in one finger row, replica at the end | VSG at 2 mA |
| toula_miller | 6699 µm² | seven MIM units in one row | capacitance |

The dip comparator, the divider with its trim and Cff, and the output capacitor are not drawn yet
and run from their schematics, and the routes between cells are not drawn either:
`spice/toula_core.spice` keeps estimated loads for them. `tests/faults/bias_layout_diode_open.patch`
opens the bias mirror's diode in the drawn cell, and the bias cell's LVS must catch it.

## Running it

Two commands do everything on a fresh machine with the tools below:

```
make          # netlists the cells and runs every bench of the whole regulator at tt
make test     # pytest, then signoff run on every configuration in signoff/
```

`make merged` extracts the drawn transistor cells and writes their merged netlists under
`build/merged/` (part of `make build`). `make tables` writes the gm/ID, ID/W, gm·r_o, r_o·ID, fT
and VGS tables under `build/gmid/`, and
`make sizing` prints each device's L, W, planned current, gm/ID, gm and r_o from them, and
`make crossings` runs the crossing corners, `make plots` redraws the datasheet's curves and
`make model` compiles the Verilog-A model. `make trim_record` runs the production trim on 30 dies at
each of four corners and writes `runs/trim.md`; `make trim_sweep` writes every ordered pair of
codes at three loads and four corners to `runs/trim_sweep.md`. A single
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
| `toula/` | measurements of phase margin, undershoot and settling, run as bench post scripts; the model bench and its fits; the production trim procedure (`trim.py`) and the `trim` bench that runs it on simulated dies (`trim_bench.py`) |
| `model/` | Verilog-A model of the regulator |
| `layout/` | Magic Tcl scripts, one per drawn cell |
| `tools/` | device tables, the sizing report, the merged extractions, the layout pictures, the datasheet curves and the pages of the records in `runs/` |
| `tests/` | tests of the measurements; `tests/cases/` holds inputs we wrote, `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations (the regulator and each drawn cell), the locked limits and the pending list |
| `runs/` | records of runs made once outside CI: the crossing corners, the load step with mismatch, the model alone, the production trim on 120 dies (`make trim_record`) and every ordered pair of trim codes (`make trim_sweep`) |
| `doc/` | datasheet with its curves, design review, notes on each design failure, tool notes and the layout pictures |
