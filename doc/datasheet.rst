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
Every device works in a region that the PSP compact models describe
(forward junctions and MOS channels), never in snapback or breakdown.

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
edge detector does not respond to a 1 us supply ramp. A fast VSS bounce
or supply step may fire it, and the clamp then turns off by itself once
the detector times out, because the rail is below the hold level and the
hold block discharges the gate.

A positive zap from a pad to VSS forward-biases the PMOS drain junction
into VDD. The rail rises, the Miller capacitance lifts GATE, and the
trigger holds GATE at the rail for about 100 ns while the clamp carries
the HBM current (1.33 A peak at 2 kV, decaying with 150 ns). A
current-limited release sink then lets the gate fall, so the rail climbs
at 8 to 10 V/us to the hold level. There the release flag turns the sink
off, and the hold loop keeps the rail near its level until the discharge
has gone. A negative zap from a pad to VSS uses the NMOS junction alone,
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
     - 7b20db4
     - extracted layout of the four cells
   * - R2
     - ``signoff run signoff/nicrail_CELL.toml``, one for each cell
     - circuits of 7b20db4
     - extracted layout of that cell
   * - R3
     - ``make plots`` (doc/plots.py)
     - the revision that adds this datasheet
     - extracted layout, and the schematic where named
   * - R4
     - ``signoff sim signoff/nicrail.toml model_check --corner
       tt,slow_cold,slow_hot,fast_hot``
     - the revision that adds this datasheet
     - model fitted on the extracted layout, against the extracted layout
   * - R5
     - ``make sweeps``
     - 1d289d7
     - model, parameters of R4 at tt (model/defaults.inc)
   * - R6
     - ``make tlp``
     - 1d289d7
     - model as in R5, and five points on the extracted layout

The circuits have not changed since 7b20db4 apart from comments, and the
layout script draws the same cells. R3 makes the ``signoff sim`` runs below, each into a folder of its own::

    signoff sim signoff/nicrail.toml pad_cap --corner tt --samples 0 -j 2 --out build/ds/pad_cap_schematic --schematic
    signoff sim signoff/nicrail.toml pad_cap --corner tt --samples 0 -j 2 --out build/ds/pad_cap_layout
    signoff sim signoff/nicrail.toml leakage --corner tt --samples 0 -j 2 --out build/ds/leakage --at temp=-40,0,27,55,85,105,125
    signoff sim signoff/nicrail.toml holding --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out build/ds/holding
    signoff sim signoff/nicrail.toml zap --corner tt --samples 0 -j 2 --out build/ds/zap_tt
    signoff sim signoff/nicrail.toml zap --corner slow_cold --samples 0 -j 2 --out build/ds/zap_slow_cold
    signoff sim signoff/nicrail.toml thd --corner tt --samples 0 -j 2 --out build/ds/thd_tt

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
(sections 7 and 8), and a stretch row gates nothing.

.. list-table:: Extracted layout, run R1 (revision 7b20db4)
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
     - 5.35
     - met
   * - Same, core decoupling 0 and 1 nF (V)
     - < 6.0
     - 5.50
     - 5.61
     - 5.54
     - 5.35
     - met
   * - Rail peak, positive 2 kV to VSS (V)
     - < 5.0
     - 4.47
     - 4.66
     - 4.34
     - 4.52
     - met
   * - Same, core decoupling 0 and 1 nF (V)
     - < 5.0
     - 4.49
     - 4.67
     - 4.36
     - 4.53
     - met
   * - Pad peak, positive 2 kV to VSS (V)
     - < 6.0
     - 5.50
     - 5.61
     - 5.54
     - 5.35
     - met
   * - Same, core decoupling 0 and 1 nF (V)
     - < 6.0
     - 5.50
     - 5.61
     - 5.54
     - 5.35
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
     - 4.66
     - 4.34
     - 4.52
     - missed at slow_cold
   * - Same, core decoupling 0 and 1 nF (V)
     - < 4.6
     - 4.49
     - 4.67
     - 4.36
     - 4.53
     - missed at slow_cold
   * - Hold-phase ring (V)
     - < 0.15
     - 0.012
     - 0.000
     - 0.003
     - 0.012
     - met
   * - Rail peak, positive 4 kV to VSS (V)
     - < 5.5 (stretch)
     - 4.37
     - 4.58
     - 4.32
     - 4.51
     - met
   * - Rail at 1 mA DC clamp current (V)
     - 3.8 to 4.6
     - 4.15
     - 4.06
     - 4.23
     - 4.26
     - met
   * - Rail after a fired clamp, lowest of 100 uA to 1 A (V)
     - > 3.8
     - 4.14
     - 4.03
     - 4.22
     - 4.25
     - met
   * - Rail after a fired clamp at 1 A (V)
     - < 5.0
     - 4.24
     - 4.16
     - 4.38
     - 4.38
     - met
   * - Hold loop phase margin, 1 mA to 1 A (deg)
     - > 60
     - 103.8
     - 102.4
     - 102.8
     - 105.6
     - met
   * - Same, core decoupling 0 and 1 nF (deg)
     - > 60
     - 92.1
     - 88.4
     - 92.7
     - 97.8
     - met
   * - Start-up hold level, slow 1 mA ramp (V)
     - 3.8 to 4.6
     - 4.15
     - 4.06
     - 4.23
     - 4.26
     - met
   * - Start-up rail peak (V)
     - < 5.0
     - 4.59
     - 4.64
     - 4.50
     - 4.58
     - met
   * - Supply current from 1 us after a 1 us ramp to 3.6 V (uA)
     - < 20
     - 2.8
     - 1.9
     - 3.2
     - 6.7
     - met
   * - Supply current from 1 us after a 2 V, 2 ns VSS bounce (uA)
     - < 20
     - 2.8
     - 1.9
     - 3.2
     - 6.8
     - met
   * - Supply current from 1 us after a 20 ns step to 3.6 V, stiff and
       100 mA limited (uA)
     - < 20
     - 5.9
     - 16.3
     - 12.3
     - 7.9
     - met
   * - Detector settling, rail step to 4.5 V (ns)
     - < 30
     - 63.92
     - 76.28
     - 81.35
     - 80.42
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
   * - Pad leakage, 0.2 V to VDD - 0.2 V at 125 C (nA)
     - < 50
     - 13.6
     - 10.7
     - 10.7
     - 23.3
     - met
   * - Standby supply current, 3.3 V, 27 C (uA)
     - < 4
     - 2.51
     -
     -
     -
     - met

The leakage row runs every corner at 125 C with the corner's own devices
and supply, and the standby row runs at tt only. The ramp, bounce and
step rows measure the whole supply current, which bounds the clamp
current from above. The hold-phase peak is the rail peak at every
corner, because the rail stays near 2.2 V in the first 50 ns of the
discharge (2.24 V at tt and 2.28 V at slow_cold in R3).

The four pad zaps of R1 give the pad peaks below, taken against the
grounded pin, with 100 pF of core decoupling.

.. list-table:: Extracted layout, run R1 (revision 7b20db4)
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
     - 5.35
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
     - 5.30
     - 5.56
     - 4.96
     - 5.19

5.4 Mismatch
------------

The mismatch rows of R1 run 30 fixed-seed samples on the extracted
layout and give the figures below.

.. list-table:: Extracted layout, run R1 (revision 7b20db4)
   :header-rows: 1
   :widths: 34 12 32 22

   * - Figure
     - Corner
     - 30 samples
     - Limit
   * - Rail at 1 mA DC clamp current
     - tt
     - 3.98 to 4.36 V
     - 3.8 to 4.6 V, every sample
   * - Rail peak, positive 2 kV to VSS
     - tt
     - 4.36 to 4.60 V
     - < 5.0 V, every sample
   * - Rail peak, positive 2 kV to VSS
     - slow_cold
     - 4.60 to 4.74 V, mean 4.66 V, sigma 40 mV, mean plus 3 sigma 4.78 V
     - < 5.0 V, mean plus 3 sigma
   * - Pad peak, positive 2 kV to VSS
     - slow_cold
     - 5.61 to 5.67 V, sigma 17 mV, mean plus 3 sigma 5.67 V
     - < 6.0 V, mean plus 3 sigma
   * - Hold-phase ring
     - tt
     - 0.011 to 0.013 V
     - < 0.15 V, every sample
   * - Hold-phase ring
     - slow_cold
     - 0 to 0.0003 V
     - < 0.15 V, every sample

Every mismatch row is met. The slow_cold rail peak sits 8.7 sigma under
its 5.0 V limit.

5.5 Behavioural model
---------------------

The Verilog-A model (model/nicrail.va) takes its parameters at each
corner from the block testbenches on the extracted layout, and model_check
compares its positive 2 kV zap from PAD0 to VSS with the transistors. The
specification limits the rail peak error to 10%, and two own rows hold the
rail peak of the first 50 ns and the pad peak to 10% too. doc/model.rst
describes the model, the fit and the check.

.. list-table:: Model against extracted layout, run R4
   :header-rows: 1
   :widths: 34 12 12 12 12

   * - Figure, model / transistors
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Rail peak (V)
     - 4.31 / 4.47
     - 4.36 / 4.66
     - 4.33 / 4.34
     - 4.45 / 4.52
   * - Rail peak error, < 10%
     - 3.6%
     - 6.4%
     - 0.2%
     - 1.4%
   * - First 50 ns rail peak error, < 10%
     - 4.9%
     - 3.5%
     - 5.8%
     - 5.4%
   * - Pad peak error, < 10%
     - 5.1%
     - 4.3%
     - 5.9%
     - 5.7%

5.6 Zaps over every pin pair
----------------------------

The pin-pair zaps run on the model alone (R5), with the tt parameters of
R4, 100 pF of core decoupling and 2 pF on each pad, every pin that is not
zapped floating. The table gives the zapped pin's peak against the
grounded pin at 2 and 4 kV. doc/sweeps.rst gives every level from 0.5
to 4 kV with the rail and pad peaks. No row of the specification limits
the pairs that the sign-off does not zap. The PAD0 to PAD1 zap passes
both steering junctions and the clamp and reaches 7.67 V at 2 kV.

.. list-table:: Model, run R5
   :header-rows: 1
   :widths: 26 12 12 12 12

   * - Zapped pin to grounded pin
     - +2 kV
     - -2 kV
     - +4 kV
     - -4 kV
   * - PAD0 to VSS (V)
     - 5.78
     - -1.90
     - 9.19
     - -2.92
   * - PAD0 to VDD (V)
     - 3.50
     - -5.12
     - 6.07
     - -6.06
   * - PAD0 to PAD1 (V)
     - 7.67
     - -7.67
     - 12.09
     - -12.09
   * - VDD to VSS (V)
     - 4.31
     - -1.82
     - 4.25
     - -2.50

PAD1 gives the same figures as PAD0. The compact models have no snapback
or breakdown, so the 4 kV pad figures above 6 V show the junction and
clamp path alone and say nothing of the devices' ratings.

6. Open items
=============

The rows below stand open in signoff/pending, with the figures of R1
unless another run is named.

- The hold-phase rail peak is 4.66 V at slow_cold, over its 4.6 V limit,
  and 4.34 to 4.52 V at the other corners. With no core decoupling it is
  4.67 V, and with 1 nF 4.66 V. Eight attempts are recorded. The best
  figure that keeps the step release within its limit across mismatch is
  this one. Fast divider ratios of 0.29 and 0.30 reach 4.55 and 4.47 V,
  but let the limited step hold 102 and 2212 uA on mismatch samples at
  slow_hot. The trip inputs cross near the hold level on the release of
  the zap, and the release flag's delay of about 80 ns sets the rest.
- The release flag rises 64 to 81 ns after a rail step to 4.5 V from
  standby bias, over the 30 ns limit at every corner. This is slower than
  the 31 to 55 ns measured before the rail-slope boost moved to its own
  0.66 pF node and the flag got its hysteresis. Six earlier attempts are
  recorded, and each of them lost the bounce release, the hold level or
  the step release.
- The THD stretch row is missed. The extracted layout gives -75.2 dBc at
  slow_hot and 3.6 V against -80 dBc, where the schematic read -80.0 dBc
  in the CI run of revision 725f5a8, which added the gate bleed. The -72 dBc row is met at every corner. No
  attempt aimed at the stretch row is recorded, because the extracted
  figure rests on the junction areas of the next item.
- The sign-off extraction gives wrong junction areas in the steering
  cell, which is a fault of the tool. Its netlist gives the first NMOS
  finger the diffusion area and perimeter of the whole pad net (as = 3n,
  ps = 20.6 mm) and every other finger an area of zero. The kit's
  sg13_hv subcircuit takes an area of zero as a request to compute both
  from w, so the pad junctions to VSS are simulated at about twice the
  drawn area and 2.2 times the drawn perimeter. The schematic, with the
  kit's computed areas on every finger, stands in for the pad capacitance
  and the THD.
- After the hold-phase peak the rail of the 2 kV zap sags under its hold
  level while the discharge dies out, to 3.60 V at tt by 2.2 us and
  3.75 V at slow_cold by 3 us. The detector reads below the trip, but at
  standby bias the proportional sink lowers the gate at about 0.2 V/us,
  and HOLD, with its hysteresis, falls only near 2.1 us. No row limits
  this, and no attempt aimed at it is recorded.
- On the extracted cells some testbenches take longer than the 60 s
  budget of one deck on one thread: thd up to 358 s, holding 329 s,
  bounce 223 s, stability 209 s and hold_settle 117 s. zap_pairs takes
  126 s, within its 4 minutes, and the whole of R1 took 29.8 min on 8
  cores, at the 30 min aim. The model_check testbench, added since R1,
  runs six decks in about 7 minutes a corner (R4).

7. Curves
=========

7.1 2 kV zap
------------

The waveforms below are from the zap testbench on the extracted layout
in R3: a positive 2 kV HBM zap from PAD0 to VSS, with 100 pF of core
decoupling and PAD1 and VDD left floating. The left half shows the first
60 ns and the right half the whole 3 us run. The dotted line is the
6.0 V pad limit and the dashed line the 5.0 V rail limit.

.. figure:: zap_tt.png

   Zap at tt, extracted layout (R3). The run printed a rail peak of
   4.47 V, 2.24 V within the first 50 ns, and a pad peak of 5.50 V.

.. figure:: zap_slow_cold.png

   Zap at slow_cold, extracted layout (R3). The run printed a rail
   peak of 4.66 V, 2.28 V within the first 50 ns, and a pad peak of
   5.61 V. The rail peak falls in the hold phase, over the 4.6 V limit of
   that phase.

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
     - 4.143
     - 4.035
     - 4.248
   * - 1 mA
     - 4.148
     - 4.060
     - 4.264
   * - 10 mA
     - 4.139
     - 4.049
     - 4.268
   * - 100 mA
     - 4.148
     - 4.059
     - 4.284
   * - 1 A
     - 4.243
     - 4.160
     - 4.382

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
     - 37805 um2
     - trip level on a slow ramp, 3.8 to 4.6 V
     - 4.58 V
