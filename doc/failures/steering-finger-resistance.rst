Steering drop of a multi-finger device
======================================

A steering PMOS of 1000 um drawn as one device of 100 fingers dropped
8.1 V at 1.33 A in the steer_vf block testbench (schematic, tt, 27 C),
against a budget of 1.25 V.

Cause
-----

The kit's PSP model carries a bulk and well resistance network whose
resistances scale as ng over w (``rbulko``, ``rwello``), so one device with
100 fingers gets the well resistance of a single finger times 100. It also
has a junction-side resistance of 5000 l over w (``rjundo``, ``rjunso``),
which grows with channel length. The forward drop is therefore set by
these resistances, not by the junction's exponential knee.

Fix
---

The steering devices are 10 um single-finger devices with their own taps,
simulated through ``m``, at the minimum channel length. Source and drain
both sit on the pad, which halves the junction-side resistance. The
remaining drop of 1000 um of PMOS is about 3.5 V at 1.33 A, which is still
far above the 1.25 V budget, so the rail at the first peak must stay low
instead (see the clamp width note).
