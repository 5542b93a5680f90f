Benches left behind by design changes
=====================================

Three benches and one script stopped working when the circuit changed under them. None of them
gated a row at the time, so the sign-off run did not show it.

- ``ota_gain`` and ``ota_clamp`` still instanced ``toula_ota`` without its new SENSE port, and
  ngspice refused them ("too few parameters"). ``make crossings`` showed it. Fix: the port was
  added. ``ota_gain`` then looked for 1.5 uA in the replica, which the halved ISENSE clamp
  (0.7 to 1.0 uA over the corners) no longer allows, so its bias search failed; it now sets
  0.6 uA. Its minimum-length copy kept the old tail, clamp reference and mirror sizes, so it no
  longer matched the OTA's current and gm/ID; it was brought to the 48/4 um mirror (4.2/0.35 um in
  the copy), the 0.3 uA fixed tail and the 2:1 copy.
- ``boost_trip`` swept FB from 20 mV above VREF. With the planted reversed pair the comparator
  trips about 24 mV above VREF, so the bench gave no figure and the fault counted as an error
  rather than a caught fault. The sweep now starts 80 mV above VREF, and a comparator that trips
  above VREF gives a negative figure.
- ``tools/sizing.py`` had no planned current for the comparator's devices and the old tail and
  clamp currents, and CI stopped in ``make build``. The plan now follows the budget bench at 10 uA.

Sizing report and the trim switches
-----------------------------------

The first clean-clone CI run with the trim (2026-12-25) stopped in ``make build``: ``tools/sizing.py``
had no planned current for the divider's three trim switches and the pfet stand-in, which the
full sign-off runs made while building the trim never pass through. Fix: the plan lists them as
switches at code 4 (on or off), since a switch in triode carries its current with almost no VDS,
where the saturation tables say nothing.

CI time with the trim
---------------------

The trim added about 400 runs (``trim_steps``, ``trim``, ``trim_change`` and the stability rows at
codes 0 and 7), and its eleven res_xhigh_po units made every whole-regulator run some 8 % slower
(``boost_rest`` at tt took 39 s against 36 s before). The first clean-clone CI run with the trim
(2026-12-25) took 35 minutes on 8 cores, over its 30 minute bound.

Fix: coarser maximum steps where the figures are plateau readings, each compared with the old
step before it was changed: ``trim_change`` 50 to 200 ns, ``trim_steps`` 100 to 400 ns,
``regulation`` 50 to 250 ns and ``boost_rest`` 20 to 100 ns. The edges and ringing set their own
steps through ngspice's error control, and the comparisons are in the comments beside each
``tran`` line. ``boost_rest`` gates the ripple rows, so it was also run with the comparator parked
in its band by an offset on its reference input, on a copy of the deck: both steps read the same
ringing. ``load_step`` and ``boost_band`` keep their 10 ns steps.

The next clean-clone CI run (2026-12-25) took 17 minutes, 16 of them in ``signoff/toula.toml``,
and every one of its 1470 figures agreed with the run before the change within 0.1 %.
With the trim_steps plateaus lengthened to 30 us (``notes/trim.rst``) the whole of CI took
19 minutes.
