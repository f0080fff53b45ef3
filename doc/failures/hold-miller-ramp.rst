Miller lift on a supply ramp
============================

With a 32 pF Miller capacitor and a limited sink, the clamp was still on
at 0.4 A one microsecond after a 1 us ramp to 3.6 V at tt (ramp
testbench, schematic).

Cause
-----

The ramp drives 115 uA through the Miller capacitor into the gate. Above
about 2 V only the transconductor's own sink, about 1 uA at standby bias,
holds the gate, so the clamp turns on and pulls the rail down.

Fix
---

Cc was cut to 10 pF, and Ms now stays on whenever the rail is below the
hold level, not only below 2 V. Cc was later raised to 16 pF for the
margin at 1 A (see the note on the hold margin), and the ramp row is still
met at 4.3 uA (fast_hot).
