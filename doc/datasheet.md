# TOULA datasheet

TOULA is a capless low-dropout regulator for SKY130 (sky130A). It makes 1.2 V from a 1.62 V to
1.98 V supply for loads from 10 µA to 2 mA, with 50 pF of MIM capacitance on chip, and draws
3.21 µA at no load. A five-transistor OTA with long devices gets its gain from output resistance
rather than current, and a dip comparator pulls the pass gate down on a fast load step. A 3-bit
trim, set once at production test, takes VOUT to within 7 mV of 1.2 V over load, supply and
temperature. The regulator needs a 0.6 V reference from outside. Supply rejection at 1 kHz misses
its 40 dB limit at ss_cold by 0.01 dB (below).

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

## Pins

| Pin | Direction | Description |
|---|---|---|
| VIN | supply | 1.62 V to 1.98 V |
| VREF | input | 0.6 V reference; characterised behind 20 kΩ of source resistance |
| VOUT | output | 1.2 V, 10 µA to 2 mA; the 50 pF output capacitor is inside |
| VSS | ground | substrate and return |
| TRIM2 | input | trim bit, most significant; 0 V or VOUT, never left open |
| TRIM1 | input | trim bit; 0 V or VOUT, never left open |
| TRIM0 | input | trim bit, least significant; 0 V or VOUT, never left open |

## Operating conditions

| Parameter | Min | Max |
|---|---|---|
| Supply VIN | 1.62 V | 1.98 V |
| Temperature | -20 °C | 85 °C |
| Load current | 10 µA | 2 mA |
| VREF | 0.6 V | 0.6 V |

## Electrical characteristics

Min, typ and max are taken over the four sign-off corners: tt (27 °C, 1.8 V), ss_cold (-20 °C,
1.62 V), ss_hot (85 °C, 1.62 V) and ff_hot (85 °C, 1.98 V), the slow corners with high R and C and
ff_hot with low. Typ is tt. Every figure comes from `signoff run signoff/toula.toml` as CI ran it on
a clean clone on 2026-12-25, with the trim at code 4. The bias, OTA, pass device and Miller
capacitor are simulated from their extracted layouts, the dip comparator, divider and output
capacitor from their schematics, with estimated loads on the routes between cells ("extracted
core" below).

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage | 10 µA to 2 mA | 1.1943 | 1.1954 to 1.2033 | 1.2049 | V | extracted core |
| Output voltage, 30 mismatch samples | 10 µA to 2 mA, each corner | 1.1885 | | 1.2108 | V | extracted core |
| Load regulation | 10 µA to 2 mA | 6.53 | 6.58 | 7.38 | mV | extracted core |
| Quiescent current | no load | | 3.21 | | µA | extracted core, tt only |
| Ground current | 10 µA or 2 mA | 4.81 | 6.84 | 9.77 | µA | extracted core |
| Phase margin | no load | 51.2 | 52.7 | 55.9 | ° | extracted core |
| Phase margin | 10 µA | 60.1 | 67.8 | 77.3 | ° | extracted core |
| Phase margin | 2 mA | 93.2 | 95.2 | 97.3 | ° | extracted core |
| Phase margin, 30 mismatch samples | no load | 49.5 | | | ° | extracted core |
| Phase margin, codes 0 and 7 | no load and 10 µA | 50.4 | 51.8 | | ° | extracted core |
| Undershoot | 10 µA to 2 mA, 5 µs edge | 80.3 | 81.1 | 94.6 | mV | extracted core |
| Settling to 1 % | after that edge | 0.09 | 0.18 | 0.80 | µs | extracted core |
| Supply rejection | 1 kHz, 2 mA | 39.99 | 43.3 | 46.2 | dB | extracted core |
| Power-up error | 50 µs after a 10 µs ramp | 0 | 0 | 0.002 | % | extracted core |
| Dropout | 2 mA, 2 % drop, ss_cold | | | 75.3 | mV | extracted core, ss_cold only |
| Comparator trip, FB below VREF | 100 nA of pull-down | 11.4 | 12.8 | 16.3 | mV | comparator schematic |

Other figures measured once at tt on the extracted core with `signoff sim` on 2026-12-25, with no
row:

| Parameter | Condition | Value |
|---|---|---|
| Overshoot after a falling step | 2 mA to 10 µA, 5 µs edge | 167 mV |
| Undershoot and overshoot | 10 µA to 2 mA and back, 1 µs edges | 141 mV and 246 mV |
| Undershoot and overshoot | 0 to 10 µA and back, 1 µs edges | 69 mV and 69 mV |
| Overshoot at power-up | 10 µs ramp, 10 µA and 2 mA | none; the peak equals the final level |
| Supply rejection | 100 kHz, 2 mA | 8.1 dB |

With 30 mismatch samples at ss_hot the undershoot spans 90.7 mV to 100.2 mV (a `signoff sim` run
on 2026-12-25), so one sample in 30 exceeds the 100 mV limit there (`runs/load_step_mismatch.md`).

## Output trim

Three bits from a register in the always-on domain set the divider's ratio. Each bit drives only
the gate of an nfet that shorts a segment of one, two or four 5 kΩ units at the foot of the lower
divider string, so a bit draws no current and needs no logic beside the register. Code 4 (100) is
the untrimmed setting, and every figure on this sheet outside this section is at code 4.

Integration rules:

- TRIM2, TRIM1 and TRIM0 are static levels, 0 V or VOUT, from a register powered from VOUT. The
  benches drive each bit through 10 kΩ. A bit must never be left open: its switch would sit part
  on and the code would be unknown.
- The register resets to code 4 on the domain's power-on reset, so the output starts within four
  steps (about 20 mV) of its trimmed value before the code is loaded.
- Codes are written one step at a time (to the next code up or down), at least 20 µs apart. The
  bits of one write may switch a few nanoseconds apart.

On single steps written that way, at no load, 10 µA and 2 mA, the dip comparator's pull-down
stays at most 19.1 nA over the four corners and at most 25.6 nA with 30 mismatch samples at ff_hot,
where its trip is smallest, under its 50 nA rest limit; an earlier run with 30 samples at each of
the four corners (finer 50 ns steps) gave at most 26 nA. VOUT moves by one step with no overshoot
or undershoot beyond 0.34 mV. Each step is 0.4 % of VOUT, inside 1 % from the start; VOUT is within
1 mV of its new level 4.0 to 9.9 µs after the write. A jump from code 0 to 7 in one write fires the
comparator at no load (a pull-down peak of 0.25 µA at tt and up to 0.38 µA with mismatch at
ff_hot) and overshoots by 4.2 mV at tt and up to 6.7 mV with mismatch at ff_hot; the earlier run
with mismatch at every corner reached 0.5 µA and 11 mV. That is why codes are written in single
steps. These figures come from `trim_change` in the CI run named under Electrical characteristics;
every ordered pair of codes is in `runs/trim_sweep.md` (`make trim_sweep`).

VOUT against code at 150 µA, 1.8 V and 27 °C (tt), from `trim_steps` in the sign-off run named
under Electrical characteristics:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| VOUT | 1.1810 V | 1.1856 V | 1.1903 V | 1.1950 V | 1.2001 V | 1.2049 V | 1.2100 V | 1.2149 V |

A step is 4.5 to 5.1 mV at tt, 4.5 to 5.1 mV over the four corners, 4.5 to 5.1 mV for tt at
-20 °C and 85 °C, and 4.4 to 5.3 mV with 30 mismatch samples at each corner, so VOUT rises with the
code at every corner.

### Production procedure

One reading and one write per die:

1. Hold the die at 27 °C with VIN = 1.8 V, VREF = 0.6 V from the product's reference, and a load
   of 150 µA from VOUT to VSS. The register is at code 4 after its power-on reset.
2. Wait at least 35 µs after the load reaches 150 µA (the bench ramps the supply in 10 µs and the
   load in 5 µs, and reads from 35 µs later; a tester may wait longer), then read VOUT as its mean
   over 5 µs.
3. Compute code = 4 + round((1.2 V - VOUT) / 4.8 mV), where a reading exactly half a step off
   rounds to the higher code. 4.8 mV is the mean step at tt.
4. If the code falls outside 0 to 7, reject the die. If VOUT is more than 0.2 V from 1.2 V, the die
   is dead or the reading is garbled: reject it without computing a code.
5. Store the code, and write it to the register one step at a time from code 4, 20 µs apart.

The `trim` bench runs this procedure (`toula/trim.py`) on simulated dies: each die is a corner's
process with one of 30 fixed-seed mismatch draws. It reads the die at the test conditions above,
chooses the code, and runs the same die with that code at its corner's temperature and supply at
10 µA, 100 µA, 1 mA and 2 mA. From `make trim_record` on 2026-12-25 (`runs/trim.md`, 120 dies on the
extracted core):

| Corner | VOUT read at code 4 | Codes chosen | Error after trim, worst | Clipped dies |
|---|---|---|---|---|
| tt | 1.1944 to 1.2060 V | 3 to 5 | 5.64 mV | 0 of 30 |
| ss_cold | 1.1951 to 1.2066 V | 3 to 5 | 6.98 mV | 0 of 30 |
| ss_hot | 1.1951 to 1.2066 V | 3 to 5 | 6.49 mV | 0 of 30 |
| ff_hot | 1.1939 to 1.2054 V | 3 to 5 | 6.52 mV | 0 of 30 |

The error after trim is at most 6.98 mV (0.58 %), against 12 mV allowed and an aim of 8 mV, and no
die of the 120 is clipped. The codes chosen span 3 to 5, so two steps remain at each end of the
range for spread that these draws do not reach.

## Model

`model/toula.va` is a Verilog-A model of the whole regulator for OpenVAF, with parameters fitted
from block runs at each corner by the `model` bench. Its undershoot on the 10 µA to 2 mA step is
77.0 mV at tt against 81.1 mV for the transistors, 5.1 % apart, and within 0.6 % to 5.6 % at the
other corners. Its three trim inputs give VOUT within 1.3 mV of the transistors' at every code and
corner. It is good from a regulated state only; it does not model power-up. These figures are from
the CI run named above.

The model gives the undershoot of the 10 µA to 2 mA step against its edge time, which the
transistor sign-off does not cover (`make records`, `runs/model_records.md`, a run made before the
trim was built; model figures):

| Edge | 0.2 µs | 0.5 µs | 1 µs | 2 µs | 5 µs | 10 µs |
|---|---|---|---|---|---|---|
| tt | 223 mV | 172 mV | 137 mV | 107 mV | 77 mV | 59 mV |
| ss_hot | 271 mV | 211 mV | 169 mV | 132 mV | 94 mV | 72 mV |

Edges of 2 µs or faster take the dip beyond 100 mV at every corner, in the model.

## Layout

The four core cells are drawn in Magic and pass DRC and LVS in their own sign-off configurations.
The dip comparator, the divider and the output capacitor are not drawn yet, so the total area is
not known.

| Cell | Area |
|---|---|
| toula_bias | 1499 µm² |
| toula_ota | 3957 µm² |
| toula_pass | 884 µm² |
| toula_miller | 6699 µm² |

![OTA layout](layout/toula_ota.png)

## Typical curves

All at tt on the extracted core with the trim at code 4, made by `tools/datasheet_plots.py`
(`make plots`, run on 2026-12-25).

![Load regulation](datasheet/load_regulation.png)

![Loop gain and phase at no load, 10 µA and 2 mA](datasheet/loop_gain.png)

![Rising and falling load step](datasheet/load_step.png)

![Supply rejection against frequency](datasheet/supply_rejection.png)

![Power-up](datasheet/power_up.png)

## Not met and not characterised

- Supply rejection at 1 kHz and 2 mA reads 39.99 dB at ss_cold against the 40 dB limit. Centring
  code 4 on 1.2 V raised VOUT there by about 6 mV, and at 1.62 V the rejection falls by about
  0.008 dB per millivolt of VOUT. The fix is more OTA tail current at heavy load, which changes the
  drawn OTA (`doc/notes/trim.rst`).
- The stretch quiescent current of 3 µA is missed (3.21 µA at tt).
- The aims that are missed stand in `signoff/pending`: undershoot of 70 mV (80 to 95 mV), supply
  rejection of 44 dB at the slow corners (39.99 and 41.4 dB), OTA gain of 46 dB (39 to 41 dB), a
  comparator threshold of twice its rest error (about 1.5 times at ff_hot), and the model's
  agreement of 5 % (5.1 % to 5.6 % at tt and ss_cold).
- Ground current at ff_hot with 2 mA meets its row with little to spare (9.77 µA against 10 µA).
- The step back down from 2 mA overshoots by about 167 mV at tt, since the comparator only pulls
  the gate down. The specification sets no limit on it.
- The crossings of the ranges are characterised on the schematic only (`runs/crossings.md`).
- The routes between the cells are not drawn, and the comparator, the divider with its trim and
  the output capacitor are not drawn either.
