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

On the start-up testbench the schematic does not cycle. Its 30 samples
at slow_cold
(``signoff sim signoff/nicrail.toml startup --schematic --corner
slow_cold --samples 30 -j 2``, same revision and start-up deck) swing by
0.001 mV or less over 55 to 60 us and peak at 4.60 to 5.06 V. There the
hold level spans 3.725 to 4.352 V (sigma 0.125 V), and sample 8 settles
under 3.8 V. The mismatch of a sample is drawn in the order of the
netlist's instances, so a sample number names other draws on the
schematic than on the extracted cells, and no sample can be compared
across the two.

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

Which parasitics matter was found on copies of the run folders of the
extracted macro (every cell extracted, so that each sample keeps its
draws), with groups of the hold cell's wiring capacitors removed:

- with the wiring capacitors of the steering, clamp and trigger cells
  removed, sample 1 still cycles;
- with all of the hold cell's removed, samples 8 and 10 settle;
- on sample 8, removing those of any one of P4, D1 and D2, Q4 with GCX
  and VREP, or P3 with PP, D3 and D4 stops the cycle, and removing those
  of A and B, PB, the flag nodes, or VREPP and SP does not.

So the roughly 70 fF that the drawn cell adds at the preamplifier and
output nodes slows the loop enough to tip the marginal samples over. A
netlist with the extracted hold cell and the schematic of the other
cells does not cycle on its own 30 samples, so it cannot judge a fix.

Attempts
--------

Each attempt was judged on the same copies of the extracted macro, on
samples 1, 8 and 10, and the rows at the four corners with no samples
were run with the extracted hold cell and the schematic of the other
cells. The baseline there meets hold_stability_core_decoupling with
78.1 deg.

.. list-table:: Attempts on the start-up limit cycle
   :header-rows: 1
   :widths: 6 30 30 34

   * - No.
     - Change
     - Samples 1, 8 and 10, peak
     - Rows at the corners
   * - 1
     - Cp4 removed
     - 4.57, 4.75 and 4.57 V, none cycles
     - zap_hold_window falls to 3.32 V at slow_cold, phase margin with
       1 nF 62.4 deg, and step and holding_resistive runs stop on a
       time step too small
   * - 2
     - Cp4 at 0.3 pF
     - 4.79, 4.97 and 4.80 V, none cycles, and none of the 30 samples
       (peak 4.65 to 5.14 V, mean plus 3 sigma 5.18 V)
     - phase margin with 1 nF 48.6 deg at fast_hot (0.43 pF gives
       56.3 deg); hold_startup_overshoot met with 4.91 V
   * - 3
     - Mcx at 48 um
     - sample 1 still cycles, 5.18 and 5.01 V
     - not run
   * - 4
     - HOLD falls at a quarter of the sink side (Mhs 1 um, Mhs2 9 um)
     - 4.94, 5.12 and 4.95 V, none cycles
     - phase margin with 1 nF -3.1 deg at tt, and a holding_resistive
       run stops on a time step too small

Cp4 also sets the first peak of the start-up: without it the nominal
peak at slow_cold falls from 5.01 to 4.65 V. The phase margin with 1 nF
is not monotonic in Cp4 (78, 56, 49 and 62 deg at 0.6, 0.43, 0.3 pF and
none), because a second crossing near 0.5 MHz comes and goes, so none
of these was drawn.

Reach
-----

The cycle is not confined to slow_cold samples. At revision 183d47d the
start-up testbench on the extracted cells (``signoff sim
signoff/nicrail.toml startup --corner tt --samples 30 -j 8``) settled on
28 of 30 samples at tt, and the runs of samples 1 and 15 stopped on a
time step too small. Run again from copies of their folders with a
largest step of 5 ns, sample 1 swings from 3.57 to 5.28 V over 55 to
60 us, and sample 15 settles at 4.24 V. With nominal devices at ss and
-40 C with bcs passives the rail swings from 3.58 to 5.53 V (nicrail
range crossings, section 2). At both points the hold testbench, whose
1 mA is reached in 2 us, settles (``signoff sim signoff/nicrail.toml
hold --corner tt --samples 30 -j 8``, 4.06 V on tt sample 1, and 4.13 V at
ss and -40 C, with no swing over 35 to 40 us in copies of the run
folders that print the highest and lowest rail), so the hold-level rows
do not see the cycle.

Status
------

hold_startup_overshoot, hold_startup_overshoot_mismatch and
hold_startup_mismatch stay listed. The locked hold_startup row is judged
at the four corners, where the probed tt and slow_cold runs settle. A
fix has to take the release from a level that does not move with the
detector, or make the source let go of the gate below the hold level
without the phase margin that Cp4 now buys at 1 nF.
