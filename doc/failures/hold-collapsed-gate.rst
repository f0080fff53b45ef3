Collapsed rail at 100 uA with the core alone
============================================

Fired by 1.33 A for 50 ns and then held at 100 uA, the rail clamp core
with no pads reads 1.33 V at tt and 0.58 V at slow_cold 19 us after the
pulse, against 3.8 V (holding_core bench, schematic, crossings
configuration). The other forced currents give 3.92 to 4.16 V. The
holding bench, where the two pads sit at 1.5 V through 1 kohm, reads
3.92 V or more at every current and corner.

Cause
-----

The trigger keeps the gate up for its on-time after the pulse, and the
clamp empties the decoupling to about 0.1 V. The gate then sits near
0.49 V, above the rail, where neither the release sink nor the trigger
can act, and the clamp takes the 100 uA in weak inversion. The gate only
leaks down, in about 19 us at tt. In the holding bench the steering of
the quiet pads feeds the rail once it falls under about 0.8 V, which
hides the state.

Fix
---

A 1 Mohm gate bleed to VSS in the hold block (XRbl), which needs no rail.
With it the core alone reads 3.93 to 4.23 V at every forced current at
tt and slow_cold (same command). It costs the hold source about 1 uA and
lifts the hold level by about 45 mV: 4.13 to 4.29 V at the corners and
4.04 to 4.45 V over the 30 samples, against 4.6 V (CI run of the macro
configuration, schematic). A bleed of 200 or 500 kohm also freed the
rail, but lifted the hold level by 0.1 to 0.2 V.
