=====================================
nicrail behavioural model: HBM sweeps
=====================================

1. HBM zaps over every pin pair
===============================

Every figure in this section comes from the behavioural model,
model/nicrail.va (sha256 7cf1b1442b1b), model/nicrail_model.sp (sha256
13584c8bed29), with the parameter file ``model/defaults.inc`` (sha256
97e70caf7ba0), unless it is named as extracted. The run that wrote this
section was made at revision 1d289d7 by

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
+0.5 kV  +5.17         +4.36     +5.17     +0.39     +0.314       ok
+1 kV    +5.18         +4.34     +5.18     +0.39     +0.630       ok
+2 kV    +5.78         +4.31     +5.78     +0.39     +1.260       ok
+3 kV    +7.50         +4.28     +7.50     +0.39     +1.888       ok
+4 kV    +9.19         +4.25     +9.19     +0.39     +2.520       ok
-0.5 kV  -1.12         -0.69     -1.12     -0.13     -0.316       ok
-1 kV    -1.39         -0.69     -1.39     -0.13     -0.632       ok
-2 kV    -1.90         -0.69     -1.90     -0.13     -1.265       ok
-3 kV    -2.41         -0.69     -2.41     -0.13     -1.897       ok
-4 kV    -2.92         -0.69     -2.92     -0.13     -2.531       ok
=======  ============  ========  ========  ========  ===========  ======

1.2.2 PAD1 zapped, VSS grounded
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=======  ============  ========  ========  ========  ===========  ======
Zap      Pin peak (V)  Rail (V)  PAD0 (V)  PAD1 (V)  Current (A)  Status
=======  ============  ========  ========  ========  ===========  ======
+0.5 kV  +5.17         +4.36     +0.39     +5.17     +0.314       ok
+1 kV    +5.18         +4.34     +0.39     +5.18     +0.630       ok
+2 kV    +5.78         +4.31     +0.39     +5.78     +1.260       ok
+3 kV    +7.50         +4.28     +0.39     +7.50     +1.888       ok
+4 kV    +9.19         +4.25     +0.39     +9.19     +2.520       ok
-0.5 kV  -1.12         -0.69     -0.13     -1.12     -0.316       ok
-1 kV    -1.39         -0.69     -0.13     -1.39     -0.632       ok
-2 kV    -1.90         -0.69     -0.13     -1.90     -1.265       ok
-3 kV    -2.41         -0.69     -0.13     -2.41     -1.897       ok
-4 kV    -2.92         -0.69     -0.13     -2.92     -2.531       ok
=======  ============  ========  ========  ========  ===========  ======

1.2.3 PAD0 zapped, VDD grounded
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=======  ============  ========  ========  ========  ===========  ======
Zap      Pin peak (V)  Rail (V)  PAD0 (V)  PAD1 (V)  Current (A)  Status
=======  ============  ========  ========  ========  ===========  ======
+0.5 kV  +1.56         -0.69     +1.43     -0.13     +0.315       ok
+1 kV    +2.21         -0.69     +2.02     -0.13     +0.630       ok
+2 kV    +3.50         -0.69     +3.21     -0.13     +1.263       ok
+3 kV    +4.78         -0.69     +4.40     -0.13     +1.896       ok
+4 kV    +6.07         -0.69     +5.58     -0.13     +2.527       ok
-0.5 kV  -5.10         +4.36     -1.12     +0.39     -0.315       ok
-1 kV    -5.11         +4.34     -1.38     +0.39     -0.630       ok
-2 kV    -5.12         +4.31     -1.90     +0.39     -1.261       ok
-3 kV    -5.15         +4.28     -2.41     +0.39     -1.890       ok
-4 kV    -6.06         +4.25     -2.91     +0.39     -2.521       ok
=======  ============  ========  ========  ========  ===========  ======

1.2.4 PAD1 zapped, VDD grounded
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=======  ============  ========  ========  ========  ===========  ======
Zap      Pin peak (V)  Rail (V)  PAD0 (V)  PAD1 (V)  Current (A)  Status
=======  ============  ========  ========  ========  ===========  ======
+0.5 kV  +1.56         -0.69     -0.13     +1.43     +0.315       ok
+1 kV    +2.21         -0.69     -0.13     +2.02     +0.630       ok
+2 kV    +3.50         -0.69     -0.13     +3.21     +1.263       ok
+3 kV    +4.78         -0.69     -0.13     +4.40     +1.896       ok
+4 kV    +6.07         -0.69     -0.13     +5.58     +2.527       ok
-0.5 kV  -5.10         +4.36     +0.39     -1.12     -0.315       ok
-1 kV    -5.11         +4.34     +0.39     -1.38     -0.630       ok
-2 kV    -5.12         +4.31     +0.39     -1.90     -1.261       ok
-3 kV    -5.15         +4.28     +0.39     -2.41     -1.890       ok
-4 kV    -6.06         +4.25     +0.39     -2.91     -2.521       ok
=======  ============  ========  ========  ========  ===========  ======

1.2.5 PAD0 zapped, PAD1 grounded
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=======  ============  ========  ========  ========  ===========  ======
Zap      Pin peak (V)  Rail (V)  PAD0 (V)  PAD1 (V)  Current (A)  Status
=======  ============  ========  ========  ========  ===========  ======
+0.5 kV  +5.91         +4.36     +5.17     -1.12     +0.313       ok
+1 kV    +5.96         +4.34     +5.18     -1.38     +0.629       ok
+2 kV    +7.67         +4.31     +5.78     -1.90     +1.259       ok
+3 kV    +9.89         +4.28     +7.49     -2.40     +1.887       ok
+4 kV    +12.09        +4.25     +9.19     -2.91     +2.518       ok
-0.5 kV  -5.91         +4.36     -1.12     +5.17     -0.313       ok
-1 kV    -5.96         +4.34     -1.38     +5.18     -0.629       ok
-2 kV    -7.67         +4.31     -1.90     +5.78     -1.259       ok
-3 kV    -9.90         +4.28     -2.40     +7.49     -1.887       ok
-4 kV    -12.09        +4.25     -2.91     +9.19     -2.518       ok
=======  ============  ========  ========  ========  ===========  ======

1.2.6 VDD zapped, VSS grounded
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=======  ============  ========  ========  ========  ===========  ======
Zap      Pin peak (V)  Rail (V)  PAD0 (V)  PAD1 (V)  Current (A)  Status
=======  ============  ========  ========  ========  ===========  ======
+0.5 kV  +4.36         +4.36     +0.39     +0.39     +0.315       ok
+1 kV    +4.34         +4.34     +0.39     +0.39     +0.631       ok
+2 kV    +4.31         +4.31     +0.39     +0.39     +1.262       ok
+3 kV    +4.28         +4.28     +0.39     +0.39     +1.891       ok
+4 kV    +4.25         +4.25     +0.39     +0.39     +2.524       ok
-0.5 kV  -1.13         -1.13     -0.46     -0.46     -0.316       ok
-1 kV    -1.39         -1.39     -0.66     -0.66     -0.633       ok
-2 kV    -1.82         -1.82     -0.85     -0.85     -1.264       ok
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
table 1.2.5: +7.67 V at +2 kV, +12.09 V at +4 kV, -7.67 V at -2 kV and
-12.09 V at -4 kV (model, ``model/defaults.inc``).

1.4 Failures
------------

None: every run finished and was measured.
