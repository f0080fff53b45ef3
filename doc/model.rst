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
beside the netlist: model/defaults.inc, which holds the fit at tt, or the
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
- Hold (``nicrail_hold_model``). A proportional output that is on at all
  times, the release sink irel, and the Miller capacitance cmiller. Each
  side of the output is an expansive device, i0 exp(x) or i0 exp(-x),
  in series with its limit, so the output grows exponentially with the
  error and then settles at isrc above the hold level and at isnk below
  it. A release flag with hysteresis rises at vflag, falls at vfall and
  follows its target with a first-order delay tflag. It gates the release
  sink alone.

The gate current of the hold module, out of GATE, is

.. code-block:: text

    x     = (V(VDD,VSS) - vhold) / ve + asinh(i0 (isnk - isrc) / (2 isrc isnk))
    Igate = isrc / (1 + isrc/i0 exp(-x)) - isnk / (1 + isnk/i0 exp(x))
            - (1 - flag) irel + cmiller dV(VDD,GATE)/dt

where the asinh term puts the zero of the output at vhold when the two
limits differ. Each sink falls to half within 0.1 V of VSS and the source
within 0.1 V of VDD, where the output devices leave saturation. The flag
switches over 10 mV, because two inverters square up the flag in the
block.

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
   * - i0, ve, isrc, isnk
     - A, V, A, A
     - hold_line
     - least-squares fit of the output law to the gate current against a
       rail swept from 4.6 to 3.3 V in 30 us with the gate held at 1.0 V,
       while the flag is up; the law's centre is fitted with them and
       dropped
   * - irel
     - A
     - hold_line
     - gate current at a 3.0 V rail, flag down, gate at 1.0 V, less the
       model's own proportional sink at that rail
   * - cmiller
     - F
     - hold_line
     - gate current of an unbiased block on a 0.25 V/us rail ramp
   * - tflag
     - s
     - hold_line
     - 10 to 90% rise of the flag on a 10 V/us rail climb, gate at
       1.0 V, over ln 9
   * - vflag
     - V
     - hold_line
     - rail where the flag crosses half the rail on the same climb, less
       the climb's travel in ln 2 tflag
   * - vfall
     - V
     - hold_line
     - rail where the flag falls under half the rail on the swept rail
   * - nsub, wtrip, vdrv
     - 1, V, V
     - none
     - set by hand: weak-inversion slope, trip width and the pull-up's
       triode drop

The table gives the hold parameters that model_check fitted at each
corner on the extracted cells, in the run of section 3, with the rms
error of the output law against the swept gate current.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - vhold (V)
     - 4.186
     - 4.091
     - 4.276
     - 4.323
   * - i0 (uA)
     - 12.4
     - 83.1
     - 8.6
     - 14.9
   * - ve (mV)
     - 64.0
     - 38.4
     - 83.0
     - 105.3
   * - isrc (uA)
     - 17.5
     - 11.7
     - 16.9
     - 31.9
   * - isnk (uA)
     - 44.8
     - 46.0
     - 30.8
     - 49.7
   * - irel (uA)
     - 223
     - 209
     - 204
     - 221
   * - vflag (V)
     - 4.262
     - 4.557
     - 4.134
     - 4.298
   * - vfall (V)
     - 3.946
     - 3.892
     - 3.975
     - 4.028
   * - tflag (ns)
     - 10.1
     - 6.3
     - 14.0
     - 16.5
   * - Output law, rms error (uA)
     - 0.37
     - 0.41
     - 0.16
     - 0.20

The source side settles within the sweep, but the flag falls while the
sink still grows, near -39 uA (-27 uA at slow_hot), so isnk is where the
fitted law levels off beyond the sweep. At slow_cold the output turns
over within 0.1 V at up to 300 uA/V, and the fit puts i0 above both
limits, so there the law acts as two logistic steps with no exponential
stretch. The zero of the swept output lies 10 to 37 mV under the
closed-loop rail at 1 mA, because the divider lags the falling rail.
vhold is therefore taken from the closed loop and the law's own centre is
dropped. The closed loop holds 4.186 V at 1 mA and 4.187 V at 10 mA at
tt, and the model sits at vhold at any clamp current.

The flag is read on a climb, not from the step of hold_settle. On the
climb of a zap the trip divider reads with its fast capacitive ratio,
under its DC ratio, and the rail-slope boost speeds up the detector, so
the flag rises between 0.05 V under and 0.51 V over the hold level, with
a 10 to 90% rise of 14 to 36 ns. From standby bias, as in hold_settle,
the flag takes 115 to 142 ns (model_check at revision 170db0b, extracted
cells), which the model does not follow. The release sink stays on until
the flag rises, so vflag sets the rail peak of the zap more than any
other parameter.

The pull-up fit gives a negative vtdrv at every corner (-1.2 to -2.1 V)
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

    signoff sim signoff/nicrail.toml model_check --corner CORNER --samples 0

run once for each corner, model figures against extracted-layout figures,
on the tree of this revision.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (model / transistors)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Rail peak (V)
     - 4.33 / 4.44
     - 4.60 / 4.59
     - 4.24 / 4.38
     - 4.42 / 4.62
   * - Rail peak error, limit 10%
     - 2.4%
     - 0.1%
     - 3.1%
     - 4.3%
   * - First rail peak (V)
     - 2.38 / 2.24
     - 2.38 / 2.28
     - 2.60 / 2.44
     - 2.45 / 2.27
   * - First rail peak error, limit 10%
     - 6.1%
     - 4.5%
     - 6.5%
     - 7.7%
   * - Pad peak (V)
     - 5.83 / 5.50
     - 5.89 / 5.61
     - 5.90 / 5.54
     - 5.74 / 5.40
   * - Pad peak error, limit 10%
     - 6.0%
     - 5.0%
     - 6.5%
     - 6.3%

In the macro sign-off at revision a473562, after the expansion
resistors Re and Rep went to 0.85 Mohm, the same bench read errors of 0.4
to 3.6% on the rail peak, 4.5 to 7.7% on the first peak and 5.0 to 6.6%
on the pad peak over the four corners (datasheet, section 5.6).

The model reads the rail peak low at tt, slow_hot and fast_hot. Once its
flag is up, the model's output sources and pulls the rail back towards
vhold, while the transistors keep the rail near its peak for about 1 us
as the divider's fast ratio decays. It reads the first peak and the pad
high at every corner. No mismatch samples were run on this bench,
because each sample repeats the whole fit.

The whole bench takes 6 to 7 minutes a corner on one thread (358 to
398 s with the four corners run at once on four cores): steer_vf about
67 s, clamp_iv 42 s, hold_line 85 to 110 s, trigger_ontime 75 to 86 s,
the transistor zap 70 s and the model zap under a second.

4. Planted fault
================

tests/faults/hold_trip_divider.patch draws the lower resistor of the hold
block's trip divider 519 um long instead of 419 um, in the schematic and
in the layout, so the cell still passes DRC and LVS. Its [[fault]] entry
in signoff/nicrail.toml expects hold_level_corners to fail. On a patched
copy of the tree at this revision, ``signoff sim signoff/nicrail.toml
hold --corner tt,slow_cold,slow_hot,fast_hot`` gave 3.70, 3.61, 3.81 and
3.85 V (extracted), under the 3.8 V floor at tt and slow_cold.

The same patch moves the model's level, because the fit reads the
changed hold_line testbench, but not its rail peak. In ``signoff sim
signoff/nicrail.toml model_check --corner tt`` on the patched copy, the
fitted vhold fell from 4.186 to 3.704 V and vfall from 3.946 to 3.489 V,
while the flag still rose at 4.27 V on the climb and vflag moved only
from 4.262 to 4.207 V. The model's rail peak moved from 4.33 to 4.27 V
and the transistors' from 4.44 to 4.35 V, so the three model rows still
pass there (1.8%, 6.2% and 6.1%). The zap peak is set by the release
flag, which the divider's fast ratio governs on the climb, so the model
rows do not catch this fault, and the [[fault]] entry names
hold_level_corners, whose testbench ran the four corners in 46 s on
four cores.

5. Changes from the first cut
=============================

The first cut of the model and its fit changed in four places before the
check was met.

- The hold gm was read from the closed-loop rail at 1 and 10 mA. That is
  the loop's output conductance, not the transconductance, and it came
  out negative wherever the rail fell with current. The output law now
  comes from the hold block's output current against a swept rail with
  the gate held, and vhold is the closed-loop rail at 1 mA.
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
