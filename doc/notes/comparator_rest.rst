Dip comparator on at rest
=========================

The first comparator had four FB units against three VREF units (a built-in threshold of
n*UT*ln(4/3), about 10 mV at 27 C) and a pfet_01v8_lvt mirror at L = 2 um. At no load at tt its
pull-down carried 17.6 nA while FB sat 4 mV above VREF, and VOUT rose by 7.8 mV, because that
current is a twentieth of the OTA's no-load tail. The no-load phase margin read 10 degrees. The trip
point from ``boost_trip`` was 4.8 mV below VREF at tt and 1.7 mV at ff_hot instead of 10 to 13 mV.

Cause: at rest Z sits near the tail node while the mirror diode sits near VIN - 0.45 V, so the
output-side pfet sees about 1 V more VSD than the diode, and the VREF-side nfet about 1 V more VDS
than the FB side. In weak inversion DIBL acts on the exponent, so both shift the trip towards VREF.

Fixes, each checked with ``boost_trip`` and ``load_step`` at the four corners:

.. list-table::
   :header-rows: 1

   * - Pair ratio, pair L, mirror W/L
     - Trip at ff_hot
     - Undershoot at ss_hot
   * - 4:3, 2 um, 4/2 um
     - 1.7 mV
     - 76 mV
   * - 3:2, 4 um, 4/4 um
     - 12.9 mV
     - 97 mV
   * - 4:3, 4 um, 1/4 um
     - 7.3 mV
     - 91 mV
   * - 4:3, 2 um, 1/4 um
     - 3.9 mV, up to 124 nA at rest in 30 samples
     - 82 mV
   * - 3:2, 2 um, 2/4 um
     - 9.3 mV, at most 14 nA at rest in 30 samples
     - 87 mV

A long pair slows the comparator (its tail node carries four times the gate area), while a long
mirror costs little. We kept the 3:2 pair at L = 2 um with a 2/4 um mirror.

In band at no load
------------------

At no load the comparator's tail is only its copy of a small ISENSE, and the trip falls to about
8 mV at tt. In mismatch samples the pair then rests near its trip with a few nanoamps in the
pull-down, well under the 50 nA rest row, but Z has a high impedance there and the pull-down
mirrors the Z current eleven times, so the comparator's gain exceeds the OTA's near the no-load
crossover. The worst of 30 samples at tt gave 36.9 degrees at no load with 3.6 nA in the
pull-down (``stability`` at iload = 0 with 30 samples, schematic).

Fixes, each a ``stability`` run at no load with 30 samples at tt, ff_hot and ss_cold:

.. list-table::
   :header-rows: 1

   * - Change
     - Worst no-load margin
     - Undershoot at ss_hot
   * - none
     - 36.9 degrees (tt)
     - 90.7 mV
   * - tail floor of 0.1 uA from VBN
     - 15.7 degrees (tt)
     - not run
   * - tail floor of 0.25 uA from VBN
     - 25.2 degrees (tt)
     - not run
   * - bleed of 26 nA from VBN on Z (2/2 um)
     - 47.5 degrees (ff_hot)
     - 92.7 mV
   * - bleed of 52 nA (4/2 um)
     - 48.2 degrees (ff_hot)
     - 94.8 mV

A floor in the tail makes it worse, because a larger tail gives the pair more gain in band. The
bleed instead holds Z low until the pair's surplus exceeds it, which adds a few millivolts to the
trip at no load and about one at 2 mA. We kept the 26 nA bleed (MBL). Cff at 6 pF on top of it
saved 1.5 mV of undershoot but cost 2.4 degrees at no load, so Cff stayed at 4 pF.
