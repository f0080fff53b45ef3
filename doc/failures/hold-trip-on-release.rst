Hold-phase overshoot and a trip that moved with the bias
========================================================

On the extracted cells at revision 3d8f553 the positive 2 kV zap at
slow_cold peaked at 4.94 V on the rail and 5.89 V on the pad, both in the
hold phase, and 30 mismatch samples there spread from 4.87 to 4.99 V
(sigma 34 mV). At tt the loop then fell from 4.58 to 3.95 V before it
settled near 4.25 V. The step testbench drew 26 uA one microsecond after
the 100 mA limited step at slow_hot, and the rail after a fired clamp fell
as the forced current rose (the note on the holding slope).

Cause
-----

Scratch runs of the hold block with the clamp, its rail stiff and ramped
from 1.4 or 3.0 V to 4.6 V at 10 V/us, and probed reruns of the zap and
step testbenches found five errors of the detector on a fast rail. Their
signs differ, and the old sizes balanced them at the zap's slow_cold point
only.

.. list-table:: Errors on a 10 V/us rail climb (schematic unless named)
   :header-rows: 1
   :widths: 30 14 56

   * - Error
     - Reads
     - Size and source
   * - Fast ratio of the trip divider
     - low
     - 0.24 against a loaded DC ratio at the trip of 0.27 cold and 0.25
       hot. The branch load is PTAT, so no capacitor ratio matches both.
   * - Input pair gate charge
     - high
     - The bodies of M1 and M2 on VDD and their sources on S1, which rises
       with the boosted tail, inject about 0.25 uA into A and B. A sees
       122 kohm and B 249 kohm, so B rises twice as far. From 3.0 V the
       inputs crossed at a 3.33 V rail against 4.15 V static.
   * - Trip branches from a discharged state
     - low, cold
     - From a 1.4 V start the branches lag by 0.45 V at slow_cold and
       by under 0.1 V at slow_hot, because the emitters turn on late.
   * - Release flag
     - low
     - P3 has to fall about 1 V, so HOLD rises 25 to 45 ns after the
       inputs cross (note on the detector settling).
   * - Sink resistor against the boost
     - high, while boosted
     - XR4 degenerated the sink mirror only. With the tails boosted the
       loop settled with up to 80% of the tail on the sink side, that is
       with the inputs 8 to 10 mV below their balance, about 0.3 V of rail.

The last error is the one that stopped every earlier cure. With the
divider at its DC ratio, the step's release read its trip near 3.5 V at
slow_hot, and the boosted loop then held the rail at 3.6 V with the clamp
carrying 30 to 100 mA for microseconds. The same error made the tt zap
fall to 3.95 V after its peak, and gave the holding slope.

Fix
---

The loop now settles where the two halves of the output tail are equal at
any bias, and the fast ratio sits at the cold end of the DC ratio.

.. list-table:: Changes in the hold block
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Change
   * - XR4
     - Removed. The sink mirror Mn4o is switched by HOLDB (Msw), so it
       acts only while the flag is up and cannot add to the release
       sink, which was the runaway that XR4 had capped.
   * - Mse
     - New. The source Mp3o acts only while UV is low, so it does not
       fight the release sink.
   * - Mhs2, Mhsw
     - New. HOLD rises at 5/8 of the sink side and falls at 1/8, so a
       short misreading at the end of a fast climb does not raise it.
   * - XCtop
     - 1.8 to 2.2 pF, a fast ratio of 0.28.
   * - XCb, Mnc, Mnco, XRnc
     - The rail-slope boost charges a node of its own, 0.66 pF into a 1:5
       mirror with a 2 Mohm leak, in place of 3.3 pF on the standby node,
       whose charge kept the tails high after the rail stopped.
   * - XRsh
     - 405 to 425 um, which lowers the trip by about 0.1 V and keeps the
       cell's own trip row under 4.6 V at slow_hot.

Attempts
--------

Each attempt was a scratch copy of the hold block, run through
``signoff sim signoff/nicrail.toml BENCH --corner C --schematic --samples 0``
for the zap and step testbenches at the four corners, and on the extracted
cells where named. Figures are the hold-phase rail peak at slow_cold (V)
and the worst step_release figure (uA, at slow_hot unless named).

.. list-table:: Attempts on the trip and the loop balance
   :header-rows: 1
   :widths: 6 44 14 14 22

   * - No.
     - Change from revision 3d8f553
     - Zap peak
     - Step
     - Result
   * - 1
     - XCtop 2.3 pF, fast ratio 0.29
     - 3.98, 4.42 extracted
     - clamp held at 100 mA; 88 at tt
     - rejected, step
   * - 2
     - 1, with the input pair's bodies on S1
     - 4.82
     - clamp held
     - rejected
   * - 3
     - 1, with 100 kohm in the source path to match XR4
     - 4.97
     - 32.5
     - rejected, zap and settling (203 ns)
   * - 4
     - 2, with the rail-slope boost on the output tail alone
     - 5.90
     - 16.8
     - rejected, zap (flag too slow)
   * - 5
     - release limit 6.5 kohm, 5.4 V/us
     - 4.45, 4.76 extracted
     - 60
     - rejected, step
   * - 6
     - 1, XR4 removed and the output tail capped by a source resistor
     - 4.20 to 4.64
     - 30 to 59
     - rejected, settling 110 to 170 ns
   * - 7
     - XR4 replaced by Msw, fast ratio 0.26 to 0.29
     - 4.29, 4.63 extracted
     - 34 to 101
     - rejected, step at slow_hot
   * - 8
     - 7 with Mse, the hysteresis and the boost on its own node, fast
       ratio 0.28
     - 4.31, 4.66 extracted
     - 12.0, 12.3 extracted
     - kept
   * - 9
     - 8 at fast ratios 0.29 and 0.30
     - 4.55 and 4.47 extracted
     - 12 to 102 and 12 to 2212 over 30 samples, extracted
     - rejected, step across mismatch

Attempt 8 at a fast ratio of 0.28 holds the step to 9.0 to 12.9 uA over 30
mismatch samples at slow_hot on the extracted cells. A faster preamplifier
(cross-coupled loads at 0.6 and 0.7 of the diode, or 200 to 500 kohm from
D1 to D2) and the input pair's bodies on S1 at fast ratios from 0.28 to
0.33 were run on the schematic as well. Each moved the slow_cold peak and
the slow_hot step in opposite directions, as in attempt 9.

Status
------

In ``signoff run signoff/nicrail.toml`` on the extracted cells at
revision 7b20db4 the hold-phase peak reads 4.34 to 4.66 V over the
corners, missed at slow_cold only, with 4.60 to 4.74 V over the 30
slow_cold samples (mean 4.66 V, sigma 40 mV). The ring reads 0.012 V or
less, step_release 16.3 uA or less, and every row met before is still
met. In a probed rerun of that zap the trip inputs cross at a rail near
4.03 V, against a 1 mA hold level of 4.06 V, and HOLD rises about 80 ns
later near 4.5 V, so the flag's delay now sets the peak. zap_hold_peak
stays listed with this figure.

After the peak the rail sags under its hold level while the discharge
dies out: 3.60 V at tt by 2.2 us and 3.75 V at slow_cold by 3 us (zap
testbench, extracted layout). A probed rerun at tt shows the inputs 6 to
12 mV below their balance from 1 us on, so the detector reads correctly.
At standby bias the proportional sink lowers the gate at about 0.2 V/us,
and HOLD falls to hand the gate to the release sink only near 2.1 us,
when the source side is under 1/8 of the sink side. The ring row does not
count this, because the rail does not rise again. It is listed.
