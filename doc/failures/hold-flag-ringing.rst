Hold loop ringing at 1 mA
=========================

At fast_hot and 1 mA the loop gain dipped to -9.8 dB near 1 MHz and
crossed 0 dB with 11 deg of margin (stability testbench, schematic), and
a 10% current step rang at 0.6 MHz with little decay (scratch run).

Cause
-----

At balance the release flag carried only twice the source side into
5 Mohm and sat near its threshold, so the release sink stayed partly on
and formed a second loop through the slow flag node.

Fix
---

The flag copies four times the source side, so it is firmly high at
balance. The margin at 1 mA is then 104 to 106 deg at every corner and
the step response settles without ringing.
