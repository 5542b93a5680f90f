# TOULA datasheet

TOULA is a capless low-dropout regulator for SKY130 (sky130A). It makes 1.2 V from a 1.62 V to
1.98 V supply for loads from 10 µA to 2 mA, with 50 pF of MIM capacitance on chip, and draws
3.09 µA at no load. A five-transistor OTA with long devices gets its gain from output resistance
rather than current, and a dip comparator pulls the pass gate down on a fast load step; above a
few hundred microamps of load most of the comparator's tail current moves to the OTA for supply
rejection, and it comes back within a microsecond when the load falls. A 3-bit trim, set once at
production test, takes VOUT to within 6.3 mV of 1.2 V over load, supply and temperature. The regulator needs a 0.6 V reference from outside, and the domain may add up to
50 pF at VOUT.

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
a clean clone on 2026-12-26 (the CI run named in the README), with the trim at code 4. The bias, OTA, pass device and Miller
capacitor are simulated from their extracted layouts, the dip comparator, divider and output
capacitor from their schematics, with estimated loads on the routes between cells ("extracted
core" below).

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage | 10 µA to 2 mA | 1.1957 | 1.1966 to 1.2030 | 1.2046 | V | extracted core |
| Output voltage, 30 mismatch samples | 10 µA to 2 mA, each corner | 1.1862 | | 1.2126 | V | extracted core |
| Load regulation | 10 µA to 2 mA | 5.43 | 5.49 | 6.23 | mV | extracted core |
| Quiescent current | no load | | 3.09 | | µA | extracted core, tt only |
| Ground current | 10 µA or 2 mA | 4.71 | 6.64 to 6.68 | 9.50 | µA | extracted core |
| Phase margin | no load | 57.8 | 58.7 | 62.0 | ° | extracted core |
| Phase margin | 10 µA | 65.7 | 72.6 | 81.3 | ° | extracted core |
| Phase margin | 2 mA | 90.4 | 92.6 | 94.5 | ° | extracted core |
| Phase margin, 30 mismatch samples | no load | 55.9 | | | ° | extracted core |
| Phase margin, codes 0 and 7 | no load and 10 µA | 57.0 | 57.9 | | ° | extracted core |
| Phase margin, 50 pF more at VOUT | no load to 2 mA | 46.7 | 46.7 | | ° | extracted core |
| Phase margin, 50 pF more, 30 mismatch samples | no load | 45.2 | | | ° | extracted core |
| Phase margin inside the detector's band | 0.7 and 0.85 of the turn-over, either state | 89.3 | 90.9 | 98.0 | ° | extracted core |
| Undershoot | 10 µA to 2 mA, 5 µs edge | 79.6 | 80.0 | 93.9 | mV | extracted core |
| Undershoot, 30 mismatch samples at ss_hot | 10 µA to 2 mA, 5 µs edge | 86.7 | | 104.4 | mV | extracted core |
| Undershoot, 2, 5 or 10 µs after a release from 2 mA | 10 µA to 2 mA, 5 µs edge | 75.7 | 78.4 | 89.7 | mV | extracted core |
| Undershoot | 0.3 mA to 2 mA, 5 µs edge | 16.7 | 16.7 | 21.6 | mV | extracted core |
| Undershoot | 1 mA to 2 mA, 5 µs edge | 6.1 | 7.3 | 9.8 | mV | extracted core |
| Settling to 1 % | after the 10 µA to 2 mA edge | 0.28 | 0.37 | 1.19 | µs | extracted core |
| Dip on a supply fall | 1.98 V to 1.62 V in 1 µs, 10 µA and 2 mA | 54.0 | 59.8 to 67.7 | 79.0 | mV | extracted core |
| Supply rejection | 1 kHz, 2 mA | 42.6 | 45.7 | 48.1 | dB | extracted core |
| Power-up error | 50 µs after a 10 µs ramp | 0 | 0 | 0.002 | % | extracted core |
| Dropout | 2 mA, 2 % drop, ss_cold | | | 71.7 | mV | extracted core, ss_cold only |
| Comparator trip, FB below VREF | 100 nA of pull-down | 11.6 | 13.0 | 16.5 | mV | comparator schematic |
| Load detector turn-over, up | slow ramp up | 222 | 387 | 692 | µA | extracted core |
| Load detector turn-over, down | 20 µA/µs ramp down | 72 | 163 | 346 | µA | extracted core |
| VOUT kick as the detector turns light | 2 mA to 10 µA in 200 µs | 1.7 | 2.7 | 4.3 | mV | extracted core |

The step from 1 mA starts above the load detector's turn-over at every corner and in every
mismatch sample.

Other figures with no row, from single `signoff sim` runs on the extracted core on 2026-12-26, at
tt unless named.

| Parameter | Condition | Value |
|---|---|---|
| Undershoot and overshoot | 10 µA to 2 mA and back, 1 µs edges | 139 mV and 224 mV |
| Undershoot and overshoot | 0 to 10 µA and back, 1 µs edges | 69 mV and 72 mV |
| Undershoot from below the specified load | 5 µA, 2 µA and 0 to 2 mA, 5 µs edge, ss_hot | 113, 146 and 243 mV |
| Undershoot from no load | 0 to 2 mA, 5 µs edge, tt, ss_cold, ff_hot | 217, 215 and 210 mV |
| Supply rejection | 100 kHz, 2 mA | 10.3 dB (`make plots`) |

With 30 mismatch samples at ss_hot the undershoot spans 86.7 mV to 104.4 mV in the CI run, so one
sample in 30 exceeds 100 mV there, although the corner itself dips 93.9 mV
(`doc/notes/undershoot.rst`).

## Integration limits

These are the conditions under which the rows above hold, for a designer who places TOULA.

**Capacitance at VOUT.** The 50 pF of `toula_cout` is inside, and Cout is a total: the domain's own
capacitance at VOUT (decoupling cells, wiring, the loads' gates) adds to it and lowers the output
pole at no load, where the loop has the least margin. Up to 50 pF more, 100 pF in all, keeps at
least 45° of phase margin at every corner at no load, 2 µA, 10 µA and 2 mA, and with 30 mismatch
samples at no load at each corner (rows `phase_margin_extra_cap` and
`phase_margin_extra_cap_mismatch`, figures under Electrical characteristics). A domain that brings
more must take that much MIM out of `toula_cout`, whose drawing will be made of units for it.

**Reference.** VREF is characterised behind 20 kΩ of source resistance. The trim reads VOUT
itself, so the reference's own error is trimmed out with the rest.

**Load detector.** A small replica of the pass device tells light load from heavy, with
hysteresis: it turns heavy when the load rises past about 390 µA at tt (222 to 692 µA over the
corners, 134 to 783 µA with mismatch) and light again when it falls below about 160 µA (72 to
346 µA over the corners). At heavy load 22 of the dip comparator's 34 tail fingers feed the OTA,
which raises supply rejection, and 12 stay, so the comparator still pulls the gate down on a
falling supply or a further step. The fingers move over about 20 µs, starting about 10 µs after
the detector turns heavy, so that VOUT takes no step; they come back within about a microsecond
when it turns light, so a step from light load that follows a release from 2 mA by 2 µs or more
dips no more than one from a settled light load (rows `undershoot_repeat` and
`undershoot_repeat_excess`). The quick return steps the OTA's tail down at once: on a slow fall of
the load through the lower threshold VOUT takes one kick of 1.7 to 4.3 mV for about a microsecond,
with no ringing. A step that starts above the turn-over dips far less than one from 10 µA
(`load_step_heavy`).

**Minimum load.** The undershoot row holds from the specified 10 µA. Below it the pass device
starts further down its weak-inversion curve: at ss_hot a step to 2 mA in 5 µs dips 113 mV from
5 µA, 146 mV from 2 µA and 243 mV from no load, and from no load 210 to 217 mV at the other
corners (single runs on 2026-12-26). A domain that can sit at no load and then draw 2 mA at once
should keep a few microamps of standing load or slow its edge.

**Supply steps.** VIN from 1.98 V to 1.62 V and back at a steady load (`line_step`, CI run), with
the armed comparator catching the fall. The rise has no row.

| Edge and load | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Fall in 1 µs, 10 µA: dip | 67.7 mV | 69.4 mV | 79.0 mV | 66.1 mV |
| Fall in 1 µs, 2 mA: dip | 59.8 mV | 66.2 mV | 62.8 mV | 54.0 mV |
| Rise in 1 µs, 10 µA: rise | 237 mV | 264 mV | 247 mV | 207 mV |
| Rise in 1 µs, 2 mA: rise | 174 mV | 218 mV | 192 mV | 134 mV |
| Fall in 10 µs, 10 µA and 2 mA: dip | 28.6, 19.6 mV | 27.9, 21.0 mV | 33.0, 23.5 mV | 27.5, 18.3 mV |
| Rise in 10 µs, 10 µA and 2 mA: rise | 41.2, 25.8 mV | 53.6, 33.3 mV | 48.2, 30.3 mV | 31.7, 19.7 mV |

**Falling load and power-up.** The comparator only pulls the gate down, so a release and a
power-up overshoot (CI run, `load_step` and `power_up`):

| Case | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 2 mA to 10 µA in 5 µs: overshoot | 146 mV | 144 mV | 171 mV | 154 mV |
| 10 µs supply ramp into 10 µA (resistor), VREF rising with VIN over the same 10 µs: overshoot | none | none | none | 230 mV |
| 10 µs supply ramp into 2 mA (resistor), VREF rising with VIN over the same 10 µs: overshoot | none | none | none | none |

A reference already at 0.6 V when VIN starts gives a larger power-up overshoot than the ramped
reference of these rows (the 230 mV at ff_hot into 10 µA).

**Noise, temperature and supply.** At tt and code 4, from `make plots` on 2026-12-26 after the detector's repair (`noise`,
`vout_temperature` and `line_regulation` benches, extracted core, VREF ideal in the last two):

| Figure | 10 µA | 2 mA |
|---|---|---|
| Output noise, 10 Hz to 100 kHz | 46.3 µV rms | 44.3 µV rms |
| Noise density at 1 kHz and 10 kHz | 203 and 182 nV/√Hz | 196 and 172 nV/√Hz |
| VOUT at -20, 27 and 85 °C | 1.2019, 1.2030, 1.2042 V | 1.1969, 1.1976, 1.1983 V |
| VOUT from VIN 1.62 V to 1.98 V | +0.55 mV | +0.76 mV |

ngspice gives the divider's res_xhigh_po bodies no noise, so the noise bench adds their thermal
noise back; without it the output noise would read about 31 and 27 µV rms. The reference's own
noise and drift add to these, times two.

## Simulating TOULA

The divider is built of the kit's res_xhigh_po, whose ngspice model has false solutions: a run can
settle with VOUT at VIN, far below ground or with FB far from 0.6 V, while the circuit itself
cannot. To stay off them, as the benches do:

- Start current loads after the supply has come up, or use resistors. An ideal current source
  present at zero supply pulls VOUT below ground through the divider (10 µA × 0.78 MΩ is about
  -8 V), and the model can then hold a false state for the whole run.
- Run with `.option reltol=1e-4 gminsteps=0` and, in transients, `option rshunt=1e12`. The
  power-up bench also starts from the zero state (`tran ... uic`).
- For an operating point at heavy load, search with a transient of at least 200 µs that ramps the
  supplies (`optran 0 0 0 100n 200u 20u`), with a load that draws nothing near ground, such as
  iload × tanh(VOUT / 0.1 V). The load detector's slow nodes take tens of microseconds to settle,
  and ngspice's own 10 µs fallback stops before they do.
- Check every run: VOUT within 1.2 V ± 45 mV where it should regulate, and the detector at rest
  in one of its states (LIGHT at a rail, KEEP and ARM_OTA at theirs). A run that fails these checks
  is in one of the model's false states, and a small change to the run (time step, shunts, the
  start from the zero state) usually takes it through.

`power_up_load` shows the first point. It ramps the supply in 10 µs into a 10 µA current source,
with `rshunt`, and prints VOUT (single runs on 2026-12-26):

| Load | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Started 10 µs after the supply: VOUT at 200 µs | 1.2030 V | 1.2023 V | 1.2046 V | 1.2036 V |
| Present from t = 0: lowest VOUT during the ramp | -7.46 V | -7.86 V | -7.82 V | -6.96 V |
| Present from t = 0: VOUT at 200 µs | 1.2030 V | 1.2023 V | 1.2046 V | 1.2036 V |

This design came back from the false start at every corner, within 0.7 % 50 µs after the ramp at
ss_cold. The design before the load detector's repair (commit ccd7e97, the same deck) did not: at
ss_hot the run ended with VOUT at VIN (1.62 V) and FB at 0.17 V, a false state of the divider that
silicon cannot reach.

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
stays at most 18.2 nA over the four corners and at most 43.5 nA with 30 mismatch samples at ff_hot,
where its trip is smallest and where at 2 mA it is armed with the smaller tail of heavy load, under
its 50 nA rest limit. VOUT moves by one step with no overshoot or undershoot beyond 0.25 mV. Each
step is 0.4 % of VOUT, inside 1 % from the start; VOUT is within 1 mV of its new level 3.7 to
11.4 µs after the write. A jump from code 0 to 7 in one write fires the comparator at no load (a
pull-down peak of 0.30 µA at tt and up to 0.64 µA with mismatch at ff_hot) and overshoots by 5.1 mV
at tt and up to 11.4 mV with mismatch at ff_hot. That is why codes
are written in single steps. These figures come from `trim_change` in the CI run named under
Electrical characteristics (the jump in one write, not a row, from the same runs' logs);
every ordered pair of codes is in `runs/trim_sweep.md` (`make trim_sweep`).

VOUT against code at 150 µA, 1.8 V and 27 °C (tt), from `trim_steps` in the sign-off run named
under Electrical characteristics:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| VOUT | 1.1807 V | 1.1852 V | 1.1900 V | 1.1947 V | 1.1998 V | 1.2046 V | 1.2097 V | 1.2146 V |

A step is 4.5 to 5.1 mV at tt, 4.5 to 5.2 mV over the corners, 4.5 to 5.1 mV for tt at -20 °C
and 85 °C, and 4.4 to 5.4 mV with 30 mismatch samples at each corner, so VOUT rises with the code
at every corner.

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
10 µA, 100 µA, 1 mA and 2 mA. From `make trim_record` on 2026-12-26 (`runs/trim.md`, 120 dies on the
extracted core, the same figures as the CI run):

| Corner | VOUT read at code 4 | Codes chosen | Error after trim, worst | Clipped dies |
|---|---|---|---|---|
| tt | 1.1904 to 1.2077 V | 2 to 6 | 5.54 mV | 0 of 30 |
| ss_cold | 1.1911 to 1.2084 V | 2 to 6 | 5.92 mV | 0 of 30 |
| ss_hot | 1.1911 to 1.2084 V | 2 to 6 | 5.71 mV | 0 of 30 |
| ff_hot | 1.1899 to 1.2071 V | 3 to 6 | 6.31 mV | 0 of 30 |

The error after trim is at most 6.31 mV (0.53 %), against 12 mV allowed and an aim of 8 mV, and no
die of the 120 is clipped. The codes chosen span 2 to 6, so at least one step remains at each end
of the range. The spread of the dies at code 4 moves with the mismatch draws, which change when a
cell netlisted ahead of the divider gains devices (`doc/notes/steering.rst`).

## Model

`model/toula.va` is a Verilog-A model of the whole regulator for OpenVAF, with parameters fitted
from block runs at each corner by the `model` bench. Its undershoot on the 10 µA to 2 mA step is
76.3 mV at tt against 80.0 mV for the transistors, 4.6 % apart, and within 0.2 % to 5.4 % at the
other corners. Its three trim inputs give VOUT within 0.9 mV of the transistors' at every code and
corner. It is good from a regulated state only; it does not model power-up, and it has no load
detector, so at heavy load its OTA tail and its comparator are those of light load, and it does
not cover repeated steps or supply steps. These figures are from the CI run named above.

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
The OTA was redrawn for the tail steering, with its area unchanged.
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
(`make plots`, run on 2026-12-26).

![Load regulation](datasheet/load_regulation.png)

![Loop gain and phase at no load, 10 µA and 2 mA](datasheet/loop_gain.png)

![Rising and falling load step](datasheet/load_step.png)

![Supply rejection against frequency](datasheet/supply_rejection.png)

![Power-up](datasheet/power_up.png)

![Output noise at 10 µA and 2 mA](datasheet/noise.png)

![VOUT against temperature](datasheet/vout_temperature.png)

![VOUT against VIN](datasheet/line_regulation.png)

## Not met and not characterised

- With 30 mismatch samples at ss_hot, one sample dips 104.4 mV on the 10 µA to 2 mA step, against
  100 mV; the corner itself dips 93.9 mV. Five attempts are in `doc/notes/undershoot.rst`.
- The stretch quiescent current of 3 µA is missed (3.09 µA at tt, `doc/notes/quiescent_stretch.rst`).
- The aims that are missed stand in `signoff/pending`: undershoot of 70 mV (80 to 94 mV), supply
  rejection of 46 dB at the slow corners (42.6 and 44.0 dB), OTA gain of 46 dB (39 to 41 dB), a
  comparator threshold of twice its rest error (about 1.5 times at ff_hot), the model's agreement
  of 5 % (4.6 % at tt, 5.4 % at ss_cold), and a power-up overshoot of at most 100 mV (230 mV at
  ff_hot and 10 µA, with VREF rising with VIN over the same 10 µs; a reference already at 0.6 V
  when VIN starts gives a larger overshoot).
- The step back down from 2 mA overshoots by about 146 mV at tt, since the comparator only pulls
  the gate down, and a 1 µs rise of the supply lifts VOUT by up to 264 mV. The specification sets
  no limit on either.
- The crossings of the ranges are characterised on the schematic only (`runs/crossings.md`).
- The routes between the cells are not drawn, and the comparator, the divider with its trim and
  the output capacitor are not drawn either.
