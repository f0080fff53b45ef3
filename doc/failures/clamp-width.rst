Pad peak with an 8000 um clamp
==============================

With the clamp at 8000 um and the new steering, the positive pad-to-VSS
zap at tt reached about 6.1 V at the pad by hand estimate from the block
testbenches (clamp 1.79 V at 1.33 A, wire loads 0.67 V, PMOS 3.6 V),
against the 6.0 V limit.

Cause
-----

The steering PMOS drops about 3.6 V at 1.33 A and cannot be made wider
within the hot leakage limit, so the rail at the ports has to carry the
rest of the pad budget.

Fix
---

The clamp was doubled to 16000 um as 16 instances of 1000 um, which cuts
its drop at 1.33 A, gate at the drain, to 1.41 V at tt and 1.59 V at
slow_hot (clamp_iv block testbench, schematic).
