Release flag after an early VSS bounce, fast and cold
=====================================================

With the bounce 5 us after a 3 us supply ramp to 3.6 V, at ff, -40 C,
the supply draws 390 uA (VSS pulled down) and 192 uA (VSS pushed up)
from 1 to 3 us after the bounce, while the clamp gate stays under
0.08 V (bounce_early bench, schematic, crossings configuration at the
fast_cold corner). The same bounce at 15 us, as in the bounce bench,
gives under 8 uA, and the bounce_early bench gives under 8 uA at every
sign-off corner. fast_cold is not a sign-off corner.

Cause
-----

The bounce flips the preamplifier, whose cross-coupled loads hold it
there. At standby bias it crosses back through balance only about 1 us
later, and at balance the release flag is high by design. The flag
stays halfway for about a microsecond, and the two squaring inverters
and the UV stage draw shoot-through.

Fix
---

Open. A stronger pull-down on the flag (1 and 2 Mohm in place of 5 Mohm)
removed the current after the bounce, but the flag then stayed low at
the standby-level bias of a 1 mA hold, and the rail held at 4.7 to 6.8 V
(hold bench, every corner). The flag needs a condition that is false at
standby bias and true in every hold state, for example a minimum source
current taken from the gate-keyed boost.
