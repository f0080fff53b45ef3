Clamp gate resistance
=====================

A clamp instance of 1000 um drawn as 100 fingers of 10 um would carry a
gate resistance of about 3.5 kohm, read from the kit's model card, which
slows the gate drive of the trigger.

Cause
-----

The model card sets a gate resistance (``rgo``) of 35 ohm for each finger.

Fix
---

Each clamp instance has 20 fingers of 50 um. The on-state drop at 1.33 A
is the same at slow_hot (clamp_iv block testbench), and the gate
resistance falls to about 700 ohm an instance.
