=====================================
nicrail behavioural model: HBM sweeps
=====================================

1. HBM zaps over every pin pair
===============================

Every figure in this section comes from the behavioural model,
model/nicrail.va (sha256 a77c77257b55), model/nicrail_model.sp (sha256
4ea5c3927e74), with the parameter file ``model/defaults.inc`` (sha256
d5084d26477e), unless it is named as extracted. The run that wrote this
section was made at revision 338f9df by

    make sweeps MODEL_PARAMS=model/defaults.inc

which runs

    build/venv/bin/python model/sweeps.py model/defaults.inc --osdi build/model/nicrail.osdi --out build/model/sweeps --doc doc/sweeps.rst

1.1 Runs
--------

Each run is one HBM zap: the JS-001 source of benches/hbm.inc (100 pF
charged to the zap voltage, 1500 ohm, 4.0 uH, started with uic) at 0.5, 1,
2, 3 and 4 kV, positive and negative, over the six pin pairs of PAD0,
PAD1, VDD and VSS, 60 runs. The zap enters the zapped pin through a
current meter, the grounded pin returns to the zapper through 1 mohm, and
the two other pins float through 1 Gohm. The fixture is that of
benches/zap_model.sp: 100 pF of core decoupling from VDD to VSS and 2.0 pF
from each pad to VSS. Each run is a 2 us transient with a 2 ns largest
step (reltol 1e-4, gear), in a folder of its own under build/model/sweeps/
with its deck, log and waveform; results.csv there holds every figure.

The figures are taken at the simulator's own time points over the whole 2
us:

- Pin peak: the zapped pin against the grounded pin, at its extreme in the
  zap's direction (the largest value of a positive zap, the most negative
  value of a negative one).
- Rail: VDD to VSS at its largest magnitude, with its sign.
- PAD0, PAD1: each pad against VSS at its largest magnitude, with its
  sign. The zapped or grounded pad is one of them.
- Current: the zap current into the zapped pin at its largest magnitude,
  with its sign.

1.2 Results
-----------

60 of the 60 runs were measured and 0 failed; a failed row has no figures,
and section 1.4 gives its reason. Voltages are in volts and currents in
amperes, all from the model with ``model/defaults.inc``.

1.2.1 PAD0 zapped, VSS grounded
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=======  ============  ========  ========  ========  ===========  ======
Zap      Pin peak (V)  Rail (V)  PAD0 (V)  PAD1 (V)  Current (A)  Status
=======  ============  ========  ========  ========  ===========  ======
+0.5 kV  +5.19         +4.35     +5.19     +0.39     +0.314       ok
+1 kV    +5.22         +4.34     +5.22     +0.39     +0.630       ok
+2 kV    +5.83         +4.33     +5.83     +0.39     +1.262       ok
+3 kV    +7.55         +4.33     +7.55     +0.39     +1.895       ok
+4 kV    +9.25         +4.32     +9.25     +0.39     +2.528       ok
-0.5 kV  -1.12         -0.04     -1.12     -0.00     -0.316       ok
-1 kV    -1.39         -0.03     -1.39     -0.00     -0.632       ok
-2 kV    -1.90         -0.03     -1.90     -0.00     -1.265       ok
-3 kV    -2.41         -0.03     -2.41     -0.00     -1.898       ok
-4 kV    -2.92         -0.03     -2.92     -0.00     -2.531       ok
=======  ============  ========  ========  ========  ===========  ======

1.2.2 PAD1 zapped, VSS grounded
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=======  ============  ========  ========  ========  ===========  ======
Zap      Pin peak (V)  Rail (V)  PAD0 (V)  PAD1 (V)  Current (A)  Status
=======  ============  ========  ========  ========  ===========  ======
+0.5 kV  +5.19         +4.35     +0.39     +5.19     +0.314       ok
+1 kV    +5.22         +4.34     +0.39     +5.22     +0.630       ok
+2 kV    +5.83         +4.33     +0.39     +5.83     +1.262       ok
+3 kV    +7.55         +4.33     +0.39     +7.55     +1.895       ok
+4 kV    +9.25         +4.32     +0.39     +9.25     +2.528       ok
-0.5 kV  -1.12         -0.04     -0.00     -1.12     -0.316       ok
-1 kV    -1.39         -0.03     -0.00     -1.39     -0.632       ok
-2 kV    -1.90         -0.03     -0.00     -1.90     -1.265       ok
-3 kV    -2.41         -0.03     -0.00     -2.41     -1.898       ok
-4 kV    -2.92         -0.03     -0.00     -2.92     -2.531       ok
=======  ============  ========  ========  ========  ===========  ======

1.2.3 PAD0 zapped, VDD grounded
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=======  ============  ========  ========  ========  ===========  ======
Zap      Pin peak (V)  Rail (V)  PAD0 (V)  PAD1 (V)  Current (A)  Status
=======  ============  ========  ========  ========  ===========  ======
+0.5 kV  +1.56         -0.12     +1.44     -0.01     +0.316       ok
+1 kV    +2.21         -0.17     +2.04     -0.02     +0.632       ok
+2 kV    +3.50         -0.27     +3.23     -0.02     +1.264       ok
+3 kV    +4.78         -0.37     +4.41     -0.03     +1.896       ok
+4 kV    +6.07         -0.47     +5.60     -0.04     +2.528       ok
-0.5 kV  -5.12         +4.35     -1.12     +0.39     -0.315       ok
-1 kV    -5.14         +4.34     -1.39     +0.39     -0.631       ok
-2 kV    -5.18         +4.33     -1.90     +0.39     -1.263       ok
-3 kV    -5.21         +4.33     -2.41     +0.39     -1.897       ok
-4 kV    -6.11         +4.32     -2.92     +0.39     -2.530       ok
=======  ============  ========  ========  ========  ===========  ======

1.2.4 PAD1 zapped, VDD grounded
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=======  ============  ========  ========  ========  ===========  ======
Zap      Pin peak (V)  Rail (V)  PAD0 (V)  PAD1 (V)  Current (A)  Status
=======  ============  ========  ========  ========  ===========  ======
+0.5 kV  +1.56         -0.12     -0.01     +1.44     +0.316       ok
+1 kV    +2.21         -0.17     -0.02     +2.04     +0.632       ok
+2 kV    +3.50         -0.27     -0.02     +3.23     +1.264       ok
+3 kV    +4.78         -0.37     -0.03     +4.41     +1.896       ok
+4 kV    +6.07         -0.47     -0.04     +5.60     +2.528       ok
-0.5 kV  -5.12         +4.35     +0.39     -1.12     -0.315       ok
-1 kV    -5.14         +4.34     +0.39     -1.39     -0.631       ok
-2 kV    -5.18         +4.33     +0.39     -1.90     -1.263       ok
-3 kV    -5.21         +4.33     +0.39     -2.41     -1.897       ok
-4 kV    -6.11         +4.32     +0.39     -2.92     -2.530       ok
=======  ============  ========  ========  ========  ===========  ======

1.2.5 PAD0 zapped, PAD1 grounded
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=======  ============  ========  ========  ========  ===========  ======
Zap      Pin peak (V)  Rail (V)  PAD0 (V)  PAD1 (V)  Current (A)  Status
=======  ============  ========  ========  ========  ===========  ======
+0.5 kV  +5.96         +4.35     +5.19     -1.12     +0.314       ok
+1 kV    +6.02         +4.34     +5.22     -1.38     +0.629       ok
+2 kV    +7.72         +4.33     +5.82     -1.90     +1.261       ok
+3 kV    +9.95         +4.33     +7.55     -2.41     +1.894       ok
+4 kV    +12.15        +4.32     +9.25     -2.91     +2.526       ok
-0.5 kV  -5.96         +4.35     -1.12     +5.19     -0.314       ok
-1 kV    -6.02         +4.34     -1.38     +5.22     -0.630       ok
-2 kV    -7.71         +4.33     -1.90     +5.82     -1.261       ok
-3 kV    -9.95         +4.33     -2.41     +7.55     -1.894       ok
-4 kV    -12.15        +4.32     -2.91     +9.25     -2.526       ok
=======  ============  ========  ========  ========  ===========  ======

1.2.6 VDD zapped, VSS grounded
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=======  ============  ========  ========  ========  ===========  ======
Zap      Pin peak (V)  Rail (V)  PAD0 (V)  PAD1 (V)  Current (A)  Status
=======  ============  ========  ========  ========  ===========  ======
+0.5 kV  +4.35         +4.35     +0.39     +0.39     +0.316       ok
+1 kV    +4.34         +4.34     +0.39     +0.39     +0.632       ok
+2 kV    +4.33         +4.33     +0.39     +0.39     +1.265       ok
+3 kV    +4.33         +4.33     +0.39     +0.39     +1.897       ok
+4 kV    +4.32         +4.32     +0.39     +0.39     +2.531       ok
-0.5 kV  -1.13         -1.13     -0.46     -0.46     -0.316       ok
-1 kV    -1.39         -1.39     -0.66     -0.66     -0.632       ok
-2 kV    -1.82         -1.82     -0.85     -0.85     -1.265       ok
-3 kV    -2.17         -2.17     -0.97     -0.97     -1.898       ok
-4 kV    -2.50         -2.50     -1.07     -1.07     -2.531       ok
=======  ============  ========  ========  ========  ===========  ======

1.3 PAD0 to PAD1
----------------

A zap from PAD0 to PAD1 passes both steering junctions and the rail: for a
positive zap PAD0's junction to VDD, the clamp from VDD to VSS and PAD1's
junction from VSS, and the other two junctions for a negative one. The
plan puts this path at about 7 V in all. No row of the specification
limits it, and the datasheet states the model's figure, the pin peak of
table 1.2.5: +7.72 V at +2 kV, +12.15 V at +4 kV, -7.71 V at -2 kV and
-12.15 V at -4 kV (model, ``model/defaults.inc``).

1.4 Failures
------------

None: every run finished and was measured.
