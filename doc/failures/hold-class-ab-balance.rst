Output stage balance
====================

A source mirror of 40 times against a sink mirror of 10 times held the
clamp on at 0.5 A after a fast supply step at tt (step testbench, scratch
run of the schematic).

Cause
-----

Near balance both mirrors carry half of the tail current, so the unequal
ratios source a net current into the gate whenever the detector input is
close to zero, as it is while the detector settles at a low rail.

Fix
---

The source and sink mirrors were set back to the same ratio of 10.
