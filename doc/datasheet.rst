===================
nicrail datasheet
===================

1. Description
==============

nicrail is a rail-based ESD protection macro for IHP SG13G2 that guards
the 3.3 V analog inputs of a sensor-interface chip. Each pad steers a zap
into the rails through the drain junctions of a gate-off sg13_hv PMOS to
VDD and a gate-off sg13_hv NMOS to VSS. One shared clamp, a 16000 um
multi-finger sg13_hv NMOS, carries the current from VDD to VSS. A short
RC edge trigger turns the clamp fully on at the start of a zap, and a
proportional hold loop keeps it on while the rail stays above a hold
level of about 4.2 V, which is set above the highest supply of 3.6 V.
In simulation every device stays in forward junction and MOS channel
operation. The pad peak of a 2 kV zap (up to 5.61 V at the steering NMOS
drain, and up to 5.49 V at the steering PMOS drain in a negative zap to
VDD, section 5.3) lies above the minimum drain breakdown voltage of the
sg13_hv devices in the SG13G2 Process Specification (sections 2.4 HV-NMOS
and 2.5 HV-PMOS). On a part near that minimum the steering junctions may
avalanche at the peak, which the compact models do not describe.

The macro contains four leaf cells, which are drawn, and a top level that
is kept as a netlist (circuits/nicrail.sp) with the rail wire loads and
the sense lines.

2. Pins
=======

The macro has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 60

   * - Pin
     - Type
     - Description
   * - PAD0
     - analog input
     - Guarded input 0, connected to its own nicrail_steer cell only.
   * - PAD1
     - analog input
     - Guarded input 1, connected to its own nicrail_steer cell only.
   * - VDD
     - supply
     - Positive rail at the pad cells, where the core and the guarded
       inputs connect.
   * - VSS
     - ground
     - Ground rail at the pad cells.

The leaf cells have the ports below. GATE, VDD_CLAMP, VSS_CLAMP,
VDD_SENSE and VSS_SENSE are nets inside the macro.

.. list-table::
   :header-rows: 1
   :widths: 18 34 40

   * - Cell
     - Ports
     - Connected to
   * - nicrail_steer
     - PAD VDD VSS
     - PAD0 or PAD1, VDD and VSS at the ports
   * - nicrail_clamp
     - VDD VSS GATE
     - VDD_CLAMP, VSS_CLAMP, GATE
   * - nicrail_trigger
     - VDD VSS GATE
     - VDD_CLAMP, VSS_CLAMP, GATE
   * - nicrail_hold
     - VDD VSS VDD_SENSE VSS_SENSE GATE
     - VDD_CLAMP, VSS_CLAMP, VDD_SENSE, VSS_SENSE, GATE

3. Operation
============

In normal operation the supply stays at or below 3.6 V, under the hold
level, and the hold block sinks GATE so that the clamp stays off. The
trigger does not fire on a 1 us supply ramp, but the clamp gate rises
partway during the ramp, and the clamp conducts several milliamperes
until the ramp ends. A fast VSS bounce or supply step may fire the
trigger, and the clamp then turns off by itself once the detector
times out, because the rail is below the hold level and the hold block
discharges the gate.

A positive zap from a pad to VSS forward-biases the PMOS drain junction
into VDD. The rail rises, the Miller capacitance lifts GATE, and the
trigger holds GATE at the rail for about 100 ns while the clamp carries
the HBM current (1.33 A peak at 2 kV, decaying with 150 ns). The release
sink, limited to 0.18 mA, then lets the gate fall, and the rail climbs
to the hold level. From there the hold loop throttles the clamp as one
continuous proportional loop until the discharge has gone: its sink and
source act at all times and grow exponentially with the error, and the
HOLD flag only turns the release sink off above the trip. A negative zap from a pad to VSS uses the NMOS junction alone,
and a positive zap from a pad to VDD the PMOS junction alone. A negative
zap from a pad to VDD lifts VDD above VSS through the NMOS junction and
the clamp.

4. Integration
==============

One nicrail_steer cell is placed at each guarded pad, with its VDD and
VSS on the rails at the pad cells, which are the macro ports. The clamp,
trigger and hold cells are placed together at the far end of the rail
wires, where they share GATE. The hold block is powered at the clamp,
but it senses the rail at the ports through two Kelvin lines, VDD_SENSE
and VSS_SENSE, which carry only the detector input current. The sense
lines must be tapped at the ports, not at the clamp, so that the hold
loop regulates the rail that the core sees and the drop across the rail
wires stays out of the hold-phase peak.

The sign-off assumes the interconnect below, which circuits/nicrail.sp
holds. A rail wire of higher resistance raises the rail during the
discharge, so a floorplan that departs from these values must be
simulated again.

.. list-table::
   :header-rows: 1
   :widths: 36 14 46

   * - Element
     - Value
     - Basis
   * - Rail wire, VDD to VDD_CLAMP
     - 0.25 ohm
     - 250 um of 25 um TopMetal1 over Metal5 with via arrays
   * - Rail wire, VSS to VSS_CLAMP
     - 0.25 ohm
     - as above
   * - Wire capacitance, VDD_CLAMP to VSS_CLAMP
     - 0.2 pF
     - estimate
   * - Sense line, VDD to VDD_SENSE
     - 25 ohm
     - 250 um of 1 um Metal2
   * - Sense line, VSS to VSS_SENSE
     - 25 ohm
     - 250 um of 1 um Metal2
   * - Wire inductance
     - none
     - not modelled, because the extraction carries none

The macro is specified for the operating conditions below. The core
decoupling is the capacitance between VDD and VSS at the ports. The
testbenches run at 100 pF, and separate rows repeat the zaps and the
loop stability at 0 and 1 nF.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, VDD to VSS
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Core decoupling at the ports
     - 0
     - 0.1
     - 1
     - nF
   * - Pad signal, for the leakage figure
     - 0.2
     -
     - VDD - 0.2
     - V

The testbenches load each pad with 2 pF of kit MIM as the guarded input,
drive zaps through the 100 pF, 1500 ohm HBM network with a 5 ns rise,
and feed normal-operation supplies through 1 ohm and 5 nH.

5. Results
==========

5.1 Runs
--------

The figures of this datasheet come from the runs below. The macro
configuration judges every row on the extracted leaf cells inside the
top-level netlist, and each cell configuration judges one cell alone.

.. list-table::
   :header-rows: 1
   :widths: 6 40 14 36

   * - Run
     - Command
     - Revision
     - Netlist
   * - R1
     - ``signoff run signoff/nicrail.toml``
     - a473562
     - extracted layout of the four cells, and the
       model fitted on it (model_check)
   * - R2
     - ``signoff run signoff/nicrail_CELL.toml``, one for each cell
     - a473562
     - extracted layout of that cell
   * - R3
     - ``make plots`` (doc/plots.py)
     - circuits of a473562
     - extracted layout, and the schematic where named
   * - R4
     - ``signoff sim signoff/nicrail.toml startup --schematic --corner
       slow_cold --samples 30 -j 2``
     - a473562
     - schematic
   * - R5
     - ``make sweeps``
     - c0f04a2
     - model, parameters fitted at tt (model/defaults.inc)
   * - R6
     - ``make tlp``
     - 30b7a71
     - model as in R5, and five points on the extracted layout

R3 makes the ``signoff sim`` runs below, each into a folder of its own::

    signoff sim signoff/nicrail.toml pad_cap --corner tt --samples 0 -j 2 --out build/ds/pad_cap_schematic --schematic
    signoff sim signoff/nicrail.toml pad_cap --corner tt --samples 0 -j 2 --out build/ds/pad_cap_layout
    signoff sim signoff/nicrail.toml leakage --corner tt --samples 0 -j 2 --out build/ds/leakage --at temp=-40,0,27,55,85,105,125
    signoff sim signoff/nicrail.toml holding --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out build/ds/holding
    signoff sim signoff/nicrail.toml zap --corner tt --samples 0 -j 2 --out build/ds/zap_tt
    signoff sim signoff/nicrail.toml zap --corner slow_cold --samples 0 -j 2 --out build/ds/zap_slow_cold
    signoff sim signoff/nicrail.toml thd --corner tt --samples 0 -j 2 --out build/ds/thd_tt

R1 took 47.9 min on 8 cores, with two other simulations on the machine
for part of it, and its last line was SIGNOFF FAIL, because its new
start-up rows were not yet in signoff/pending. Every failed row of R1 is
listed there now.

5.2 Corners
-----------

The sign-off runs at the four corners below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 12 16 20

   * - Corner
     - Devices
     - Supply
     - Temperature
     - res, cap, hbt
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 3.0 V
     - -40 C
     - wcs
   * - slow_hot
     - ss
     - 3.0 V
     - 125 C
     - wcs
   * - fast_hot
     - ff
     - 3.6 V
     - 125 C
     - bcs

5.3 Figures at every corner
---------------------------

The table gives each row of R1 at each corner, from the extracted
layout. Where a row covers several cases (pad zaps, currents, core
decoupling or supplies), the worst of them is given. The limits are
those of the specification and of the nicrail architecture plan
(sections 7 to 9), and a stretch row gates nothing.

.. list-table:: Extracted layout, run R1 (revision a473562)
   :header-rows: 1
   :widths: 34 12 9 9 9 9 10

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - Status
   * - Pad peak, 2 kV, four pad zaps (V)
     - < 6.0
     - 5.50
     - 5.61
     - 5.54
     - 5.38
     - met
   * - Same, core decoupling 0 and 1 nF (V)
     - < 6.0
     - 5.50
     - 5.61
     - 5.54
     - 5.41
     - met
   * - Rail peak, positive 2 kV to VSS (V)
     - < 5.0
     - 4.47
     - 4.58
     - 4.37
     - 4.60
     - met
   * - Same, core decoupling 0 and 1 nF (V)
     - < 5.0
     - 4.47
     - 4.65
     - 4.44
     - 4.65
     - met
   * - Pad peak, positive 2 kV to VSS (V)
     - < 6.0
     - 5.50
     - 5.61
     - 5.54
     - 5.38
     - met
   * - Same, core decoupling 0 and 1 nF (V)
     - < 6.0
     - 5.50
     - 5.61
     - 5.54
     - 5.41
     - met
   * - Clamp gate rebounds, positive 2 kV
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - Hold-phase rail peak, after 50 ns (V)
     - < 4.6
     - 4.47
     - 4.58
     - 4.37
     - 4.6015
     - missed at fast_hot
   * - Same, core decoupling 0 and 1 nF (V)
     - < 4.6
     - 4.47
     - 4.65
     - 4.44
     - 4.65
     - missed at slow_cold
       and fast_hot
   * - Hold window, from the entry after 50 ns
       to 5 us (V)
     - 3.8 to 4.6
     - 3.81 to
       4.47
     - 3.81 to
       4.58
     - 3.81 to
       4.37
     - 3.82 to
       4.6014
     - missed at fast_hot
   * - Same, core decoupling 0 and 1 nF (V)
     - 3.8 to 4.6
     - 3.80 to
       4.47
     - 3.80 to
       4.65
     - 3.81 to
       4.44
     - 3.81 to
       4.65
     - missed at slow_cold
       and fast_hot
   * - Hold-phase ring (V)
     - < 0.15
     - 0
     - 0
     - 0
     - 0
     - met
   * - Rail peak, positive 4 kV to VSS (V)
     - < 5.5 (stretch)
     - 4.53
     - 4.50
     - 4.35
     - 4.60
     - met
   * - Rail at 1 mA DC clamp current (V)
     - 3.8 to 4.6
     - 4.19
     - 4.09
     - 4.28
     - 4.33
     - met
   * - Rail after a fired clamp, lowest of
       100 uA to 1 A (V)
     - > 3.8
     - 4.13
     - 4.03
     - 4.28
     - 4.32
     - met
   * - Rail after a fired clamp at 1 A (V)
     - < 5.0
     - 4.20
     - 4.39
     - 4.31
     - 4.35
     - met
   * - Ripple of a rail fed through a resistor
       from 24 V, 1, 2 and 10 mA (mV)
     - < 10
     - 0
     - 0.002
     - 0.001
     - 0
     - met
   * - Hold loop phase margin, core alone from
       an ideal current source, 1 mA to 1 A
       (deg)
     - > 60
     - 103.8
     - 102.4
     - 102.8
     - 105.8
     - met
   * - Same, core decoupling 0 and 1 nF (deg)
     - > 60
     - 91.2
     - 86.0
     - 91.5
     - 75.3
     - met
   * - Start-up hold level, slow 1 mA ramp (V)
     - 3.8 to 4.6
     - 4.19
     - 4.09
     - 4.28
     - 4.33
     - met
   * - Start-up rail peak (V)
     - < 5.0
     - 4.97
     - 5.02
     - 4.89
     - 4.95
     - missed at slow_cold
   * - Supply current from 1 us after a 1 us
       ramp to 3.6 V (uA)
     - < 20
     - 3.9
     - 2.3
     - 4.2
     - 8.8
     - met
   * - Supply current from 1 us after a 2 V,
       2 ns VSS bounce (uA)
     - < 20
     - 4.2
     - 3.0
     - 4.5
     - 8.9
     - met
   * - Supply current from 1 us after a 20 ns
       step to 3.6 V, stiff and 100 mA limited
       (uA)
     - < 20
     - 4.1
     - 10.1
     - 7.0
     - 8.7
     - met
   * - Detector settling, rail step to 4.5 V
       (ns)
     - < 30
     - 115.3
     - 129.9
     - 143.0
     - 136.9
     - missed
   * - THD at the pad, VDD 3.0 and 3.6 V (dBc)
     - < -72
     - -76.3
     - -76.4
     - -75.2
     - -75.9
     - met
   * - Same (dBc)
     - < -80 (stretch)
     - -76.3
     - -76.4
     - -75.2
     - -75.9
     - missed
   * - Pad leakage, 0.2 V to VDD - 0.2 V at
       125 C (nA)
     - < 50
     - 13.6
     - 10.7
     - 10.7
     - 23.3
     - met
   * - Standby supply current, 3.3 V, 27 C (uA)
     - < 4
     - 3.67
     - 
     - 
     - 
     - met

The leakage row runs every corner at 125 C with the corner's own devices
and supply, and the standby row runs at tt only. The phase margins are
for the core alone (nicrail_core, without the steering cells and pad
loads) driven by an ideal current source, as in the stability testbench.
The whole macro fed through a resistor keeps less margin at fast_hot
with 1 nF, under the 70 deg budget of the nicrail architecture plan. The
ramp, bounce and step rows measure the whole supply current, which
bounds the clamp current from above. The hold-phase peak is the rail
peak at every corner, because the rail stays near 2.2 V in the first
50 ns of the discharge (2.24 V at tt and 2.28 V at slow_cold). The hold
window is read from the rail's first entry into 3.8 to 4.6 V after
50 ns, so its low side is that entry. The lowest rail after it is 3.93 V
at fast_hot, 3.96 V at slow_hot, 4.06 V at tt and 4.10 V at slow_cold,
each at the end of the 5 us run.

The four pad zaps of R1 give the pad peaks below, taken against the
grounded pin, with 100 pF of core decoupling.

.. list-table:: Extracted layout, run R1 (revision a473562)
   :header-rows: 1
   :widths: 30 12 12 12 12

   * - Zap, 2 kV
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Positive, PAD0 to VSS (V)
     - 5.50
     - 5.61
     - 5.54
     - 5.38
   * - Negative, PAD0 to VSS (V)
     - 1.90
     - 1.97
     - 1.77
     - 1.77
   * - Positive, PAD0 to VDD (V)
     - 3.49
     - 3.55
     - 3.35
     - 3.35
   * - Negative, PAD0 to VDD (V)
     - 5.27
     - 5.49
     - 5.01
     - 5.30

5.4 Rail at which the clamp first acts
--------------------------------------

From standby, on the slow 1 mA start-up ramp, the clamp first acts only
after the rail has passed its hold level by 0.6 to 0.9 V, and the
start-up rail peak gives that level. The table gives it at every corner
and over 30 mismatch samples at slow_cold, its worst corner. On the
extracted layout three of the samples limit-cycle between about 3.5 V
and 5.4 V, and a fourth run stops inside the cycle. The cycle is not
confined to slow_cold samples. It also appears at tt across mismatch
(section 5.5) and, with nominal devices, at ss and -40 C with best-case
passives (nicrail range crossings, section 2). On the start-up testbench
the schematic's 30 samples at slow_cold do not cycle.

.. list-table:: Start-up rail peak
   :header-rows: 1
   :widths: 24 9 9 9 9 40

   * - Netlist and run
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - 30 samples at slow_cold
   * - Extracted layout, R1
     - 4.97 V
     - 5.02 V
     - 4.89 V
     - 4.95 V
     - 4.80 to 5.41 V, mean 5.06 V, sigma 0.149 V
       (29 runs); 3 samples limit-cycle
   * - Schematic, R4
     - 
     - 4.85 V
     - 
     - 
     - 4.60 to 5.06 V, sigma 0.088 V, mean plus
       3 sigma 5.11 V, no cycle

5.5 Mismatch
------------

The mismatch rows of R1 run 30 fixed-seed samples on the extracted
layout and give the figures below.

.. list-table:: Extracted layout, run R1 (revision a473562)
   :header-rows: 1
   :widths: 30 10 38 22

   * - Figure
     - Corner
     - 30 samples
     - Limit
   * - Rail at 1 mA DC clamp current, 1 mA
       reached in 2 us
     - tt
     - 3.91 to 4.57 V, mean 4.18 V, sigma
       0.146 V
     - 3.8 to 4.6 V, every sample
   * - Rail peak, positive 2 kV to VSS
     - tt
     - 4.24 to 4.93 V, mean 4.47 V, sigma
       0.155 V
     - < 5.0 V, every sample
   * - Rail peak, positive 2 kV to VSS
     - slow_cold
     - 4.48 to 4.94 V, mean 4.60 V, sigma
       0.089 V, mean plus 3 sigma 4.86 V
     - < 5.0 V, mean plus 3 sigma
   * - Pad peak, positive 2 kV to VSS
     - slow_cold
     - 5.61 to 5.83 V, sigma 0.043 V, mean plus
       3 sigma 5.75 V
     - < 6.0 V, mean plus 3 sigma
   * - Hold window, positive 2 kV
     - tt
     - 3.749 to 4.932 V, 6 samples outside
     - 3.8 to 4.6 V, every sample
   * - Hold window, positive 2 kV
     - slow_cold
     - 3.735 to 4.940 V, 9 samples outside
     - 3.8 to 4.6 V, every sample
   * - Hold-phase ring
     - tt and
       slow_cold
     - 0
     - < 0.15 V, every sample
   * - Supply current after a 20 ns step
     - slow_cold
     - 2.6 to 12.4 uA, mean 6.5 uA, sigma
       3.95 uA
     - < 20 uA, every sample
   * - Supply current after a 20 ns step
     - slow_hot
     - 5.3 to 7.4 uA, sigma 0.76 uA
     - < 20 uA, every sample
   * - Start-up rail peak
     - slow_cold
     - 4.80 to 5.41 V over the 29 runs that
       end, mean 5.06 V, sigma 0.149 V, mean
       plus 3 sigma 5.51 V; sample 28 stops
     - < 5.0 V, mean plus 3 sigma
   * - Start-up hold level
     - slow_cold
     - 3.82 to 4.47 V on 26 samples; samples 1,
       8 and 10 swing and read 0 V; sample 28
       stops
     - 3.8 to 4.6 V, every sample

The rail at 1 mA holds its limits by 2.9 sigma above and 2.6 sigma below
its mean, and the 2 kV rail peak at tt by 3.4 sigma. The hold testbench
brings in 1 mA within 2 us and takes the mean rail over 35 to 40 us, so
it cannot show a cycle. A current that rises over 20 us, as in the
start-up testbench, starts one on some samples (section 5.4). The step
current at slow_cold holds 20 uA by 3.4 sigma. In a run outside the
sign-off, with a scratch copy of the configuration that adds a mismatch
row for the standby testbench (30 samples at tt, revision a473562), the
standby current read 3.49 to 3.99 uA, mean 3.67 uA and sigma 0.129 uA,
2.5 sigma under its 4 uA limit.

The start-up testbench was also run outside the sign-off on 30 samples
at tt (``signoff sim signoff/nicrail.toml startup --corner tt --samples
30 -j 8``, revision 183d47d). 28 samples settle at 3.91 to 4.57 V after
a peak of 4.70 to 5.26 V. The runs of samples 1 and 15 stop on a time
step too small. Run again from copies of their run folders with a
largest time step of 5 ns, sample 1 limit-cycles between 3.57 and
5.28 V over 55 to 60 us, and sample 15 settles at 4.24 V.

5.6 Behavioural model
---------------------

The Verilog-A model (model/nicrail.va) takes its parameters at each
corner from the block testbenches on the extracted layout, and model_check
compares its positive 2 kV zap from PAD0 to VSS with the transistors. The
specification limits the rail peak error to 10%, and two own rows hold the
rail peak of the first 50 ns and the pad peak to 10% too. doc/model.rst
describes the model, the fit and the check.

.. list-table:: Model against extracted layout, run R1
   :header-rows: 1
   :widths: 34 12 12 12 12

   * - Figure, model / transistors
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Rail peak (V)
     - 4.34 / 4.47
     - 4.60 / 4.58
     - 4.24 / 4.37
     - 4.43 / 4.60
   * - Rail peak error, < 10%
     - 2.9%
     - 0.4%
     - 2.9%
     - 3.6%
   * - First 50 ns rail peak error, < 10%
     - 6.1%
     - 4.5%
     - 6.4%
     - 7.7%
   * - Pad peak error, < 10%
     - 6.0%
     - 5.0%
     - 6.5%
     - 6.6%

5.7 Zaps over every pin pair
----------------------------

The pin-pair zaps run on the model alone (R5), with the parameters fitted
at tt (model/defaults.inc), 100 pF of core decoupling and 2 pF on each pad, every pin that is not
zapped floating. The table gives the zapped pin's peak against the
grounded pin at 2 and 4 kV. doc/sweeps.rst gives every level from 0.5
to 4 kV with the rail and pad peaks. No row of the specification limits
the pairs that the sign-off does not zap. The PAD0 to PAD1 zap passes
both steering junctions and the clamp and reaches 7.72 V at 2 kV.

.. list-table:: Model, run R5
   :header-rows: 1
   :widths: 26 12 12 12 12

   * - Zapped pin to grounded pin
     - +2 kV
     - -2 kV
     - +4 kV
     - -4 kV
   * - PAD0 to VSS (V)
     - 5.83
     - -1.90
     - 9.25
     - -2.92
   * - PAD0 to VDD (V)
     - 3.50
     - -5.18
     - 6.07
     - -6.11
   * - PAD0 to PAD1 (V)
     - 7.72
     - -7.71
     - 12.15
     - -12.15
   * - VDD to VSS (V)
     - 4.33
     - -1.82
     - 4.32
     - -2.50

PAD1 gives the same figures as PAD0. The compact models have no snapback
or breakdown, so the 4 kV pad figures above 6 V show the junction and
clamp path alone and say nothing of the devices' ratings.

6. Open items
=============

The rows below stand open in signoff/pending, with the figures of R1
unless another run is named. The notes in doc/failures give the causes
and the recorded attempts.

- The hold-phase rail peak climbs a second time near 0.8 us, when the
  end of the rail-slope boost pushes the gate charge of the input pair
  into A more than into B. It reads 4.6015 V at fast_hot, 1.5 mV over
  its 4.6 V limit, and 4.65 V with 1 nF at fast_hot and slow_cold. The
  hold window misses for the same reason.
- Across mismatch, 15 of the 60 zaps at tt and slow_cold leave the hold
  window (3.735 to 4.940 V), because the hold level spreads with a sigma
  of 0.146 V at tt.
- The start-up rail peak reaches 5.02 V at slow_cold, and 4.80 to
  5.41 V over the samples there. Three samples limit-cycle through the
  release flag with a period of about 3.7 us, and the run of a fourth
  stops inside the cycle. The same testbench, a 1 mA that rises over
  20 us, also limit-cycles on one of 30 samples at tt and, with nominal
  devices, at ss and -40 C with best-case passives (3.58 to 5.53 V in
  the run of the nicrail range crossings, section 2). The schematic's
  samples at slow_cold show no cycle there.
- The release sink is still switched by the HOLD flag, which comes from
  the trip detector, and is not faded by a level of its own. The gate
  falls at 0.25 to 0.3 V/us with the rail 0.1 V under its hold level
  (tt, schematic), short of the 0.6 V/us of the plan.
- The release flag rises 115 to 143 ns after a rail step to 4.5 V from
  standby bias, over the 30 ns limit at every corner.
- The THD stretch row is missed. The extracted layout gives -75.2 dBc at
  slow_hot and 3.6 V against -80 dBc, where the schematic read -80.0 dBc
  in the CI run of revision 725f5a8, which added the gate bleed. The
  -72 dBc row is met at every corner. No attempt aimed at the stretch
  row is recorded, because the extracted figure rests on the junction
  areas of the next item.
- The sign-off extraction gives wrong junction areas in the steering
  cell, which is a fault of the tool. Its netlist gives the first NMOS
  finger the diffusion area and perimeter of the whole pad net (as = 3n,
  ps = 20.6 mm) and every other finger an area of zero. The kit's
  sg13_hv subcircuit takes an area of zero as a request to compute both
  from w, so the pad junctions to VSS are simulated at about twice the
  drawn area and 2.2 times the drawn perimeter. The schematic, with the
  kit's computed areas on every finger, stands in for the pad capacitance
  and the THD.
- Some testbenches take longer than the 60 s budget of one deck on one
  thread. In R1 one run of holding took up to 737 s, model_check 386 s,
  bounce 267 s and stability 199 s, and the 269 runs took 21131 s in
  all. The last CI run before R1 took 41.5 min on 8 cores, over the
  30 min aim. doc/cpu_time.rst gives the time of each testbench.

7. Curves
=========

7.1 2 kV zap
------------

The waveforms below are from the zap testbench on the extracted layout
in R3: a positive 2 kV HBM zap from PAD0 to VSS, with 100 pF of core
decoupling and PAD1 and VDD left floating. The left half shows the first
60 ns and the right half the whole 5 us run. On the left the dotted line
is the 6.0 V pad limit and the dashed line the 5.0 V rail limit, and on
the right the dotted lines bound the 3.8 to 4.6 V hold window.

.. figure:: zap_tt.png

   Zap at tt, extracted layout (R3). The run printed a rail peak of
   4.47 V, 2.24 V within the first 50 ns, and a pad peak of 5.50 V. The
   rail enters the hold window at 0.50 us and reads 4.06 V at 5 us.

.. figure:: zap_slow_cold.png

   Zap at slow_cold, extracted layout (R3). The run printed a rail
   peak of 4.58 V, 2.28 V within the first 50 ns, and a pad peak of
   5.61 V. The rail enters the hold window at 0.59 us and reads 4.10 V
   at 5 us.

7.2 Rail after a fired clamp
----------------------------

The holding testbench fires each macro with 1.33 A for 50 ns into VDD,
then holds it at a forced current from 100 uA to 1 A, and reads the rail
19 us after the pulse. The rail stays above the highest supply at every
current and corner of the run, so a fired clamp leaves no holding state
below the supply there. The dashed line is the 3.8 V limit and the dotted line the 3.6 V supply.

.. figure:: holding.png

   Rail against forced current, tt, slow_cold and fast_hot, extracted
   layout (R3).

The table gives the rail that R3 printed at each current.

.. list-table:: Extracted layout, run R3
   :header-rows: 1
   :widths: 22 14 14 14

   * - Forced current
     - tt (V)
     - slow_cold (V)
     - fast_hot (V)
   * - 100 uA
     - 4.131
     - 4.026
     - 4.322
   * - 1 mA
     - 4.189
     - 4.093
     - 4.327
   * - 10 mA
     - 4.191
     - 4.094
     - 4.331
   * - 100 mA
     - 4.193
     - 4.096
     - 4.336
   * - 1 A
     - 4.205
     - 4.387
     - 4.354

7.3 Pad spectrum
----------------

The THD testbench drives PAD0 with a 2.8 Vpp, 50 kHz sine centred at
1.5 V from 1 kohm, and the spectrum is taken at the pad over whole
periods from 20 us on.

.. figure:: thd_tt.png

   Pad spectrum at tt, VDD 3.0 and 3.6 V, extracted layout (R3).
   The run printed a THD of -76.61 dBc at 3.0 V and -76.31 dBc at 3.6 V.

7.4 Pad leakage
---------------

The leakage testbench sweeps PAD0 from 0.2 V to VDD - 0.2 V at the tt
corner and prints the largest current magnitude. The left plot shows the
swept current at each temperature, whose dips are where the current
changes sign, and the right plot its largest value against temperature
with the 50 nA limit.

.. figure:: leakage_tt.png

   Pad leakage at tt, VDD 3.3 V, -40 to 125 C, extracted layout (R3).

The table gives the largest pad current that R3 printed at each
temperature.

.. list-table:: Extracted layout, run R3
   :header-rows: 1
   :widths: 22 22

   * - Temperature
     - Largest pad current
   * - -40 C
     - 0.0128 nA
   * - 0 C
     - 0.0264 nA
   * - 27 C
     - 0.0615 nA
   * - 55 C
     - 0.172 nA
   * - 85 C
     - 0.867 nA
   * - 105 C
     - 3.38 nA
   * - 125 C
     - 13.6 nA

7.5 Pad capacitance
-------------------

The pad_cap testbench biases PAD0 from 0 V to VDD through 1 kohm at tt
and reads the pad capacitance at 1 MHz from the pad admittance. The pad
connects only to its steering cell, so the testbench simulates that cell
alone. On the schematic, which stands in for the layout here, the pad
capacitance falls from 6.58 pF at 0 V to 5.25 pF at 3.3 V, because the
NMOS junction to VSS dominates.

.. figure:: pad_cap_tt.png

   Pad capacitance against pad voltage at tt, schematic and extracted
   layout (R3). The schematic stands in for the pad capacitance, because
   the extracted steering netlist gives the pad junctions to VSS about
   twice their drawn area (section 6).

The table gives the capacitance that R3 printed at three pad voltages.

.. list-table:: Run R3, tt, VDD 3.3 V
   :header-rows: 1
   :widths: 22 22 26

   * - PAD0
     - Schematic
     - Extracted layout
   * - 0 V
     - 6.58 pF
     - 9.82 pF
   * - 1.65 V
     - 5.56 pF
     - 8.06 pF
   * - 3.3 V
     - 5.25 pF
     - 7.51 pF

7.6 TLP I-V
-----------

The TLP sweep drives 100 ns pulses from a 50 ohm line, 0.1 to 3 A into a
short, and averages voltage and current over 70 to 90% of each pulse. The
curves come from the model with the tt parameters of R4, and five
points of PAD0 to VSS also ran on the extracted layout at tt (R6). There
the model reads 0.01 to 0.09 V high, 4.7% at 0.1 A and 0.1% at 3 A.
doc/tlp.rst gives every point.

.. figure:: tlp.png

   TLP I-V of each pad to each rail and VDD to VSS, model (lines), and
   PAD0 to VSS on the extracted layout (circles), R6.

8. Layout
=========

The layout script, layout/nicrail_layout.py, draws the four leaf cells
with the kit's PCells. The
image shows them from left to right as nicrail_steer, nicrail_clamp,
nicrail_trigger and nicrail_hold, drawn by layout/snapshot.py (``make
layout-png``) from the GDS that ``make layout`` writes.

.. figure:: layout.png

   The four leaf cells.

Each cell passes its own configuration in R2 with zero DRC errors, an
LVS match, and its own row simulated on its extracted netlist, worst
over its corners. The table gives each cell's area and own row.

.. list-table:: Extracted layout, run R2
   :header-rows: 1
   :widths: 18 14 46 16

   * - Cell
     - Area
     - Own row
     - Figure
   * - nicrail_steer
     - 16589 um2
     - PMOS and NMOS drop at 1.33 A, at most 3.7 V and 2.1 V
     - 3.69 V, 2.03 V
   * - nicrail_clamp
     - 17662 um2
     - drop at 2.67 A with the gate at the drain, at most 4.2 V
     - 2.06 V
   * - nicrail_trigger
     - 5045 um2
     - on-time for a step to 4.5 V into 40 pF, at least 60 ns
     - 78.4 ns
   * - nicrail_hold
     - 42925 um2
     - trip level on a slow ramp, 3.8 to 4.6 V
     - 4.28 to 4.44 V
