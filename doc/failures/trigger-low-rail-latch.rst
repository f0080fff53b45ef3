Trigger held on at a collapsed rail
===================================

In the holding testbench at slow_cold, the rail settled at 0.65 V with
100 uA and at 0.70 V with 1 mA forced after the firing pulse, with the
clamp still on (holding testbench, schematic).

Cause
-----

At a 0.65 V rail the Schmitt stage's NMOS stack cannot pull STAGE1 down,
and the charge left on STAGE1 from the firing pulse kept the driver on.

Fix
---

A 2 Mohm leak from STAGE1 to VSS lets it fall within about a
microsecond, and the holding rails at slow_cold became 4.86 V to 3.87 V
from 100 uA to 1 A. A 10 Mohm leak worked as well, but its larger body
capacitance slowed the driver and raised the first zap peak.
