Hold detector with no sign below the trip
=========================================

After a fired clamp released, the output transconductor sourced into the
gate at a rail of about 2 V, and the step testbench held the clamp at
1.4 A at tt (scratch run of the schematic). At a 3.6 V rail the branch
nodes A and B differed by 1 mV.

Cause
-----

The trip branches were fed from X through 0.5 Mohm with X only about
0.1 V above Vbe at the trip. Below the trip the emitters carried almost
nothing, so A and B both sat at X and the preamplifier had no input.

Fix
---

X sits near 1.05 V at the trip and feeds each branch through 2 Mohm,
which forces nearly equal branch currents. Below the trip B now sits
under A by up to VT ln 8, and A - B was +15 mV at a 3.6 V rail at tt
(bounce testbench probe). The source side and the release flag are also
gated by X, because the preamplifier has no defined output below a rail
of about 2 V.
