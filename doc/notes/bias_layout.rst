Bias generator layout and its start-up bench
============================================

``layout/toula_bias.tcl`` draws toula_bias with the kit's generators: a VSS p-tap rail, ten
horizontal res_high_po strips (dummy, R1 to R8, dummy) joined in series at their ends, a second VSS
rail, one nfet row ``D M2A M2B M1 M2C M2D D M6A..M6E D`` with M8 at its end, and a pfet_01v8_lvt row
``D M7 M3 M4 M5 D`` with M9 at its end in one n-well tied to a VIN rail. C1 sits at the right,
its bottom plate on the VSS rail under the nfet row. The cell is 59.6 x 25.2 um (1499 um2), with
85 fF of extracted wiring capacitance. ``signoff run signoff/toula_bias.toml`` passes DRC (KLayout and Magic) and LVS
(25 devices, 3 ports).

The first build had one Magic and KLayout error: the metal3 landing of the via pair to C1's top
plate was 0.4 x 0.4 um, under the 0.24 um2 area rule (met3.6). Fix: a 0.6 x 0.6 um landing.

The start-up bench read device currents with ``@m...`` probes, which do not exist in an extracted
netlist. It now reads two ammeters of its own, so it runs unchanged on the schematic and on the
layout: ``vicell`` in series with the cell's VIN, and ``vitail`` in series with the OTA tail's copy
of the reference.

- ``start_ratio`` is the tail copy's current after power-up over its current at the wanted point;
  the copy's gain is the same in both runs, so this is the reference current's ratio.
- ``leg_na`` is the cell's supply current after power-up less its supply current with start held
  at VIN (the wanted point). It counts what the free leg draws and any shift of the core that it
  causes. The held-off leg's own leakage at zero VSG is in both runs and drops out.

On the schematic the old and new figures compare as follows (signoff sim, each corner):

============  ======================  ======================
corner        leg_na, old (probes)    leg_na, new (ammeter)
============  ======================  ======================
tt            0.0019 nA               0.0015 nA
ss_cold       0.0016 nA               0.0019 nA
ss_hot        0.0036 nA               0.0037 nA
ff_hot        0.0060 nA               0.0076 nA
============  ======================  ======================

``start_ratio`` is 1.000 at every corner in both. On the extracted cell (``toula_bias.toml``)
``leg_na`` is 0.0018, 0.0019, 0.0034 and 0.0060 nA at the same corners. The figure ``iref_na`` of
the old deck is gone; the deck prints ``icell_na`` (the cell's supply current, 759 nA at tt) and
``itail_na`` (the tail copy, 477 nA at tt) instead. A check with start pulled to ground through
100 Mohm gave leg_na = 17.9 nA, and one with the injector held off and no kick gave no figure.
