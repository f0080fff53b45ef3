Hold divider settling
=====================

After a rail step from 4.5 V down to 3.0 V the detector read the rail as
above the hold level for about 0.3 us, and it settled over several
microseconds (scratch testbench of the hold block alone, tt).

Cause
-----

The divider capacitors were sized for the plain resistor ratio. The
diode-loaded branches make the small-signal ratio at X about a third of
that, so X overshot every rail step and recovered through megohms.

Fix
---

XCsh was raised to 11.5 pF, which matches the small-signal ratio of
0.079 at the trip, and the tap T got its own matched pair of capacitors.
X now follows a step at once, and the detector reads the right side
within about 0.1 us.

The divider was later redrawn for a trip near 1.05 V at X, and XCsh is 5.6 pF for the new small-signal ratio of 0.21.
