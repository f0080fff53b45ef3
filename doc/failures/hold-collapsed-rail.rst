Clamp held on at a collapsed rail
=================================

A 0 to 3.6 V step in 20 ns from a supply limited to 100 mA fires the
trigger, and the clamp holds the rail at 0.89 V (tt) to 0.98 V
(slow_cold). One microsecond later the clamp still draws the full 100 mA
at tt and slow_cold (step testbench, schematic). The stability testbench
finds the same collapsed-rail states as DC solutions at slow_cold. This
failure is not mended yet.

Cause
-----

The rail falls faster than UV, which the 20 Mohm pull-up recharges at
about 20 mV/us after the collapse, so Ms sees 0.65 V on its gate and stays
nearly off. At slow_cold the kit's threshold is close to the collapsed
rail itself, so a sink driven from the rail has almost no overdrive.

Fix
---

Open. The attempts so far, each on scratch copies of the schematic:

1. A 5 Mohm pull-up on UV with a 30 times stronger source-side release:
   the limited step is met at every corner (6.3 uA worst), but the zap
   rail then climbs to 5.4 to 6.0 V in the hold phase, over the 5.0 V
   limit.
2. The same with Ms limited by 3 kohm or 3.5 kohm instead of 2 kohm: the
   step and the zap are each met at some corners and missed at others
   (zap 4.7 to 6.6 V at tt and fast_hot with 3 kohm, step 56 uA to 17 mA
   at slow_hot and fast_hot with 3.5 kohm).
3. A diode between Cuv and UV, so that a falling rail cannot pull UV
   down: the clamp then stays on after the 3.6 V ramp at every corner.

Each trades the collapsed-rail release against the hand-over of a zap,
because both depend on the same starved detector (see the note on the
starved hold source).
