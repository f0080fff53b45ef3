Release held by the flag inverters on the drawn hold cell
==========================================================

After the 100 mA limited step the extracted cells held the clamp on at
slow_cold (1e5 uA, `make extracted`) and drew 162 uA at tt one
microsecond after the step, against 20 uA (step bench, extracted
layout, signoff sim of the extracted configuration). The schematic read
14.7 uA at tt.

Cause
-----

At the collapsed rail of 0.89 V the two inverters between HOLD and UV
run in weak inversion at nanoamperes. Their nodes keep the charge that
the 20 ns step coupled onto them. The drawn cell couples HOLDN to 0.38 V
where the schematic gave 0.64 V, and HOLDN then needed about 500 ns to
rise. UV stayed low, so the release sink stayed off until the rail came
back. The schematic met the row only because its coupled charge happened
to fall on the right side.

Fix
---

Two 2 Mohm rhigh resistors in the hold block, HOLDN to VDD (XRhn) and
HOLDB to VSS (XRhb). With no bias they pull both nodes to the state
below the trip, as Rhf does for HOLD. Above the trip the inverters hold
them against the resistors, at about 2 uA each. The step then reads
14.2 uA at tt, 25.9 uA at slow_cold, 26.8 uA at slow_hot and 17.0 uA at
fast_hot on the extracted cells (signoff sim of the extracted
configuration, step bench), close to the schematic's 14.7, 17.3, 28.3
and 17.8 uA. The row is still missed at both slow corners, which
release-bias describes.
