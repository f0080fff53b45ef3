Sink held on above the hold level
=================================

With the divider tap T as the only release of UV, the positive 2 kV zap
at tt drove the rail to 8.1 V in the hold phase (zap testbench,
schematic).

Cause
-----

T lagged the rail, and the weak release transistor could not pull UV down
against its capacitor while the rail climbed, so Ms went on discharging
the gate above the hold level.

Fix
---

UV is now pulled down only through Muv and Muv2 in series, that is when
the rail is above about 2 V and the source side of the transconductor
conducts. T follows the rail through its own capacitors.

UV was later made the output of a logic stage driven by the release flag (see the note on the clamp held on at a collapsed rail).
