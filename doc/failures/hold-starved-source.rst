Starved hold source
===================

On the start-up testbench the rail overshoots to about 9.4 V at tt before
it settles at the hold level of 4.215 V, the slow_hot run stops with a
time step too small, and the gate release with 1 A forced ends at 5.49 V
(startup and hold_loop testbenches, schematic). This failure is not
mended yet.

Cause
-----

The output transconductor runs from a 0.1 uA tail until the gate passes
about 0.5 V, where the gate-keyed boost starts. Below that it can source
only about 1 uA into the gate, far too little to turn the clamp on while
the rail rises at several volts a microsecond.

Fix
---

Open. Scratch runs that boost the tail from the source side, or release
the sink sooner, fixed the overshoot but broke the ramp and bounce rows.
The rows it touches are listed in signoff/pending.
