==================================
nicrail behavioural model: TLP I-V
==================================

1. 100 ns transmission-line pulse I-V
=====================================

Every figure in this section comes from the behavioural model,
model/nicrail.va (sha256 a77c77257b55), model/nicrail_model.sp (sha256
4ea5c3927e74), with the parameter file ``model/defaults.inc`` (sha256
d5084d26477e), unless it is named as extracted. The run that wrote this
section was made at revision c0f04a2 by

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
0.1        +1.941  +0.061  ok
0.2        +2.294  +0.154  ok
0.3        +2.610  +0.248  ok
0.4        +2.910  +0.342  ok
0.5        +3.201  +0.436  ok
0.6        +3.487  +0.530  ok
0.8        +4.046  +0.719  ok
1          +4.595  +0.908  ok
1.25       +5.273  +1.145  ok
1.5        +5.944  +1.381  ok
1.75       +6.609  +1.618  ok
2          +7.270  +1.855  ok
2.25       +7.927  +2.091  ok
2.5        +8.581  +2.328  ok
2.75       +9.233  +2.565  ok
3          +9.883  +2.802  ok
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
0.1        -1.812  -0.064  ok
0.2        -2.057  -0.159  ok
0.3        -2.263  -0.255  ok
0.4        -2.453  -0.351  ok
0.5        -2.634  -0.447  ok
0.6        -2.809  -0.544  ok
0.8        -3.146  -0.737  ok
1          -3.472  -0.931  ok
1.25       -3.869  -1.173  ok
1.5        -4.257  -1.415  ok
1.75       -4.639  -1.657  ok
2          -5.016  -1.900  ok
2.25       -5.389  -2.142  ok
2.5        -5.758  -2.385  ok
2.75       -6.124  -2.627  ok
3          -6.488  -2.870  ok
=========  ======  ======  ======

1.3.5 PAD1 to VSS, positive
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ======  ======  ======
Level (A)  V (V)   I (A)   Status
=========  ======  ======  ======
0.1        +1.941  +0.061  ok
0.2        +2.294  +0.154  ok
0.3        +2.610  +0.248  ok
0.4        +2.910  +0.342  ok
0.5        +3.201  +0.436  ok
0.6        +3.487  +0.530  ok
0.8        +4.046  +0.719  ok
1          +4.595  +0.908  ok
1.25       +5.273  +1.145  ok
1.5        +5.944  +1.381  ok
1.75       +6.609  +1.618  ok
2          +7.270  +1.855  ok
2.25       +7.927  +2.091  ok
2.5        +8.581  +2.328  ok
2.75       +9.233  +2.565  ok
3          +9.883  +2.802  ok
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
0.1        -1.812  -0.064  ok
0.2        -2.057  -0.159  ok
0.3        -2.263  -0.255  ok
0.4        -2.453  -0.351  ok
0.5        -2.634  -0.447  ok
0.6        -2.809  -0.544  ok
0.8        -3.146  -0.737  ok
1          -3.472  -0.931  ok
1.25       -3.869  -1.173  ok
1.5        -4.257  -1.415  ok
1.75       -4.639  -1.657  ok
2          -5.016  -1.900  ok
2.25       -5.389  -2.142  ok
2.5        -5.758  -2.385  ok
2.75       -6.124  -2.627  ok
3          -6.488  -2.870  ok
=========  ======  ======  ======

1.3.9 VDD to VSS, positive
~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ======  ======  ======
Level (A)  V (V)   I (A)   Status
=========  ======  ======  ======
0.1        +0.965  +0.081  ok
0.2        +1.105  +0.178  ok
0.3        +1.222  +0.276  ok
0.4        +1.327  +0.373  ok
0.5        +1.426  +0.471  ok
0.6        +1.521  +0.570  ok
0.8        +1.699  +0.766  ok
1          +1.868  +0.963  ok
1.25       +2.070  +1.209  ok
1.5        +2.265  +1.455  ok
1.75       +2.454  +1.701  ok
2          +2.638  +1.947  ok
2.25       +2.819  +2.194  ok
2.5        +2.997  +2.440  ok
2.75       +3.171  +2.687  ok
3          +3.344  +2.933  ok
=========  ======  ======  ======

1.3.10 VDD to VSS, negative
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========  ======  ======  ======
Level (A)  V (V)   I (A)   Status
=========  ======  ======  ======
0.1        -0.912  -0.082  ok
0.2        -1.008  -0.180  ok
0.3        -1.094  -0.278  ok
0.4        -1.177  -0.376  ok
0.5        -1.258  -0.475  ok
0.6        -1.338  -0.573  ok
0.8        -1.495  -0.770  ok
1          -1.640  -0.967  ok
1.25       -1.794  -1.214  ok
1.5        -1.933  -1.461  ok
1.75       -2.068  -1.709  ok
2          -2.200  -1.956  ok
2.25       -2.331  -2.203  ok
2.5        -2.461  -2.451  ok
2.75       -2.590  -2.698  ok
3          -2.719  -2.946  ok
=========  ======  ======  ======

1.4 Extracted transistors
-------------------------

Five levels of PAD0 to VSS, positive, also ran on the extracted leaf
cells: benches/tlp.sp, the same pulse, window and stop time on the
transistor macro of benches/fixture.inc (its kit MIM pad loads and 100 pF
of core decoupling), simulated by signoff at tt with the configuration's
spice options, the cells drawn by make layout from
layout/nicrail_layout.py (sha256 95f0e38c91fd). Before the runs the script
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
0.1        +1.841  +0.063  +1.941   +0.061   +0.100  +5.4    -3.2    +1.948             +0.107
0.5        +3.106  +0.438  +3.201   +0.436   +0.095  +3.1    -0.4    +3.207             +0.101
1          +4.503  +0.910  +4.595   +0.908   +0.093  +2.1    -0.2    +4.601             +0.098
2          +7.200  +1.856  +7.270   +1.855   +0.070  +1.0    -0.1    +7.274             +0.074
3          +9.858  +2.803  +9.883   +2.802   +0.025  +0.3    +0.0    n/a                n/a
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
