HBM rise time
=============

The HBM source with 3.4 uH gave a 10 to 90% rise of 4.3 ns into a short
(test_hbm_into_short, ngspice), against the 5 ns of the testbench plan.

Cause
-----

The inductance was chosen from L over R alone. The 150 ns RC decay lowers
the peak while the current still rises, so the 90% point comes early.

Fix
---

The series inductance is 4.0 uH, which gives 4.97 ns in the same test.
