Starved hold source
===================

On the start-up testbench the rail overshoots to 8.5 to 9.6 V before it
settles at the hold level of 4.17 to 4.22 V, and the gate release with 1 A
forced ends at 5.49 V at tt (startup and hold_loop testbenches,
schematic).

Cause
-----

The output transconductor runs from a 0.1 uA tail until the gate passes
about 0.5 V, where the gate-keyed boost starts. Below that it can source
only about 1 uA into the gate, far too little to turn the clamp on while
the rail rises at several volts a microsecond.

Fix
---

Four attempts on scratch copies of the schematic did not reach 5.0 V:

1. A source-side bias boost, a mirror of the source current back into the
   tail line: start-up peak 7.1 V at tt, but the margin at 100 mA fell to
   19 deg and the limited step stayed at 86 uA.
2. A sooner release of the sink, with a stronger source-side pull-down on
   UV and a smaller UV capacitor: start-up peak 4.8 V at tt and 5.4 V at
   slow_cold, but the clamp stayed on after the 3.6 V ramp and the bounce.
3. A boost switched by UV: the start-up stuck at 1.2 V and the bounce
   left 107 uA.
4. Four times the standby bias of the whole detector: start-up peak 5.8
   to 7.6 V and standby 2.68 uA at tt.

The long PMOS that set the standby bias was then replaced by a 13.6 Mohm
rhigh resistor, whose current cannot fall while the rail moves, and a
3.3 pF MIM from VDD to the bias node adds C dV/dt to the tails while the
rail rises. The start-up peak is 4.43 to 4.97 V over the four corners
(startup testbench, schematic).
