Clamp gate resistance
=====================

A clamp instance of 1000 um drawn as 100 fingers of 10 um showed a gate
resistance of 3.5 kohm in the kit model (clamp_iv block testbench).

Cause
-----

The model adds 35 ohm (``rgo``) for every finger, in series.

Fix
---

Each clamp instance has 20 fingers of 50 um. The on-state drop is the
same, and the gate resistance falls to 700 ohm an instance.
