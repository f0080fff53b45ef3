Hold level drift
================

The first hold level drifted by about +5 mV/K, from 3.78 V at -40 C to
4.67 V at 125 C (hold_loop block testbench, schematic).

Cause
-----

Rtop carries twice the branch current, which is proportional to absolute
temperature, so the divider adds a drift of its own on top of the
bipolar trip.

Fix
---

R2 was lowered to 0.5 Mohm and the divider gain raised, which brought the
block's drift to about 0.3 mV/K. rhigh replaced rppd in the megohm
resistors, whose parasitic capacitance had put poles near 100 kHz.

The detector was later redrawn with 2 Mohm branch feeds (see the note on the hold detector with no sign below the trip).
