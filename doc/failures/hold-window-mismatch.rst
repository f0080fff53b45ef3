Hold window across mismatch
===========================

On the 30 fixed-seed samples at tt and at slow_cold, 15 of the 60 zaps
leave the 3.8 to 4.6 V hold window on the extracted cells: the rail
spans 3.735 to 4.940 V after its entry into the window (zap bench,
``signoff run signoff/nicrail.toml`` at the revision that adds this note).
The nominal zaps stay inside it at every corner apart from the 1.5 mV and
50 mV misses of the hold-phase peak (note on the late climb).

Cause
-----

The window is the hold level plus or minus 0.4 V, and the hold level
itself spreads by nearly that much. The hold bench reads 3.91 to 4.57 V
over the 30 samples at tt, with a mean of 4.18 V and a sigma of
0.146 V, so its own 3 sigma is 0.44 V. The samples that leave the
window are those with a high or a low level:

- samples 8, 20, 23 and 30 climb past 4.6 V at both corners, and
  samples 9, 15 and 26 at slow_cold, up to 4.94 V (slow_cold sample
  30). Their levels at tt are 4.24 to 4.57 V. The zap waveform of
  slow_cold sample 30 shows the second climb of the note on the late
  climb, from 4.64 V at 0.8 us to 4.94 V at 0.95 us, with the gate
  falling while the rail climbs;
- samples 19 and 24, with levels of 3.96 and 3.91 V at tt, sag under
  3.8 V at both corners, to 3.735 and 3.741 V at slow_cold.

The spread comes from the input offset of the trip detector and the
preamplifier. A 1 mV offset between A and B moves the trip by about
25 mV on the rail, because the detector turns 1 V on the rail into only
about 39 mV between A and B (note on the detector settling).

Attempts
--------

The attempts below are those of the note on the switched hand-over, on
the schematic at the four corners.

.. list-table:: Attempts on the hold-level spread
   :header-rows: 1
   :widths: 50 50

   * - Change
     - Result
   * - Preamplifier at four times its area
     - hold-level sigma 64 mV, but ramp_release, bounce_release and
       step_release missed
   * - Input pair at four times its area
     - hold-level sigma 94 mV, and the same three rows missed
   * - Trip resistor XRsh at 419 um
     - centres the nominal level in its window, with no change to the
       spread

Status
------

zap_hold_window_mismatch stays listed. The window needs a hold-level
sigma near 50 mV and a hold-phase peak within 0.24 V of each sample's own
level. A trimmed or chopped trip reference, or a larger detector with a
faster recovery after a fast rail event, would be the next step.
