Release flag after a VSS bounce
===============================

After the 2 V, 2 ns VSS bounce the supply drew 70 to 95 uA at tt and
slow_cold one microsecond later, with the clamp gate at 0 (bounce
testbench, schematic). Later versions drew up to 250 uA.

Cause
-----

The bounce left the preamplifier steered the wrong way for about 2 us,
because its cross-coupled loads give it some hysteresis at standby bias,
and it coupled GATE into the source reference P3. The release flag then
sat halfway, which drew shoot-through in the UV stage, or went high, so
that the source side lifted the gate against a released sink.

Fix
---

P3 has 0.3 pF of MIM to VDD, which cuts the coupling from GATE, and the
flag is squared by two long inverters before the UV stage. The bounce
testbench then gave 1.5 to 7.9 uA at every corner (scratch runs).
Halving the cross-coupled loads took away the gain that the flag needs,
and was not kept (step 200 uA to 75 mA, scratch run).
