==========================
nicrail behavioural model
==========================

1. Model
========

model/nicrail.va holds one OpenVAF module for each leaf block, and
model/nicrail_model.sp joins them into ``nicrail_model`` with the wire
loads and sense lines of the macro. The model is continuous-time only, so
every switch in it is a smooth function of the node voltages. A deck loads
the compiled model with ``pre_osdi`` and includes one parameter file
beside the netlist: model/defaults.inc, set by hand at tt, or the
model_params.inc that model/fit.py writes at a corner.

The modules are:

- Steering (``nicrail_steer_model``). Each junction follows the diode law
  up to its knee current and its tangent above it, as the kit's junction
  model does, in series with a resistance, and carries its junction
  capacitance.
- Clamp (``nicrail_clamp_model``). A square law with channel-length
  modulation and a softplus overdrive for weak inversion, with its
  gate-source and gate-drain capacitances. Drain and source swap when
  VDD falls under VSS. The clamp's drain junction to the substrate is not
  modelled.
- Trigger (``nicrail_trigger_model``). A first-order RC detector, and a
  pull-up of kdrv (rail - vtdrv)^2 that conducts while the detector lags
  the rail by more than ftrip of it.
- Hold (``nicrail_hold_model``). A transconductance gm about the hold
  level, limited to isrc and isnk, with the Miller capacitance. A release
  flag with a first-order delay tflag switches between this output and
  the release sink irel.

2. Parameters
=============

Every parameter is taken from a block testbench at the corner of the run,
except three shape parameters that no testbench sets. The table gives
each parameter with the testbench and the figure that sets it.

.. list-table::
   :header-rows: 1
   :widths: 14 8 18 60

   * - Parameter
     - Unit
     - Testbench
     - Taken from
   * - p_is, p_n, n_is, n_n
     - A, 1
     - steer_vf
     - least-squares line of ln I against V between 10 nA and 10 uA,
       pad swept in voltage with the rails grounded
   * - p_ik, p_rs, n_ik, n_rs
     - A, ohm
     - steer_vf
     - knee and series resistance with the least voltage error up to
       2.67 A, from the forward sweep at the corner temperature
   * - p_cj, n_cj
     - F
     - steer_vf
     - junction capacitance at 1 MHz with the pad at half the supply
   * - k, vth
     - A/V2, V
     - clamp_iv
     - square-law line of the root of the current with the gate at the
       drain, from 50 mA to 2.67 A
   * - lambda
     - 1/V
     - clamp_iv
     - slope of the output curve with the gate at 1.5 V, from 1.8 to
       3.0 V, where impact ionisation is still small
   * - cgs, cgd
     - F
     - clamp_iv
     - gate and gate-drain capacitance at 1 MHz, gate at 0 and drain at
       the supply
   * - tau, ftrip
     - s, 1
     - trigger_ontime
     - detector slope against its lag on the step to 4.5 V, and the
       share of the rail that the detector lags by at the release
   * - kdrv, vtdrv
     - A/V2, V
     - trigger_ontime
     - root of the pull-up current against the rail while the gate climbs
       from 0.1 to 0.8 V on the zap-like rise, the current being the gate
       charge rate less the coupled part
   * - vhold
     - V
     - hold_line
     - rail at 1 mA with the hold block driving the clamp
   * - gm, isrc, isnk
     - A/V, A
     - hold_line
     - gate current against a rail swept from 4.6 to 3.3 V with the gate
       held at 1.0 V and the flag up: slope near zero current and the
       extremes of the sweep
   * - irel
     - A
     - hold_line
     - gate current at a 3.0 V rail, flag down, gate at 1.0 V
   * - cmiller
     - F
     - hold_line
     - gate current of an unbiased block on a 0.25 V/us rail ramp
   * - tflag
     - s
     - hold_settle
     - flag delay after the rail step to 4.5 V, over ln 2
   * - nsub, wtrip, vdrv
     - 1, V, V
     - none
     - set by hand: weak-inversion slope, trip width and the pull-up's
       triode drop

The transconductor of the hold block is soft. At tt its gate current
runs almost linearly from 48 uA at a 4.6 V rail to -36 uA at 3.9 V, so
isrc and isnk are the extremes of the sweep more than true limits. The
closed loop holds 4.149 V at 1 mA and 4.139 V at 10 mA in hold_line at tt
(extracted cells), a slope of -1.1 mV/mA, which the model does not follow:
its rail sits at vhold at any clamp current.

The pull-up fit gives a negative vtdrv at every corner (-1.0 to -1.8 V)
with a small kdrv, so the fitted current rises with the rail nearly in
proportion, as a short-channel device in velocity saturation does. The
clamp's drain junction is read from 10 uA to 1 mA, because under 10 uA
its large area shows an ideality near 2. At slow_cold even that window
gives an ideality of 1.81 and no series resistance, which no positive
zap from a pad reaches.

3. Check against the transistors
================================

The command bench model_check (model/check.py) runs at every corner of
signoff/nicrail.toml. It runs the fit on the sign-off netlist, which holds
the four extracted leaf cells, compiles model/nicrail.va with OpenVAF
into its run folder, and runs the positive 2 kV zap from PAD0 to VSS
twice: benches/zap.sp on the transistors and benches/zap_model.sp on the
model with the fitted parameters. It prints both sets of figures and the
model's error in percent of the transistor figure. The specification
limits the rail peak error to 10% (model_agreement). Because the hold
phase sets the rail peak, two own rows hold the rail peak of the first
50 ns and the pad peak to 10% as well.

The table gives the figures of
``signoff sim signoff/nicrail.toml model_check --corner tt,slow_cold,slow_hot,fast_hot``
on the extracted cells, run on the tree of this revision.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (model / transistors)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Rail peak (V)
     - 4.31 / 4.47
     - 4.36 / 4.66
     - 4.33 / 4.34
     - 4.45 / 4.52
   * - Rail peak error, limit 10%
     - 3.6%
     - 6.4%
     - 0.2%
     - 1.4%
   * - First rail peak (V)
     - 2.35 / 2.24
     - 2.36 / 2.28
     - 2.59 / 2.44
     - 2.40 / 2.27
   * - First rail peak error, limit 10%
     - 4.9%
     - 3.5%
     - 5.8%
     - 5.4%
   * - Pad peak (V)
     - 5.78 / 5.50
     - 5.85 / 5.61
     - 5.87 / 5.54
     - 5.66 / 5.35
   * - Pad peak error, limit 10%
     - 5.1%
     - 4.3%
     - 5.9%
     - 5.7%

The model reads the rail low at slow_cold, where the transistors
overshoot the 4.06 V hold level by 0.6 V after the release and the
model's flag delay gives 0.3 V. It reads the first peak and the pad
high at every corner. No mismatch samples were run on this bench,
because each sample repeats the whole fit.

The whole bench takes about 7 minutes a corner on one thread: steer_vf
73 s, clamp_iv 17 s, hold_line 33 s, hold_settle 132 s, trigger_ontime
about 100 s, and the two zaps.

4. Planted fault
================

tests/faults/hold_trip_divider.patch draws the lower resistor of the hold
block's trip divider 525 um long instead of 425 um, in the schematic and
in the layout, so the cell still passes DRC and LVS
(``signoff run signoff/nicrail_hold.toml`` on the patched copy: both
passed). Its [[fault]] entry in signoff/nicrail.toml expects
hold_level_corners to fail. On a patched copy of the tree, the hold
testbench gave 3.69 V at tt and 3.59 V at slow_cold (extracted), under
the 3.8 V floor.

The same patch moves the model's figure, because the fit reads the
changed hold_line testbench. In ``signoff sim signoff/nicrail.toml
model_check --corner tt`` on the patched copy, the fitted vhold fell from
4.149 to 3.691 V and the model's rail peak from 4.31 to 3.76 V, while the
transistors' rail peak moved only from 4.47 to 4.44 V. model_agreement
reads 15.4% there and fails, and the two other model rows still pass
(4.9% and 5.1%). The [[fault]] entry names hold_level_corners, whose
testbench takes about 20 s a corner, because a fault reruns its row at
every corner and model_check takes about 7 minutes.

5. Changes from the first cut
=============================

The first cut of the model and its fit changed in four places before the
check was met.

- The hold gm was read from the closed-loop rail at 1 and 10 mA. That is
  the loop's output conductance, not the transconductance, and it came
  out negative wherever the rail fell with current. gm now comes from the
  hold block's output current against a swept rail with the gate held,
  and vhold is the closed-loop rail at 1 mA.
- The pull-up current was a constant set by hand. Fitted from the gate
  rise on a step to 4.5 V, it drove the gate too fast at the low rail of
  a zap's first nanoseconds, and the first rail peak read 2.03 V against
  2.24 V at tt (9.6%). The square law in the rail, fitted on the
  zap-like rise, gives 2.35 V (4.9%).
- The release sink was read at a 3.6 V rail. With the planted divider
  fault the trip falls near 3.7 V, the flag was partly up there, and the
  fit read 15 uA for the release sink, so the model never released the
  gate. The sink is now read at 3.0 V, and the fit fails if the flag is
  up.
- trigger_ontime took the gate level where the loaded rail first
  reached 4.0 V, which it never does in 400 ns once the clamp conducts.
  The time is now taken where the source reaches 4.0 V.
