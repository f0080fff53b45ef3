==================================
nicrail behavioural model: TLP I-V
==================================

1. 100 ns transmission-line pulse I-V
=====================================

Every figure in this section comes from the behavioural model,
model/nicrail.va (sha256 7cf1b1442b1b), model/nicrail_model.sp (sha256
13584c8bed29), with the parameter file ``model/defaults.inc`` (sha256
97e70caf7ba0), unless it is named as extracted. The run that wrote this
section was made at revision 1d289d7 (work tree with uncommitted changes)
by

    make tlp MODEL_PARAMS=model/defaults.inc

which runs

    build/venv/bin/python model/tlp.py model/defaults.inc --osdi build/model/nicrail.osdi --out build/model/tlp --doc doc/tlp.rst --png doc/tlp.png --config signoff/nicrail.toml --ext-out build/model/tlp_ext_

The same run also simulates the five extracted points of section 1.4 with
signoff and draws the figure of section 1.5.

1.1 Pulse and fixture
---------------------

The pulse is a 50 ohm line charged to 50 times the level, drawn as a PWL
voltage source through a 50 ohm resistor, so the level is the pulse
current into a short and the pin pair takes less by its own voltage over
50 ohm. The source is 0 until 10 ns, rises linearly in 2 ns, stays at the
charge until 110 ns and falls linearly in 2 ns, 100 ns wide between its
50% points (11 and 111 ns). The levels are 0.1, 0.2, 0.3, 0.4, 0.5, 0.6,
0.8, 1, 1.25, 1.5, 1.75, 2, 2.25, 2.5, 2.75 and 3 A, 16 for each curve.
The pulse enters the driven pin through a current meter, the grounded pin
returns to the line through 1 mohm, and the two other pins float through 1
Gohm. The fixture is that of benches/zap_model.sp: 100 pF of core
decoupling and 2.0 pF from each pad to VSS, and no more decoupling, since
a TLP tester meets the part unpowered and off its board. Each run is a 150
ns transient from zero (uic) with a 0.5 ns largest step (reltol 1e-4,
gear), in a folder of its own under build/model/tlp/; curves.csv there
holds every point.

1.2 Averaging window
--------------------

Voltage and current are each averaged over 70 to 90% of the pulse,
measured from its 50% rising point: 81 to 101 ns. The voltage is the
driven pin against the grounded pin, the current the one into the driven
pin. The average is time-weighted over the simulator's own points,
interpolated at both ends of the window. Each model run also prints
ngspice's meas avg over the same window, as benches/tlp.sp does for the
extracted runs, and the two must agree within 0.2% or the run fails; meas
ends its average at the first time point at or after 101 ns, a fraction of
a nanosecond late. A point whose voltage or current lies against the pulse
fails too.

1.3 Curves
----------

160 of the 160 model runs were measured and 0 failed. Values are signed as
measured, in volts and amperes, from the model with
``model/defaults.inc``.

1.3.1 PAD0 to VSS, positive
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ======  ======  ======
Level (A)  V (V)   I (A)   Status
=========  ======  ======  ======
0.1        +1.928  +0.061  ok
0.2        +2.281  +0.154  ok
0.3        +2.597  +0.248  ok
0.4        +2.897  +0.342  ok
0.5        +3.189  +0.436  ok
0.6        +3.475  +0.530  ok
0.8        +4.034  +0.719  ok
1          +4.584  +0.908  ok
1.25       +5.262  +1.145  ok
1.5        +5.933  +1.381  ok
1.75       +6.598  +1.618  ok
2          +7.259  +1.855  ok
2.25       +7.916  +2.092  ok
2.5        +8.570  +2.329  ok
2.75       +9.220  +2.566  ok
3          +9.867  +2.803  ok
=========  ======  ======  ======

1.3.2 PAD0 to VSS, negative
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ======  ======  ======
Level (A)  V (V)   I (A)   Status
=========  ======  ======  ======
0.1        -0.899  -0.082  ok
0.2        -0.997  -0.180  ok
0.3        -1.086  -0.278  ok
0.4        -1.171  -0.377  ok
0.5        -1.255  -0.475  ok
0.6        -1.337  -0.573  ok
0.8        -1.500  -0.770  ok
1          -1.661  -0.967  ok
1.25       -1.861  -1.213  ok
1.5        -2.059  -1.459  ok
1.75       -2.257  -1.705  ok
2          -2.454  -1.951  ok
2.25       -2.651  -2.197  ok
2.5        -2.847  -2.443  ok
2.75       -3.043  -2.689  ok
3          -3.239  -2.935  ok
=========  ======  ======  ======

1.3.3 PAD0 to VDD, positive
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ======  ======  ======
Level (A)  V (V)   I (A)   Status
=========  ======  ======  ======
0.1        +1.053  +0.079  ok
0.2        +1.265  +0.175  ok
0.3        +1.468  +0.271  ok
0.4        +1.668  +0.367  ok
0.5        +1.865  +0.463  ok
0.6        +2.062  +0.559  ok
0.8        +2.453  +0.751  ok
1          +2.845  +0.943  ok
1.25       +3.334  +1.183  ok
1.5        +3.823  +1.424  ok
1.75       +4.312  +1.664  ok
2          +4.801  +1.904  ok
2.25       +5.290  +2.144  ok
2.5        +5.779  +2.384  ok
2.75       +6.268  +2.625  ok
3          +6.757  +2.865  ok
=========  ======  ======  ======

1.3.4 PAD0 to VDD, negative
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ======  ======  ======
Level (A)  V (V)   I (A)   Status
=========  ======  ======  ======
0.1        -1.799  -0.064  ok
0.2        -2.044  -0.159  ok
0.3        -2.250  -0.255  ok
0.4        -2.440  -0.351  ok
0.5        -2.621  -0.448  ok
0.6        -2.796  -0.544  ok
0.8        -3.134  -0.737  ok
1          -3.460  -0.931  ok
1.25       -3.858  -1.173  ok
1.5        -4.246  -1.415  ok
1.75       -4.628  -1.657  ok
2          -5.005  -1.900  ok
2.25       -5.377  -2.142  ok
2.5        -5.745  -2.385  ok
2.75       -6.110  -2.628  ok
3          -6.470  -2.871  ok
=========  ======  ======  ======

1.3.5 PAD1 to VSS, positive
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ======  ======  ======
Level (A)  V (V)   I (A)   Status
=========  ======  ======  ======
0.1        +1.928  +0.061  ok
0.2        +2.281  +0.154  ok
0.3        +2.597  +0.248  ok
0.4        +2.897  +0.342  ok
0.5        +3.189  +0.436  ok
0.6        +3.475  +0.530  ok
0.8        +4.034  +0.719  ok
1          +4.584  +0.908  ok
1.25       +5.262  +1.145  ok
1.5        +5.933  +1.381  ok
1.75       +6.598  +1.618  ok
2          +7.259  +1.855  ok
2.25       +7.916  +2.092  ok
2.5        +8.570  +2.329  ok
2.75       +9.220  +2.566  ok
3          +9.867  +2.803  ok
=========  ======  ======  ======

1.3.6 PAD1 to VSS, negative
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ======  ======  ======
Level (A)  V (V)   I (A)   Status
=========  ======  ======  ======
0.1        -0.899  -0.082  ok
0.2        -0.997  -0.180  ok
0.3        -1.086  -0.278  ok
0.4        -1.171  -0.377  ok
0.5        -1.255  -0.475  ok
0.6        -1.337  -0.573  ok
0.8        -1.500  -0.770  ok
1          -1.661  -0.967  ok
1.25       -1.861  -1.213  ok
1.5        -2.059  -1.459  ok
1.75       -2.257  -1.705  ok
2          -2.454  -1.951  ok
2.25       -2.651  -2.197  ok
2.5        -2.847  -2.443  ok
2.75       -3.043  -2.689  ok
3          -3.239  -2.935  ok
=========  ======  ======  ======

1.3.7 PAD1 to VDD, positive
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ======  ======  ======
Level (A)  V (V)   I (A)   Status
=========  ======  ======  ======
0.1        +1.053  +0.079  ok
0.2        +1.265  +0.175  ok
0.3        +1.468  +0.271  ok
0.4        +1.668  +0.367  ok
0.5        +1.865  +0.463  ok
0.6        +2.062  +0.559  ok
0.8        +2.453  +0.751  ok
1          +2.845  +0.943  ok
1.25       +3.334  +1.183  ok
1.5        +3.823  +1.424  ok
1.75       +4.312  +1.664  ok
2          +4.801  +1.904  ok
2.25       +5.290  +2.144  ok
2.5        +5.779  +2.384  ok
2.75       +6.268  +2.625  ok
3          +6.757  +2.865  ok
=========  ======  ======  ======

1.3.8 PAD1 to VDD, negative
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ======  ======  ======
Level (A)  V (V)   I (A)   Status
=========  ======  ======  ======
0.1        -1.799  -0.064  ok
0.2        -2.044  -0.159  ok
0.3        -2.250  -0.255  ok
0.4        -2.440  -0.351  ok
0.5        -2.621  -0.448  ok
0.6        -2.796  -0.544  ok
0.8        -3.134  -0.737  ok
1          -3.460  -0.931  ok
1.25       -3.858  -1.173  ok
1.5        -4.246  -1.415  ok
1.75       -4.628  -1.657  ok
2          -5.005  -1.900  ok
2.25       -5.377  -2.142  ok
2.5        -5.745  -2.385  ok
2.75       -6.110  -2.628  ok
3          -6.470  -2.871  ok
=========  ======  ======  ======

1.3.9 VDD to VSS, positive
~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ======  ======  ======
Level (A)  V (V)   I (A)   Status
=========  ======  ======  ======
0.1        +0.951  +0.081  ok
0.2        +1.091  +0.178  ok
0.3        +1.208  +0.276  ok
0.4        +1.314  +0.374  ok
0.5        +1.413  +0.472  ok
0.6        +1.508  +0.570  ok
0.8        +1.687  +0.766  ok
1          +1.856  +0.963  ok
1.25       +2.058  +1.209  ok
1.5        +2.253  +1.455  ok
1.75       +2.442  +1.701  ok
2          +2.627  +1.947  ok
2.25       +2.807  +2.194  ok
2.5        +2.984  +2.440  ok
2.75       +3.156  +2.687  ok
3          +3.325  +2.933  ok
=========  ======  ======  ======

1.3.10 VDD to VSS, negative
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ======  ======  ======
Level (A)  V (V)   I (A)   Status
=========  ======  ======  ======
0.1        -0.913  -0.082  ok
0.2        -1.008  -0.180  ok
0.3        -1.094  -0.278  ok
0.4        -1.177  -0.376  ok
0.5        -1.258  -0.475  ok
0.6        -1.338  -0.573  ok
0.8        -1.495  -0.770  ok
1          -1.641  -0.967  ok
1.25       -1.794  -1.214  ok
1.5        -1.933  -1.461  ok
1.75       -2.068  -1.709  ok
2          -2.200  -1.956  ok
2.25       -2.331  -2.203  ok
2.5        -2.461  -2.451  ok
2.75       -2.591  -2.698  ok
3          -2.720  -2.946  ok
=========  ======  ======  ======

1.4 Extracted transistors
-------------------------

Five levels of PAD0 to VSS, positive, also ran on the extracted leaf
cells: benches/tlp.sp, the same pulse, window and stop time on the
transistor macro of benches/fixture.inc (its kit MIM pad loads and 100 pF
of core decoupling), simulated by signoff at tt with the configuration's
spice options, the cells drawn by make layout from
layout/nicrail_layout.py (sha256 4a284e23590c). Before the runs the script
checks that benches/tlp.sp still has the pulse and window above. Each
point ran as

    signoff sim signoff/nicrail.toml tlp --corner tt --samples 0 --at itlp=0.1 --out build/model/tlp_ext_1
    signoff sim signoff/nicrail.toml tlp --corner tt --samples 0 --at itlp=0.5 --out build/model/tlp_ext_2
    signoff sim signoff/nicrail.toml tlp --corner tt --samples 0 --at itlp=1 --out build/model/tlp_ext_3
    signoff sim signoff/nicrail.toml tlp --corner tt --samples 0 --at itlp=2 --out build/model/tlp_ext_4
    signoff sim signoff/nicrail.toml tlp --corner tt --samples 0 --at itlp=3 --out build/model/tlp_ext_5

The table gives each extracted point beside the model's at the same level:
dV and dI are the model's figure less the extracted one, the percentages
of the extracted one. Since the line is the same, a model that reads high
in voltage reads low in current. The last two columns compare at equal
current: the model's curve interpolated at the extracted current, and its
voltage less the extracted voltage, n/a where the extracted current lies
outside the model's curve.

=========  ======  ======  =======  =======  ======  ======  ======  =================  ============
Level (A)  Ext. V  Ext. I  Model V  Model I  dV (V)  dV (%)  dI (%)  Model V at ext. I  dV at ext. I
=========  ======  ======  =======  =======  ======  ======  ======  =================  ============
0.1        +1.841  +0.063  +1.928   +0.061   +0.087  +4.7    -2.7    +1.934             +0.093
0.5        +3.108  +0.438  +3.189   +0.436   +0.081  +2.6    -0.4    +3.194             +0.086
1          +4.504  +0.910  +4.584   +0.908   +0.080  +1.8    -0.2    +4.588             +0.084
2          +7.200  +1.856  +7.259   +1.855   +0.059  +0.8    -0.1    +7.262             +0.062
3          +9.858  +2.803  +9.867   +2.803   +0.009  +0.1    +0.0    n/a                n/a
=========  ======  ======  =======  =======  ======  ======  ======  =================  ============

1.5 Figure
----------

tlp.png is drawn by the same command from the runs it has just made: the
model's curves as lines, in magnitudes, and the extracted points as
circles. PAD1's curves are drawn thin over PAD0's wide ones, since the
model's two pads are the same; VDD to VSS is dashed for the negative
pulse.

.. image:: tlp.png

1.6 Failures
------------

None: every model run and every extracted run finished and was measured.
