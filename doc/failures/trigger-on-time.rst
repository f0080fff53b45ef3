Trigger on-time at fast_hot
===========================

A plain inverter trip near mid-rail gave an on-time of 70 ns at tt with a
100 ns detector, which projects to about 57 ns at fast_hot, under the
60 ns budget (trigger_ontime block testbench, schematic).

Cause
-----

The on-time is about 0.7 tau for a mid-rail trip, and the rppd resistor is
low at the bcs corner.

Fix
---

The first stage is a Schmitt trigger whose rising trip sits near 0.6 of
the rail, which stretches the on-time. The detector was then cut to about
95 ns, so the lag on a 1 us ramp to 3.6 V at slow_cold stays at 0.40 V,
under the 0.5 V budget. The falling trip near 0.35 of the rail keeps the
detector from firing again while the rail climbs to the hold level.
