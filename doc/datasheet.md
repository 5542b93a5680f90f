# TOULA datasheet

TOULA is a capless low-dropout regulator for SKY130 (sky130A). It makes 1.2 V from a 1.62 V to
1.98 V supply for loads from 10 µA to 2 mA, with 50 pF of MIM capacitance on chip, and draws
3.25 µA at no load. A five-transistor OTA with long devices gets its gain from output resistance
rather than current, and a dip comparator pulls the pass gate down on a fast load step. The
regulator is untrimmed and needs a 0.6 V reference from outside.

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
a clean clone. The bias, OTA, pass device and Miller capacitor are simulated from their extracted
layouts, the dip comparator, divider and output capacitor from their schematics, with estimated
loads on the routes between cells ("extracted core" below).

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage | 10 µA to 2 mA | 1.1878 | 1.1890 to 1.1968 | 1.1984 | V | extracted core |
| Output voltage, 30 mismatch samples | 10 µA to 2 mA, each corner | 1.1801 | | 1.2045 | V | extracted core |
| Load regulation | 10 µA to 2 mA | 6.50 | 6.54 | 7.34 | mV | extracted core |
| Quiescent current | no load | | 3.25 | | µA | extracted core, tt only |
| Ground current | 10 µA or 2 mA | 4.83 | 6.87 | 9.80 | µA | extracted core |
| Phase margin | no load | 51.4 | 52.9 | 56.1 | ° | extracted core |
| Phase margin | 10 µA | 60.4 | 68.1 | 77.6 | ° | extracted core |
| Phase margin | 2 mA | 93.4 | 95.5 | 97.7 | ° | extracted core |
| Phase margin, 30 mismatch samples | no load | 49.6 | | | ° | extracted core |
| Undershoot | 10 µA to 2 mA, 5 µs edge | 80.2 | 81.0 | 94.5 | mV | extracted core |
| Settling to 1 % | after that edge | 0.09 | 0.19 | 0.81 | µs | extracted core |
| Supply rejection | 1 kHz, 2 mA | 40.0 | 43.4 | 46.3 | dB | extracted core |
| Power-up error | 50 µs after a 10 µs ramp | 0 | 0 | 0.002 | % | extracted core |
| Dropout | 2 mA, 2 % drop, ss_cold | | | 78.9 | mV | extracted core, ss_cold only |
| Comparator trip, FB below VREF | 100 nA of pull-down | 11.4 | 12.8 | 16.3 | mV | comparator schematic |

Other figures measured once at tt on the extracted core with `signoff sim`, with no row:

| Parameter | Condition | Value |
|---|---|---|
| Overshoot after a falling step | 2 mA to 10 µA, 5 µs edge | 167 mV |
| Undershoot and overshoot | 10 µA to 2 mA and back, 1 µs edges | 142 mV and 246 mV |
| Undershoot and overshoot | 0 to 10 µA and back, 1 µs edges | 68 mV and 68 mV |
| Overshoot at power-up | 10 µs ramp, 10 µA and 2 mA | none; the peak equals the final level |
| Supply rejection | 100 kHz, 2 mA | 8.1 dB |

With 30 mismatch samples at ss_hot the undershoot spans 90.5 mV to 100.1 mV, so one sample in 30
exceeds the 100 mV limit there (`runs/load_step_mismatch.md`).

## Model

`model/toula.va` is a Verilog-A model of the whole regulator for OpenVAF, with parameters fitted
from block runs at each corner by the `model` bench. Its undershoot on the 10 µA to 2 mA step is
76.9 mV at tt against 81.0 mV for the transistors, 5.0 % apart, and within 0.6 % to 5.7 % at the
other corners. It is good from a regulated state only; it does not model power-up.

The model gives the undershoot of the 10 µA to 2 mA step against its edge time, which the
transistor sign-off does not cover (`make records`, `runs/model_records.md`; model figures):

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

All at tt on the extracted core, made by `tools/datasheet_plots.py` (`make plots`).

![Load regulation](datasheet/load_regulation.png)

![Loop gain and phase at no load, 10 µA and 2 mA](datasheet/loop_gain.png)

![Rising and falling load step](datasheet/load_step.png)

![Supply rejection against frequency](datasheet/supply_rejection.png)

![Power-up](datasheet/power_up.png)

## Not met and not characterised

- The stretch quiescent current of 3 µA is missed (3.25 µA at tt).
- The aims that are missed stand in `signoff/pending`: undershoot of 70 mV (80 to 95 mV), supply
  rejection of 44 dB at the slow corners (40.0 and 41.4 dB), OTA gain of 46 dB (39 to 41 dB), a
  comparator threshold of twice its rest error (about 1.5 times at ff_hot), and the model's
  agreement of 5 % (5.0 % to 5.7 % at tt and ss_cold).
- Supply rejection at ss_cold and ground current at ff_hot with 2 mA meet their rows with little
  to spare (40.0 dB against 40 dB, 9.80 µA against 10 µA).
- The step back down from 2 mA overshoots by about 167 mV at tt, since the comparator only pulls
  the gate down. The specification sets no limit on it.
- The crossings of the ranges are characterised on the schematic only (`runs/crossings.md`).
- The routes between the cells are not drawn, and the comparator, divider and output capacitor
  are not drawn either.
- The output trim is not built.
