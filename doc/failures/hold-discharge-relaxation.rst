Relaxation at hand-over
=======================

With an unlimited collapsed-rail discharge, the positive 2 kV zap at tt
reached 6.46 V on the rail and 7.65 V on the pad, with five gate rebounds
(zap testbench, schematic).

Cause
-----

The discharge transistor Ms, 40 um at the full rail, emptied the gate in
nanoseconds once the trigger let go. The rail then jumped, the Miller
capacitor threw charge back on the gate, and the cycle repeated.

Fix
---

Ms has a 2 kohm source resistor, which limits its current near 0.3 mA and
the rail slope through Cc to about 25 V/us.

The release sink was later redrawn with a sense-transistor current limit near 0.18 mA (see the note on the clamp held on at a collapsed rail).
