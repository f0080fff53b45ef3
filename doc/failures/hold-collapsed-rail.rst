Clamp held on at a collapsed rail
=================================

A 0 to 3.6 V step in 20 ns from a supply limited to 100 mA fires the
trigger, and the clamp holds the rail at 0.89 V (tt) to 0.98 V
(slow_cold). One microsecond later the clamp still drew the full 100 mA
at tt and slow_cold (step testbench, schematic). The stability testbench
found the same collapsed-rail states as DC solutions at slow_cold.

Cause
-----

The rail falls faster than UV, which the 20 Mohm pull-up recharges at
about 20 mV/us after the collapse, so Ms sees 0.65 V on its gate and stays
nearly off. At slow_cold the kit's threshold is close to the collapsed
rail itself, so a sink driven from the rail has almost no overdrive.

Fix
---

Four attempts on scratch copies of the schematic traded the
collapsed-rail release against the hand-over of a zap:

1. A 5 Mohm pull-up on UV with a 30 times stronger source-side release:
   the limited step was met at every corner (6.3 uA worst), but the zap
   rail then climbed to 5.4 to 6.0 V in the hold phase.
2. The same with Ms limited by 3 kohm or 3.5 kohm instead of 2 kohm: the
   step and the zap were each met at some corners and missed at others.
3. A diode between Cuv and UV, so that a falling rail cannot pull UV
   down: the clamp then stayed on after the 3.6 V ramp at every corner.
4. The hold block was redrawn. UV is now the output of a logic stage, a
   high at the rail itself whenever the release flag is low, so Ms has
   the clamp's own gate drive at a collapsed rail and no node lags the
   rail. Ms is current-limited by a sense transistor on its source
   resistor, which sets the release slope. The limited step is met at
   tt, slow_cold and fast_hot. At slow_hot the supply still draws
   27 uA at 1 us, with the gate already at 0.02 V, because the rail-slope
   bias boost is still decaying (see the note on the release bias).
