Detector settling from standby bias
===================================

For a rail step from 3.3 to 4.5 V with the hold block at standby bias,
the release flag rises 35.7 to 57.4 ns later, against 30 ns, slowest at
slow_hot (hold_settle bench, CI run of the macro configuration,
schematic).

Cause
-----

Near the trip the delta-Vbe detector turns 1 V on the rail into only
about 39 mV between A and B: the divider takes 1/3.44 of it, and the
2 Mohm feeds pass only R1 over R2 of the rest. At 0.2 uA of standby
bias the preamplifier and the flag then slew slowly. At slow_hot the
flag threshold, a ratio of the source and sink currents, needs the most
input, because the subthreshold slope is widest when hot.

Fix
---

Open; no change aimed at this row has been tried yet. Changes made for
other rows moved it: the trip divider at its full DC ratio gave 47.6 to
49.4 ns at slow_hot, a 1 Mohm flag pull-down 49.5 ns, and a flag against
the whole sink side 53.8 ns (scratch runs of the hold_settle bench). A
larger standby tail, or branch feeds of higher gain, are the candidates.
