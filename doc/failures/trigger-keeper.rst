Trigger keeper at a cold start
==============================

A keeper transistor that holds the detector node up after time-out was
found to start switched on from a cold start, where it fights the first
firing (trigger_ontime block testbench, scratch runs).

Cause
-----

With every node at zero, the keeper's gate sits at the rail's level as
the rail rises, so it conducts before the inverter chain has decided.

Fix
---

The keeper was replaced by the Schmitt input stage. With the detector
node at 0 V its only stable state has the driver on, and its hysteresis
does the keeper's work after time-out.
