Hold detector gain
==================

The bipolar trip branches gave only about 18 mV between A and B for each
volt of rail (hold_loop block testbench, tt), too little for the output
transconductor to reach its sink limit near the trip.

Cause
-----

The branch nodes sit a few tens of millivolts apart over the whole rail
range, because both branches share the divider node X.

Fix
---

A preamplifier with cross-coupled loads, which cancel three quarters of
the diode conductance, gives a gain near 6 ahead of the transconductor.
