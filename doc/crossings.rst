=========================
nicrail range crossings
=========================

1. Runs
=======

Each block's shortest testbench was run once on the schematic, outside
CI, at the crossings of the specified ranges that the four sign-off
corners leave out. The corners are defined in
``crossings/nicrail_crossings.toml``, and ``make crossings`` runs every
bench at every corner, one after the other. Each run below was made with
the command

    signoff sim crossings/nicrail_crossings.toml BENCH --corner CORNER

and trigger_ontime at tt and fast_hot with ``signoff/nicrail.toml`` for
comparison. The table lists the crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - res, cap, hbt
   * - slow_cold
     - ss
     - 3.0 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 3.0 V
     - 125 C
     - bcs
   * - fast_wcs_passives
     - ff
     - 3.3 V
     - 27 C
     - wcs
   * - slow_bcs_passives
     - ss
     - 3.3 V
     - 27 C
     - bcs

2. Results
==========

The table gives the figures that each bench prints, from ``make
crossings`` at revision 7b20db4 after the hold block's change. Each
bench works at every crossing of the table. Only these shortest
testbenches were run there, so the table does not show that every row
of the specification is met at the crossings. The hold detector's
settling misses its own 30 ns limit at the crossings as it does at the
sign-off corners, and is listed in signoff/pending. At ss and -40 C
with best-case passives the hold loop limit-cycles (section on the
start-up hold below).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - slow_cold
     - fast_hot_low
     - fast_wcs_passives
     - slow_bcs_passives
   * - steer_vf
     - leak_na at 0.2 V to VDD - 0.2 V
     - 0.0015
     - 24.2
     - 3.69
     - 0.023
   * - steer_vf
     - pmos_vf_1a33_27 (V)
     - 3.633
     - 3.633
     - 3.633
     - 3.633
   * - clamp_iv
     - clamp_v_1a33 (V)
     - 1.460
     - 1.397
     - 1.314
     - 1.505
   * - clamp_iv
     - clamp_v_2a67 (V)
     - 1.835
     - 1.815
     - 1.671
     - 1.915
   * - clamp_iv
     - off_ua at the corner supply
     - 0.000001
     - 1.30
     - 0.0064
     - 0.00016
   * - trigger_ontime
     - on_time_ns
     - 136.1
     - 92.6
     - 134.6
     - 93.0
   * - trigger_ontime
     - rc_lag_v on a 1 us ramp
     - 0.34
     - 0.23
     - 0.38
     - 0.25
   * - trigger_ontime
     - fires on the ramp, re-fires after time-out
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - hold_settle
     - detector_settle_ns
     - 79.6
     - 57.8
     - 52.1
     - 86.8

The steering forward drops do not move with the device corner, because
the kit's junction and access resistances are the same in every corner.
The trigger fires on the 20 ns step to 3.6 V at every crossing, as
intended, and does not fire on the VSS bounce. At the sign-off corners
trigger_ontime gave 113.4 ns at tt and 92.6 ns at fast_hot.


Bounce soon after power-up, fast and cold
-----------------------------------------

Command, schematic, run once outside CI (also the last line of ``make crossings``)::

    signoff sim crossings/nicrail_crossings.toml bounce_early --corner fast_cold

Result at ff, -40 C, 3.6 V, before the hold block's change of the note
on the hold-phase overshoot: 390.4 uA with VSS pulled down and 191.8 uA
with VSS pushed up, from 1 to 3 us after a bounce 5 us after the supply
ramp, with the clamp gate at 0.08 V at most. The cause was a release
flag left halfway while the preamplifier recovered. With the changed
block (revision 7b20db4): 3.2 and 3.4 uA, met.


Holding with the core alone
---------------------------

Command, schematic, run once outside CI (also in ``make crossings``)::

    signoff sim crossings/nicrail_crossings.toml holding_core --corner tt,slow_cold

Result before the gate bleed: at 100 uA the rail read 1.33 V at tt and
0.58 V at slow_cold, against 3.8 V; at 1 mA to 1 A it read 3.92 to
4.16 V. With the 1 Mohm gate bleed in the hold block: 3.94 to 4.21 V at
tt and 3.93 to 4.23 V at slow_cold, every current, met. The cause is in
the failure notes. The bounce_early run above was repeated with the
bleed: 389.6 and 191.7 uA, unchanged. With the changed hold block
(revision 7b20db4): 4.13 to 4.24 V at tt and 3.98 to 4.15 V at
slow_cold.


Start-up hold, slow and cold with best-case passives
----------------------------------------------------

Commands, extracted layout, run once outside CI at revision 183d47d,
with a scratch copy of ``signoff/nicrail.toml`` in build/check, not
kept, that adds the corner slow_cold_bcs (ss devices, 3.0 V, -40 C, res,
cap and hbt at bcs)::

    signoff sim build/check/nicrail_scratch.toml startup --corner slow_cold_bcs --samples 0 -j 1
    signoff sim build/check/nicrail_scratch.toml hold --corner slow_cold_bcs --samples 0 -j 1

Result: failing. With 1 mA brought in from standby over 20 us (startup
testbench), the hold loop limit-cycles, and the rail swings from 3.58 to
5.53 V over 55 to 60 us, so the testbench prints a hold level of 0 V
against 3.8 to 4.6 V. Its start-up peak is 5.53 V against 5.0 V. With
1 mA reached in 2 us (hold testbench) the rail settles at 4.13 V. At the
sign-off corner slow_cold, with wcs passives, both testbenches settle
(4.09 V in the sign-off run at revision a473562). The cause is the
release sink switched by the HOLD flag, listed as hold_release_level in
signoff/pending.
