Release current at the slow corners
===================================

One microsecond after the 0 to 3.6 V step from the 100 mA limited
supply, the supply still drew 27 uA at slow_hot (28.4 uA since the
divider change and the gate bleed), against the 20 uA limit for the
clamp current, while the clamp gate is already at 0.02 V (step
testbench, schematic). On the extracted cells slow_cold misses too,
with 25.6 uA. The other corners meet the limit.

Cause
-----

The release climbs at 8 to 10 V/us, and the rail-slope boost capacitor
pumps the bias node well above its standby level. The node then empties
only through its subthreshold diode, so the tails and mirrors of the
hold block carry tens of microamperes for about a microsecond after the
rail stops. The figure is the whole supply current, which bounds the
clamp current from above.

Fix
---

The attempts, the first four on scratch copies of the schematic:

1. The release limit resistor at 6, 5, 4.3 and 4.0 kohm, which leaves the
   bias more time to settle: with 4.3 kohm and a 2.2 pF boost the step
   met its limit at every corner (19.6 uA at slow_hot), but that version
   drew up to 94 uA after the VSS bounce. Once P3 was held against the
   bounce, the zap and the start-up needed the 3.3 pF boost, and the step
   at slow_hot rose to 23 to 27 uA.
2. A release flag compared against the sink side: 25 uA at slow_hot, and
   the zap rail rose to 5.03 V at tt.
3. The boost moved to its own node, emptied by 50 kohm and acting only
   above about 3.6 V/us: the step became worse (101 uA) and the start-up
   peak rose to 5.5 to 6.7 V.

4. With the trip divider brought near its DC ratio (see the note on the
   hold-phase peak on the extracted cells), a quarter of the sink side
   against the flag let the release flag rise at 3.6 V while the bias was
   boosted: 3.1 mA at slow_hot with 1.8 pF. Half of the sink side and
   cross-coupled loads at 0.8 of the diode gave 28.7 uA at slow_hot, the
   figure now listed; a degenerated bias mirror (20 kohm) gave 24 uA but
   raised the zap rail to 4.88 V at slow_cold on the schematic.

5. On the extracted cells the flag inverters held the release off for
   about 600 ns at the collapsed rail (see the note on the flag inverters
   of the drawn hold cell). Their 2 Mohm pulls brought the drawn cells to
   14.1 uA at tt, 25.6 uA at slow_cold, 26.1 uA at slow_hot and 16.8 uA
   at fast_hot (signoff run of the macro configuration, extracted
   layout). At slow_cold the rail there recovers near 700 ns, and the
   supply still draws 28.8 uA at 1 us with the clamp gate at 0.04 V and
   the bias node at 1.1 V against 0.77 V at rest (step testbench probe,
   extracted layout).


6. The rail-slope boost now charges a node of its own, 0.66 pF into a
   1:5 mirror with a 2 Mohm leak, so its charge leaves the tails soon
   after the rail stops, and the source into GATE is off while the
   release sink is on (note on the hold-phase overshoot). The step then
   reads 4.1 to 16.3 uA at every corner (signoff run of the macro
   configuration at revision 7b20db4, extracted layout), and 9.0 to
   12.9 uA over 30 mismatch samples at slow_hot (step testbench,
   extracted layout). step_release is met, and its pending row was
   removed.
