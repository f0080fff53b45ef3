=============================
nicrail design review record
=============================

1. Scope
========

The plan was reviewed against the specification before the first circuit
was drawn, and a second review added two cases later. Every finding below
was worked again on the first-cut schematic. The figures come from the
schematic at the named corner, from ``signoff run signoff/nicrail.toml``
unless a block testbench or an outside-CI run is named. No layout exists
yet, so no figure is extracted.

2. Findings
===========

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
       first peak 2.23 to 2.43 V, hold phase 1.76 to 1.94 V. The zap on
       the mismatch sample with the highest hold level is not run yet and
       is listed.
   * - DR2
     - The plan took the junction knee to be set per finger and expected
       1.25 V of steering drop at 1.33 A.
     - high
     - The kit model scales the well resistance with the fingers of one
       device and adds a junction-side resistance of 5000 l over w, so the
       1.25 V budget is out of reach inside the leakage limit. The
       steering uses single 10 um fingers with source and drain on the
       pad, and the clamp was doubled to 16000 um to keep the rail low.
     - steer_vf block testbench, tt: PMOS 3.50 to 3.69 V and NMOS 1.83 to
       2.03 V at 1.33 A over -40 to 125 C. zap_pairs: 5.61 V worst pad
       peak (slow_cold). The run on the extracted netlist waits for the
       layout.
   * - DR3
     - A fast rail climb after time-out re-fired the trigger.
     - high
     - Gate-keyed sink limited by 2 kohm, and a Schmitt input stage in the
       trigger whose falling trip sits near 0.35 of the rail.
     - zap: 0 gate rebounds at every corner. trigger_ontime block
       testbench: no re-fire at tt, slow_cold and fast_hot. The gate
       release block test in hold_loop at tt shows one rebound with 1 A
       forced, and the rail then settles at 5.49 V, so the loop does not
       hold 1 A yet (listed with the stability row).
   * - DR4
     - The HBM edge rises at 0.5 A/ns or more, so a clamp on at 1.5 ns is
       too late for 100 pF of decoupling.
     - medium
     - Zaps start unpowered with every node at zero. The Miller capacitor
       of 16 pF with the clamp's 3.1 pF of Cgd gives a Miller ratio of
       0.62.
     - zap: first rail peak 2.26 V at slow_cold and 2.43 V at slow_hot.
       Without the Miller capacitor (outside CI): 3.48 V and 3.84 V, pad
       5.61 V and 5.83 V. test_hbm_into_short: 1.26 A, 4.97 ns rise,
       150 ns decay, with 4.0 uH (3.4 uH gave 4.3 ns).
   * - DR5
     - With rhigh at fast_hot the trigger on-time fell under the hold
       settling time.
     - medium
     - rppd only, tau about 95 ns, and a rising trip near 0.6 of the rail.
     - trigger_ontime block testbench: on-time 77.8 ns at fast_hot, lag
       0.40 V on a 1 us ramp to 3.6 V at slow_cold. ramp: met at every
       corner.
   * - DR6
     - A hold block at standby bias needs tens of microseconds to clear
       a false trigger.
     - medium
     - The gate-keyed sink Ms is on whenever the rail is below the hold
       level, limited near 0.3 mA, and costs nothing with the gate low.
     - bounce: 5.7 uA worst, ramp: 4.3 uA worst (fast_hot). standby:
       1.26 uA at tt. At slow_cold the sink cannot turn on below a rail of
       about 0.85 V, which leaves a collapsed-rail state (see DR11).
   * - DR7
     - The 4 kV budget contradicted the 2 kV clamp budget.
     - low
     - Clamp of 16000 um, 1.79 V at 2.67 A at tt and 2.06 V at slow_hot
       with the gate at the drain.
     - clamp_iv block testbench as stated. zap4k: 3.0 to 3.3 V at tt and
       the slow corners, 7.35 V at fast_hot, so the stretch row is missed.
   * - DR8
     - A MOS gate as the 2 pF pad load would distort by itself.
     - low
     - The pad load is 2 pF of kit MIM.
     - thd without the macro (outside CI, tt): -234 dBc. thd with the
       macro: -80.0 dBc worst.
   * - DR9
     - Four transients in one zap_pairs deck exceed a 60 s budget.
     - low
     - The four zaps run side by side in one transient.
     - The whole ``signoff run`` takes 1 min 48 s on 8 cores.
   * - DR10
     - Every zap and stability result assumed 100 pF of core decoupling,
       which the requirements do not grant. A small core lets the rail run
       up before the clamp conducts, and 1 nF lowers the second pole of
       the hold loop.
     - high
     - The zap, zap_pairs and stability testbenches take the decoupling
       as a parameter, and own rows run them with none and with 1 nF, the
       stated maximum.
     - zap with 0 and 1 nF: rail 2.05 to 2.41 V. zap_pairs with 0 and
       1 nF: pad 5.61 V worst. Stability with 0 and 1 nF: 83 deg or more
       where a crossing and a hold state exist, but several points give
       no value, so the row is listed.
   * - DR11
     - No testbench fired the trigger under power. A 3.6 V step in 20 ns
       from a regulator limited to 100 mA fires it, the clamp pulls the
       rail to about 1 V, and the gate sink must still work there.
     - high
     - The step testbench fires the trigger from a stiff and a limited
       supply. Ms is driven from the rail through UV, so it works at a
       collapsed rail.
     - step: stiff supply 8.0 uA worst (slow_cold). With the limited
       supply the clamp stays on at the full 100 mA at tt and slow_cold,
       so the row is unmet and listed after three recorded attempts. The
       stability testbench finds the same collapsed-rail states at
       slow_cold.
