Hot pad leakage of the gate-off channels
========================================

With the steering sources on the rails, 1000 um of PMOS at minimum length
leaked 432 nA at ff, 3.6 V and 125 C with the pad at 0.2 V (scratch run of
the schematic), against a limit of 50 nA for the whole pad.

Cause
-----

The gate-off channel sees the full rail across it, and its subthreshold
current at 125 C dominates. A longer channel quiets it, but the model's
junction-side resistance grows with length and raises the forward drop.

Fix
---

Source and drain are both tied to the pad, so the channel has no voltage
across it and carries no current in any state. The leakage left is the
gate-induced drain leakage of the PMOS edges, about 44 nA for 1000 um at
fast_hot, and the NMOS junctions, about 1 nA for 4000 um. The PMOS width
is capped at 1000 um by this leakage.
