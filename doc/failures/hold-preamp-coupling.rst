Preamplifier input coupling on a rising rail
============================================

During the release of a false trigger at fast_hot, the release flag rose
while the rail was still at 3.6 V, below the trip, and the clamp drew
13 mA one microsecond after the step (step testbench, scratch run).

Cause
-----

The bias boost lifts the preamplifier's common source S1 while the rail
rises. The 40 um by 2 um input devices coupled that lift into A and B,
and B, behind R1 and the eight emitters, recovered more slowly than A,
so the detector read above the trip for several hundred nanoseconds.

Fix
---

The input pair is 10 um by 1 um, an eighth of the gate area. The step
testbench then met its limit at fast_hot (9.2 uA).
