=============================
nicrail design review record
=============================

1. Scope
========

The plan was reviewed against the specification before the first circuit
was drawn, and a second review added two cases later. The first cut was
then reviewed as a whole circuit (DR12 to DR18), the repair plan once
more before work on it (DR19 to DR23), the drawn core (DR24 to DR26,
section 5), and the hold phase of the finished macro (DR27 to DR31 and
DR33, section 6). Every finding below was worked
again on the current schematic. Unless a block testbench or an
outside-CI run is named, a figure comes from the schematic in the
``signoff run signoff/nicrail.toml`` of the hold redesign, worst over the
four corners. Figures from the extracted cells are given where a row
names them. After that run, the trip divider was brought nearer its DC
ratio and the release flag and preamplifier were retuned (see the note on
the hold-phase peak on the extracted cells). That moved the zap, start-up,
holding and step figures; the README table gives them from the later CI
run, and no row changed between met and missed.

2. Findings of the plan
=======================

The table gives each finding, its severity, the fix that is in the
circuits, and the run that covers it with its result.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run, and result
   * - DR1
     - The hold detector sensed the rail behind 0.5 ohm of wire, so the
       ports rose by about 0.5 V above the hold level at hand-over.
     - high
     - Kelvin lines VDD_SENSE and VSS_SENSE from the ports to the hold
       block, which carry the divider current only.
     - zap at every corner prints the first and hold-phase peaks apart:
       first peak 2.29 to 2.50 V, hold phase 4.29 to 4.86 V, pad in the
       hold phase 4.99 to 5.82 V. zap_rail_peak_mismatch runs the zap on
       all 30 fixed-seed mismatch samples at tt, which include those with
       the highest and the lowest hold level: 4.44 to 4.89 V.
   * - DR2
     - The plan took the junction knee to be set per finger and expected
       1.25 V of steering drop at 1.33 A.
     - high
     - The kit model scales the well resistance with the fingers of one
       device and adds a junction-side resistance of 5000 l over w, so the
       1.25 V budget is out of reach inside the leakage limit. The
       steering uses single 10 um fingers with source and drain on the
       pad, and the clamp is 16000 um to keep the rail low.
     - steer_vf block testbench: PMOS 3.50 to 3.69 V and NMOS 1.83 to
       2.03 V at 1.33 A over -40 to 125 C. zap_pairs: 5.82 V worst pad
       peak (slow_cold, schematic). The extracted steering netlist was
       counted device by device: 500 single-finger devices of 10 um
       (100 PMOS, 400 NMOS), none merged with m or ng, and the extracted
       clamp has its 320 fingers of 50 um as separate devices. The
       steering rows of the drawn cell give the same drops within 0.3 mV.
   * - DR3
     - A fast rail climb after time-out re-fired the trigger.
     - high
     - Limited release sink, and a Schmitt input stage in the trigger
       whose falling trip sits near 0.35 of the rail.
     - zap_no_refire: 0 gate rebounds at every corner, the gate read
       against VSS_CLAMP. Release slope 8.0 to 10.3 V/us between 2.6 and
       3.6 V (zap testbench probe, outside CI), a little over the 9 V/us
       budget at tt and fast_hot and far under the 25 V/us that re-fires
       the detector.
   * - DR4
     - The HBM edge rises at 0.5 A/ns or more, so a clamp on at 1.5 ns is
       too late for 100 pF of decoupling.
     - medium
     - Zaps start unpowered with every node at zero. The Miller capacitor
       of 16 pF with the clamp's 3.1 pF of Cgd gives a Miller ratio of
       0.62.
     - zap: first rail peak 2.32 V at slow_cold and 2.50 V at slow_hot.
       The run without the Miller capacitor was made on the first cut
       only (3.48 V and 3.84 V) and not repeated.
       test_hbm_into_short: 1.26 A, 4.97 ns rise, 150 ns decay.
   * - DR5
     - With rhigh at fast_hot the trigger on-time fell under the hold
       settling time.
     - medium
     - rppd only, tau about 95 ns, and a rising trip near 0.6 of the rail.
     - trigger_ontime block testbench, now driving the clamp core as in
       the macro (outside CI): on-time 92.6 ns at fast_hot, 113.4 ns at
       tt and 136.1 ns at slow_cold, lag 0.34 V on a 1 us ramp to 3.0 V
       at slow_cold, no firing on the ramp. The crossings of the ranges
       give 92.6 to 136.1 ns (range crossings record).
   * - DR6
     - A hold block at standby bias needs tens of microseconds to clear
       a false trigger.
     - medium
     - The release sink Ms is on whenever the rail is below the hold
       level, limited near 0.18 mA, and draws nothing with the gate low.
     - bounce: 7.9 uA worst, ramp: 9.7 uA worst (fast_hot). standby:
       2.53 uA at tt.
   * - DR7
     - The 4 kV budget contradicted the 2 kV clamp budget.
     - low
     - Clamp of 16000 um, 1.79 V at 2.67 A at tt and 2.06 V at slow_hot
       with the gate at the drain.
     - clamp_iv block testbench as stated. zap4k (stretch): 4.31 to
       4.82 V, met at every corner.
   * - DR8
     - A MOS gate as the 2 pF pad load would distort by itself.
     - low
     - The pad load is 2 pF of kit MIM.
     - thd without the macro (outside CI, first cut, tt): -234 dBc. thd
       with the macro: -80.0 dBc worst.
   * - DR9
     - Four transients in one zap_pairs deck exceed a 60 s budget.
     - low
     - The four zaps run side by side in one transient.
     - The whole ``signoff run signoff/nicrail.toml`` took 6 min on 4
       pinned cores on the schematic, and 19.7 min on 8 cores with the
       extracted cells in CI (section 4). One extracted thd run takes up
       to 270 s, bounce 177 s, stability 68 s and zap_pairs 88 s, so the
       60 s deck budget is missed there and listed.
   * - DR10
     - Every zap and stability result assumed 100 pF of core decoupling,
       which the requirements do not grant.
     - high
     - The zap, zap_pairs and stability testbenches take the decoupling
       as a parameter, and own rows run them with none and with 1 nF.
     - zap with 0 and 1 nF: rail 4.88 V and pad 5.82 V worst. zap_pairs:
       pad 5.82 V worst. Stability with 0 and 1 nF: 93.5 deg or more.
   * - DR11
     - No testbench fired the trigger under power. A 3.6 V step in 20 ns
       from a regulator limited to 100 mA collapses the rail to about 1 V.
     - high
     - The step testbench fires the trigger from a stiff and a limited
       supply. The release sink works at a collapsed rail.
     - step: stiff 19.5 uA and limited 27.2 uA worst (slow_hot), the
       limited case over the 20 uA limit and listed (DR13).

3. Findings of the first cut
============================

The table gives each finding of the review of the first cut and of the
repair plan, with the fix in the circuits and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Test or run, and result
   * - DR12
     - The hold level was chosen by nodesets on 14 nodes and an
       operating point, and slow_cold mismatch samples landed on other
       states.
     - high
     - hold takes the level from a transient from zero. holding fires
       the clamp with 1.33 A for 50 ns and holds 100 uA to 1 A, read
       19 us later. The trigger's STAGE1 has a 2 Mohm leak, without which
       slow_cold held a 0.65 V state.
     - hold_level: 3.95 to 4.37 V over 30 samples. hold_level_corners:
       4.07 to 4.21 V. holding_rail: 3.85 to 4.26 V at every current and
       corner, so the fired and the unfired paths agree within 0.2 V at
       1 mA.
   * - DR13
     - The gate sink followed a lagging node, stayed off at a collapsed
       rail, and released abruptly at fast_hot.
     - high
     - UV is a logic high at the rail below the trip, Ms has the clamp's
       own gate drive at a collapsed rail, and a sense transistor limits
       it.
     - step: met at tt, slow_cold and fast_hot (10.6 to 17.7 uA).
       slow_hot gives 27.2 uA with the gate at 0.02 V, the hold bias still
       decaying, and is listed with five recorded attempts.
   * - DR14
     - The standby bias collapsed on a rail ramp, and the start-up
       overshot to 9.6 V.
     - high
     - rhigh bias resistor, a 3.3 pF rail-slope boost into the bias node,
       and a source side that is off only below the trip.
     - hold_startup_overshoot: 4.43 to 4.97 V. hold_detector_settling:
       over its 30 ns limit at every corner and listed with six recorded
       attempts.
   * - DR15
     - stability printed nothing for a current with no hold state, and
       swept only to 1 GHz.
     - high
     - The operating point has no nodeset, every current prints a margin,
       0 where there is no hold state or no falling crossing, and the
       sweep runs to 100 GHz.
     - hold_stability: 102.5 to 116.8 deg. hold_stability_core_decoupling
       with 0 and 1 nF: 93.5 to 123.5 deg.
   * - DR16
     - The locked zap, start-up and stability rows lacked their reasons,
       and own rows stood in.
     - medium
     - The lock now carries the reasons, and the stand-in rows are gone.
     - signoff run: the locked rows are judged directly.
   * - DR17
     - Block testbenches loaded their block with stand-ins.
     - medium
     - trigger_ontime drives the clamp core as in the macro, the false
       trigger runs in step through the limited supply, which settles at
       3.6 V at every temperature, and the hold block testbench is gone.
     - trigger_ontime at tt, fast_hot and slow_cold (outside CI) as in
       DR5. hold_line, a hold block testbench added later for the model
       fit, drives the clamp as in the macro, and holds the gate with a
       source only where it reads the block's output current.
   * - DR18
     - zap_no_refire read the gate against node 0.
     - low
     - The gate is read against VSS_CLAMP.
     - zap_no_refire: 0 at every corner.
   * - DR19
     - A fast release let the rail reach the hold level with 0.4 A still
       flowing, so the pad reached 6.24 V.
     - high
     - Release limit near 0.18 mA through 19 pF of Miller capacitance.
     - zap: the rail reaches 3.9 V 436 to 587 ns into the discharge,
       with 25 to 71 mA still flowing (zap testbench probe, outside CI),
       so the pad end of the slope budget holds. Pad in the hold phase
       5.82 V worst. zap_pairs prints the hold-phase pad peaks apart:
       5.82 V worst.
   * - DR20
     - A holding point read at 5 us fails a correct design at 100 uA.
     - medium
     - holding reads each point 19 us after the pulse, more than 3 C V / I
       at 100 uA with 100 pF.
     - holding at every corner as in DR12.
   * - DR21
     - A forced current that only rises never fires the clamp.
     - medium
     - holding fires the clamp with 1.33 A for 50 ns and prints a rail of
       0 where the clamp carried less than 0.5 A in the pulse.
     - holding: clamp peak 1.45 to 1.49 A at every corner.
   * - DR22
     - A 10% agreement on the rail peak checks mostly the hold level.
     - medium
     - The model check prints the first-phase rail and pad errors too,
       each held to 10% by an own row at every corner.
     - model_check on the extracted cells: rail 0.2 to 6.4%, first
       phase 3.5 to 5.8%, pad 4.3 to 5.9% (doc/model.rst).
   * - DR23
     - The clamp's Vgs at 100 mA is 0.74 V at fast_hot.
     - medium
     - The release sink's gate sits at the rail itself below the trip, so
       it has the clamp's own drive at any collapsed rail.
     - step at every corner: the limited rail collapses to 0.79 V at
       fast_hot and 0.98 V at slow_cold and is released as in DR13.

4. Findings on the extracted cells
==================================

The macro configuration now judges every row on the extracted leaf
cells. The table gives the result of each finding of section 3 there,
from ``signoff run signoff/nicrail.toml`` with the drawn cells in the CI
run on a clean clone (8 cores, 19.7 min), worst over the four corners. DR16 and DR17 concern
the configuration and the block testbenches and do not change.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Id
     - Result on the extracted cells
     - Change made for the drawn cells
   * - DR12
     - hold_level: 3.95 to 4.40 V over 30 samples. hold_level_corners:
       4.13 to 4.30 V. holding_rail: 3.94 to 4.30 V.
     - None.
   * - DR13
     - step: 10.2 to 26.1 uA, missed at slow_hot (26.1 uA) and slow_cold
       (25.6 uA) and listed.
     - The drawn flag inverters held the release off for about 600 ns at
       the collapsed rail (162 uA at tt). HOLDN and HOLDB now have 2 Mohm
       pulls to their state below the trip (note on the flag inverters).
   * - DR14
     - hold_startup_overshoot: 4.45 to 4.79 V. hold_detector_settling:
       31.1 to 54.8 ns, listed.
     - None.
   * - DR15
     - hold_stability: 102.4 deg. With 0 and 1 nF: 87.2 deg. Every
       current has an operating point.
     - The first extracted run found no operating point at 1 mA. It
       converges in the later runs, which have both the flag inverter
       pulls and the KLU solver; which of the two mended it was not
       tested.
   * - DR18
     - zap_no_refire: 0 at every corner.
     - None.
   * - DR19
     - zap: rail 4.94 V and pad 5.89 V (slow_cold); 4.96 V and 5.90 V
       with 1 nF of core decoupling.
     - None since the divider change.
   * - DR20, DR21
     - holding: as in DR12, every fixture fired.
     - None.
   * - DR22
     - model_check: rail 0.2 to 6.4%, first phase 3.5 to 5.8%, pad 4.3
       to 5.9%.
     - None.
   * - DR23
     - step: the limited rail collapses to 0.79 to 0.98 V and is
       released as in DR13.
     - As in DR13.


5. Findings on the drawn core
=============================

The review of the drawn core found that the hold phase, not the
discharge, set the 2 kV peaks, and that the loop balance moved with the
bias boost. The hold block was changed as the note on the hold-phase
overshoot describes. Figures come from ``signoff run
signoff/nicrail.toml`` on the extracted cells at revision 7b20db4 (29.8
min on 8 cores), worst over the four corners unless named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR24
     - The 2 kV rail and pad peaks at slow_cold (4.94 V, 5.89 V) came
       from the hold phase, because the trip divider's fast ratio was
       0.24, and across 30 samples there the rail row held only below
       3 sigma.
     - high
     - Fast ratio 0.28, at the loaded DC ratio of the cold trip. The sink
       mirror lost its source resistor and both halves of the output
       stage are gated by the release flag, so the trip no longer moves
       with the boost. The flag has hysteresis, and the rail-slope boost
       charges a node of its own.
     - zap: rail 4.66 V and pad 5.61 V (slow_cold). zap_hold_peak: 4.34 to
       4.66 V, missed at slow_cold and listed with eight recorded
       attempts. zap_rail_peak_mismatch_slow_cold: 4.60 to 4.74 V, mean
       4.66 V and sigma 40 mV, 8.7 sigma under 5.0 V; the pad 5.61 to
       5.67 V. step_release: 4.1 to 16.3 uA, now met, and 9.0 to 12.9 uA
       over 30 samples at slow_hot (signoff sim, step bench). In a
       probed rerun of the slow_cold zap the trip inputs cross on the
       release at a rail near 4.03 V, against a 1 mA hold level of
       4.06 V, and the flag rises about 80 ns later near 4.5 V, which
       sets the peak.
   * - DR25
     - After its overshoot the tt rail fell from 4.58 to 3.95 V, and to
       3.67 V on one mismatch sample.
     - medium
     - As DR24. The undershoot came from the same shifted balance, which
       held the rail low while the boost decayed.
     - zap_hold_ring: 0 to 0.012 V at every corner, 0 to 0.013 V over the
       tt and slow_cold samples.
   * - DR26
     - The rail after a fired clamp fell from 4.13 V at 1 mA to 3.94 V at
       1 A at slow_cold.
     - low
     - The cause, the gate-keyed boost against the sink resistor, is in
       the note on the holding slope. The resistor was removed for DR24.
     - holding: 4.03 to 4.16 V at slow_cold from 100 uA to 1 A, and 4.03
       to 4.38 V at every corner, rising with current. The model's gm now
       comes from the hold block's output current against the rail, and
       its hold level from the rail at 1 mA (doc/model.rst).


6. Findings on the hold phase
=============================

The review of the finished macro found that the hold phase did not act
as one proportional loop. The release sink worked while the discharge
still flowed, the rail sagged after its peak, a resistively fed rail
oscillated, and some rows had no mismatch run. The hold block was made
one continuous loop with an expansive sink and source, and the zap now
runs to 5 us (note on the switched hand-over). Figures come from
``signoff run signoff/nicrail.toml`` on the extracted cells at the
revision that records this section (47.9 min on 8 cores, with two other
simulations on the machine for part of it), worst over the four corners
unless named. Schematic figures come from ``signoff sim`` with
``--schematic`` at revision 51d706e, as named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR27
     - In every 2 kV zap the release sink acted while current flowed, and
       the loop itself made the highest rail of the zap (4.66 V at
       slow_cold).
     - high
     - One continuous loop from the end of the trigger's pulse. The sink
       and the source act at all times, and the HOLD flag drives only
       the release sink Ms. Ms still acts from the end of the trigger's
       pulse until HOLD rises near the hold level, and it is not faded
       by a level of its own (listed as hold_release_level).
     - zap_hold_peak: 4.37 to 4.60 V, missed at fast_hot by 1.5 mV.
       With 0 and 1 nF: 4.36 to 4.65 V, missed with 1 nF at fast_hot and
       slow_cold. The peak comes from a second climb near 0.8 us (note
       on the late climb). zap_rail_peak: 4.60 V, met.
   * - DR28
     - After the peak the rail sagged to 3.60 V (tt) by 5 us, and the
       ring row could not see it.
     - high
     - Expansive sink and source (Mon and Mop, each driven through Re or
       Rep from a diode replica). The gate slew 0.1 V under the hold
       level is 0.25 to 0.3 V/us at tt (schematic), short of the
       0.6 V/us of the plan (listed as hold_gate_slew). New row
       zap_hold_window, computed in benches/measure.py and tested on
       known, sagging and rebounding waveforms.
     - zap_hold_window: the lowest rail after the entry into 3.8 to
       4.6 V is 3.93 V (fast_hot, at 5 us), and the high side misses as
       zap_hold_peak. On 30 samples at tt and slow_cold, 15 of 60 leave
       the window, 3.735 to 4.940 V, because the hold level spreads with
       sigma 0.146 V (listed). zap_hold_ring: 0 at every corner and
       sample.
   * - DR29
     - A rail fed through 10 kohm from 24 V, with a supply that cannot
       sink, swung from 3.89 to 4.78 V at slow_cold.
     - high
     - As DR27. The flag no longer switches the output.
     - holding_resistive at 1, 2 and 10 mA: 0.002 mV or less at every
       corner, against 10 mV. The start-up ramp, a forced current, still
       limit-cycles on 3 of 30 samples at slow_cold and stops on a
       fourth (note on the start-up limit cycle), through the release
       flag.
   * - DR30
     - step_release was judged at the corners only.
     - medium
     - Own row step_release_mismatch, 30 samples at slow_cold and at
       slow_hot.
     - step_release: 2.7 to 10.1 uA. step_release_mismatch: 2.6 to
       12.4 uA at slow_cold and 5.3 to 7.4 uA at slow_hot, met.
   * - DR31
     - The rail at which the clamp first acts from standby had no
       mismatch run.
     - medium
     - Own rows hold_startup_overshoot_mismatch (mean plus 3 sigma) and
       hold_startup_mismatch (worst sample), 30 samples at slow_cold.
       The start-up deck now prints a hold level of 0 V when the rail
       still swings by more than 10 mV over its last 5 us. The datasheet
       gives the start-up peak as its own figure.
     - hold_startup_overshoot: 4.89 to 5.02 V, missed at slow_cold. On
       the 29 samples that run through: 4.80 to 5.41 V, 19 over 5.0 V,
       mean plus 3 sigma 5.51 V. Samples 1, 8 and 10 cycle, and sample
       28 stops inside the cycle (listed). The schematic reads 4.60 to 5.06 V, mean
       plus 3 sigma 5.11 V, with no cycle.
   * - DR33
     - ``.ci/run`` took 45.7 min against the 30 min aim.
     - medium
     - Largest time steps apart from print steps, save lines, the AC run
       of stability on its transient operating point, and a shorter
       largest step only where figures moved (doc/cpu_time.rst).
     - By the estimate of doc/cpu_time.rst the decks of the earlier
       rows fell from about 264 to 176 CPU minutes, but the new rows add
       60 step samples, 30 start-up samples and a zap of 5 us. The last
       CI run before this revision took 41.5 min (2492 s) on 8 cores, and
       the runs of the macro sign-off above took 21131 s in all (listed
       as deck_time_budget).
   * - DR34
     - Start-up cycle stated for slow_cold samples only, core-alone phase
       margin given as the macro's, and steering avalanche at the 2 kV
       pad peak unstated.
     - medium
     - Statements narrowed.
     - Start-up testbench, tt mismatch and ss, -40 C, bcs: cycles
       (hold_startup_mismatch, listed).
