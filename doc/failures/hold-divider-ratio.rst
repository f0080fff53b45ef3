Hold-phase peak on the extracted cells at slow_cold
===================================================

With the four leaf cells extracted, the positive 2 kV zap at slow_cold
peaked at 5.09 V on the rail and 6.04 V on the pad, over the 5.0 V and
6.0 V limits (zap bench through the macro configuration with its layout
keys). The first-phase peak was 2.28 V: all of the excess came in the
hold phase, while the release drove the rail up at about 9 V/us with
11 to 16 mA still flowing.

Cause
-----

The trip divider was fast by capacitors at a ratio of 0.21, against 0.29
at DC. With its 3 us time constant, X followed the capacitive ratio on
the release, so the trip moved up by about a third and the rail ran well
past the hold level before the flag rose. The extracted wiring added
about 0.2 V more at slow_cold.

Fix
---

XCtop goes from 1.5 to 1.8 pF, a fast ratio of 0.25. The full DC ratio
(2.3 pF and up) cut the peak further, but the release after the 3.6 V
step then passed through the trip with the bias boosted and held the
clamp on at 100 mA (step bench, every corner but slow_cold). The flag
now needs half of the sink side against it, not a quarter, and the
preamplifier's cross-coupled loads are 0.8 of the diode, not 0.75, which
brought the step at slow_hot back from 48 to 29 uA. Extracted zap at
slow_cold after the change: 4.74 V rail and 5.70 V pad, 4.69 to 4.80 V
over its 30 mismatch samples.
