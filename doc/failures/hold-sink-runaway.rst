Release runaway through the boosted sink
========================================

With the rail-slope bias boost in place, the positive 2 kV zap at tt
released at an accelerating rate and reached 6.8 V on the rail and
7.9 V on the pad (zap testbench, scratch run).

Cause
-----

Below the trip the whole tail current goes to the sink side, and the
10x sink mirror added to the release sink. A faster rail gave a larger
boost, a larger sink current and a faster rail.

Fix
---

The sink mirror has a 10 kohm source resistor, which caps it near 70 uA.
The release slope is then set by the release sink alone, 8 to 10 V/us.
