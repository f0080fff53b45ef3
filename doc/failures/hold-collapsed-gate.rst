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

Open. A passive gate bleed to VSS that works with no rail, sized against
the trigger drive and the hold source, is the next design step; it adds
a device to the drawn hold or trigger cell.
