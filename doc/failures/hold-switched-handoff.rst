Switched hand-over in the hold phase
====================================

In the positive 2 kV zap on the extracted cells at revision e5b2352, the
release sink acted while the discharge still carried 0.7 A to 23 mA. UV
was high from about 100 ns until HOLD rose at 592 ns (tt) and 708 ns
(slow_cold). The clamp, its gate still near 1.1 V, pulled the rail down
to 1.41 V, and the rail then climbed at 7.4 to 7.6 V/us and ran 0.3 to
0.5 V past its hold level while HOLD lagged. After the peak the
proportional sink at standby bias lowered the gate by about 0.18 V/us, so
the rail sagged to 3.60 V (tt) and 3.71 V (slow_cold) by 5 us. A rail
fed through 10 kohm from 24 V with a supply that cannot sink swung from
3.89 to 4.78 V at slow_cold.

Cause
-----

The loop had two states. The flag chose between the proportional output
and the release sink, so every zap passed through a hand-over with
current flowing, and its delay set both the peak and the sag. The output
was linear in the error, so the gate slew 0.1 V under the hold level was
the standby tail current over the gate capacitance.

Fix
---

The hold block is one continuous loop (revision 96ca984). The sink and the
source are always active, and the flag drives only the release sink Ms,
which clears a false trigger and is off above the trip.

.. list-table:: Changes in the hold block
   :header-rows: 1
   :widths: 28 72

   * - Part
     - Change
   * - Mon, Mr, Re
     - Expansive sink. The sink half of the output pair flows through Re
       from the diode replica Mr, so the gate of Mon moves by Re times the
       imbalance and the sink grows exponentially with the error. Mcx,
       gated by X, caps it at a low rail.
   * - Mop, Mrp, Rep, Cp4
     - Expansive source of the same form, capped by Mcasp on PB.
   * - M4a, M4b, Mn3a, Mn3b, Mppo
     - The output pair's sink half is split, and each drive node takes the
       difference of one half and a copy of half the source side.
   * - Mt1
     - Preamplifier tail at three times the line, 0.6 uA.
   * - XCtop, XCsh
     - 0.63 and 1.6 pF, a 1 us memory at a fast ratio of 0.28.
   * - Ry, Ma, Mb, Rz, Mn4o, Msw, Mp3o, Mse
     - Removed with the switched output.
   * - XRsh
     - 419 um, which centres the hold level in its window.

The loop gm near balance stays near 50 uS, so the phase margin holds.

Attempts
--------

Behavioural studies came first, with the output and the release replaced
by Verilog-A sources in a copy of the hold block and the zap, step and
stability testbenches run at the four corners on the schematic
(``signoff sim`` with a scratch configuration).

.. list-table:: Behavioural studies
   :header-rows: 1
   :widths: 40 60

   * - Output and release
     - Result
   * - Ideal exponential output, 1.4 uA at balance and 6.4 mV an e-fold,
       capped at 60 uA, release faded at 3.65 V, divider at a fast ratio
       near the DC ratio
     - hold window met at every corner
   * - Linear output at 250 uS
     - phase margin 36 deg, which confirms the limit near 50 uS
   * - Release fade delayed by 30 and 60 ns
     - hold-phase peak 4.51 and 4.6 V
   * - Switched loop of e5b2352 with a faster divider
     - the rail still sagged to 3.6 V

The transistor circuit then went through these attempts (schematic, four
corners).

.. list-table:: Transistor attempts
   :header-rows: 1
   :widths: 44 56

   * - Change
     - Result
   * - Release from the preamplifier output, from the A-B difference, or
       from an analog REL node, in place of the flag
     - bounce_release 38 to 163 uA from shoot-through in the REL inverter,
       or the limited step latched with the rail collapsed
   * - Release level from a second delta-Vbe core on a divider tap, with
       its own comparator
     - the tap loaded the divider and moved the hold level and its
       temperature drift; dropped
   * - Preamplifier tail 1:1 in place of 3:1
     - phase margin 39.6 deg, hold-phase peak 4.65 V
   * - Preamplifier at four times the area
     - hold-level sigma 64 mV, but the loop missed ramp, bounce and step
   * - Input pair at four times the area
     - hold-level sigma 94 mV, missed ramp, bounce and step
   * - Quiet preamplifier tail, with no boost during the climb
     - the detector had no bias on the climb
   * - Mhf at 4, 24, 32 and 48 um
     - 24 um and above missed step_release; 16 um kept
   * - Mon wider
     - slower loop, phase margin 19 to 53 deg

Status
------

In ``signoff sim`` of the macro configuration on the schematic at revision
51d706e, the hold window is met at every corner and core decoupling (3.80
to 4.52 V), holding_resistive reads 0.002 mV or less, and the ring reads
zero. The gate slew 0.1 V under the hold level is 0.25 to 0.3 V/us at tt
(a sink of about 11 uA into the 22 pF clamp gate and the 16 pF Miller
capacitance, from a slow rail sweep through the loop on the schematic),
short of the 0.6 V/us of the plan. The rows on
mismatch samples and on the extracted cells are in the notes on the hold
window across mismatch and on the late climb.
