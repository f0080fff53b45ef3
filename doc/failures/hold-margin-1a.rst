Hold margin at 1 A
==================

With a 10 pF Miller capacitor the phase margin at 1 A DC clamp current was
36 deg at slow_hot and 60 deg at fast_hot, against the 60 deg limit
(stability testbench, schematic).

Cause
-----

The cause was not analysed beyond a sweep of the Miller capacitor. At
slow_hot the margin at 1 A rose from 36 deg at 10 pF to 83 deg at 16 pF
and 133 deg at 24 pF, so the compensation was too light for the highest
clamp current.

Fix
---

Cc was raised to 16 pF, which gives 83 deg at slow_hot and 95 deg at
fast_hot at 1 A, with 103 deg or more at 1 to 100 mA. 24 pF gave more
margin but left the clamp on after the limited supply step at slow_hot,
so 16 pF was kept. At tt no hold state is found at 1 A, which is listed.
