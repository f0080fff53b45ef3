Limit cycle on the start-up ramp
================================

On the extracted cells at slow_cold, the 1 mA start-up ramp (startup
bench, 100 pF of core decoupling) peaked at 5.02 V on the nominal
circuit and at up to 5.41 V on the 30 mismatch samples, and the run of
sample 28 stopped at 16.4 us on a time step too small in a pnp of the
hold block (``signoff sim signoff/nicrail.toml startup --corner
slow_cold --samples 30 -j 8``, revision 9b52724).

Cause
-----

The schematic does not cycle. The same 30 samples at slow_cold on the
schematic (``signoff sim signoff/nicrail.toml startup --schematic
--corner slow_cold --samples 30 -j 2``, same revision and start-up deck)
swing by 0.001 mV or less over 55 to 60 us and peak at 4.60 to 5.06 V,
so the wiring of the drawn hold cell makes the difference. There the
hold level spans 3.725 to 4.352 V (sigma 0.125 V), and sample 8 settles
under 3.8 V.

Probed reruns of samples 1, 8, 10 and 28 (rail, gate and REL saved, from
a copy of each run folder) show a relaxation cycle of about 3.7 us that
goes on after the ramp has reached 1 mA. The nominal runs at tt and
slow_cold, probed the same way, settle after one act, with no swing over
55 to 60 us.

In each cycle of sample 28:

- the rail falls from its peak at about 0.6 V/us with the gate almost
  still near 0.6 V. The source is on at its cap (Mcasp), and its current
  only matches the Miller current of the falling rail, so the gate cannot
  rise. The clamp draws about 1.06 mA, the forced 1 mA plus the current
  out of the decoupling;
- the trip inputs cross near 3.7 V, not at the 4.09 V hold level, and the
  sink then turns on, but through Mcx, whose gate follows X, it is capped
  at a few microamperes at this rail and temperature;
- the rail passes under the flag's falling level (3.52 V in sample 28,
  3.87 to 4.39 V in the others). HOLD falls, REL rises, and the release
  sink (0.18 mA) pulls the gate from 0.58 to 0.27 V in about 0.25 us;
- the clamp turns off, the rail climbs at about 5 V/us, HOLD rises again
  near 4.76 V and clears REL. The Miller current of the climb lifts the
  gate back to 0.58 V, and the rail peaks at 5.2 to 5.4 V before it
  falls again.

So the release sink is still switched by a flag taken from the trip
detector, which falls only a little under each sample's hold level. The
plan's review asks for a release that fades between 3.6 V and the lowest
trip, referred to a level independent of the detector, and that is not
built.

The start-up deck read the hold level as the mean rail over 55 to 60 us,
which was 4.09 to 4.47 V on the swinging samples. It now also prints the
swing over that span, and a swing over 10 mV prints the hold level as
0 V, so that the row sees the cycle.

Attempts
--------

No change aimed at this cycle is recorded. The attempts on the start-up
peak before it was found (the boost capacitor XCb at 0.6 and 0.86 pF and
Cp4 at half its value, in the note on the late climb) were judged on the
nominal peak and not on the samples.

Status
------

hold_startup_overshoot, hold_startup_overshoot_mismatch and
hold_startup_mismatch stay listed. The locked hold_startup row is judged
at the four corners, where the probed tt and slow_cold runs settle.
The fix has to take the release from a level that does not move with the
detector, and give the sink its strength at a low X at slow_cold.
