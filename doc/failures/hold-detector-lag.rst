Hold-phase peak set by the detector lag
=======================================

The positive 2 kV zap at tt peaked at 4.98 V in the hold phase whether
the static trip was 4.1 or 4.3 V (zap and startup testbenches, scratch
runs).

Cause
-----

The release climbs at about 5 to 9 V/us, and the branch nodes A and B
lagged X by about 100 ns, mostly through the body capacitance of the
2 Mohm feed resistors.

Fix
---

The feed resistors and R1 are drawn 0.5 um wide, a quarter of the area
for the same resistance, and the rail-slope bias boost speeds the
preamplifier. The hold-phase peak at tt fell to 4.5 V.
