Release sink bypass
===================

A switch across the release sink's source resistor, closed once the gate
fell under an inverter threshold, let the rail run to 8.3 to 9.1 V in the
hold phase of the positive 2 kV zap at tt (zap testbench, scratch runs).

Cause
-----

The inverter's threshold followed the rail and reached 0.65 V at tt,
above the gate level of the last 20 mA of the discharge. The unlimited
sink then emptied the gate while current still flowed.

Fix
---

The bypass was removed. The end of the gate discharge is left to the
limited sink, and the release of a false trigger still meets its limit
at tt and fast_hot.
