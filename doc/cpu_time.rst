=====================================
nicrail sign-off: CPU time of benches
=====================================

1. Cost of an extracted run
===========================

Every row of the macro configuration, signoff/nicrail.toml, is simulated
on the extracted leaf cells inside the top-level netlist, with the rail
wire loads and sense lines. One macro with its fixture is 11,718 circuit
equations. Each steering cell is 500 PSP transistors, the clamp 320
fingers, and the hold block about 300 devices and 1900 parasitic
capacitors.

Device evaluation sets the cost. In the zap at tt, ngspice spent 53 s of
its 65 s of analysis loading the matrix, 5 s factoring it and 1 s solving
it, and the other transient benches show a similar split. A run therefore
costs about 10 ms of CPU for each Newton iteration and each macro in the
deck (bounce holds 4 macros, holding 5), plus about 6 s to read the kit's
models and expand the netlist. Saving fewer vectors does not change the
iterations, so it cuts memory and not CPU time.

The time points of most benches were set by their largest time step
rather than by the truncation error. A transient with no TMAX takes the
smaller of its print step and a fiftieth of the run as its largest step
(ngspice User's Manual, section .TRAN: Transient Analysis). The zap ran 3
us in steps of at most 2 ns and hold_settle ran 20 us at standby in steps
of at most 1 ns, and thd was given its 10 ns print step as TMAX, although
the tolerances allow much longer steps over most of each run.

2. Measurement
==============

Each bench was run once at tt on the extracted cells of build/layout
(``make venv layout model``) with

    signoff sim signoff/nicrail.toml BENCH --corner tt --samples 0 -j 1 --out build/signoff/NAME

adding ``--at cdecap=100p`` for zap_pairs and stability, and ``--at
vdd=3.0`` or ``--at vdd=3.6`` for thd, which has no nominal point. The
figures before the changes come from revision e5b2352. The figures after
them come from the decks of revision 264fef4. Its runs of thd, holding,
stability, bounce, hold, startup, ramp, standby and hold_settle were made
at revision 71b6c6f, whose decks for these benches hold the same
simulation lines. Its zap runs at tt come from the run of every corner,
point and sample in section 4, made with ``-j 3``, and a run of the zap at
tt at revision 264fef4 printed the same figures.

Two lines were added at the end of each deck's control block for the
measurement only and are not committed. ``rusage all`` prints ngspice's
iteration and time-point counts, and a ``shell`` line prints the user plus
system CPU time of the ngspice process from /proc, because the ngspice 45
build of this machine reports elapsed time, not CPU time, under rusage.
The CPU time covers the whole ngspice process, netlist reading included,
and not signoff's own extraction.

The machine has 8 cores and was shared with other simulations while these
runs were made, with at most 3 of these runs at once. Runs of the same
deck with the same iterations took 54.1 and 61.5 s (zap), 275.7 and 307.7
s (thd) and 51.8 and 67.3 s (zap4k), so a single CPU time is known to
about 12% at best and 30% at worst. The iteration counts do not depend on
the load.

3. CPU time of each bench
=========================

The table gives the CPU time of one run of each bench at tt on the
extracted cells before and after the deck changes, with the Newton
iterations of the run. stability resets the circuit for each of its four
clamp currents, so its iterations are those of the last current only.
zap_pairs, zap4k, step and leakage are unchanged.

============  ==============  ==========  ==========  =======  =======
Bench         Circuit         Iterations  Iterations  CPU (s)  CPU (s)
                              before      after       before   after
============  ==============  ==========  ==========  =======  =======
zap_pairs     4 macros        2500        2500        97.7     97.7
zap           1 macro         5007        3199        61.5     35.3
zap4k         1 macro         5134        5134        49.2     49.2
hold          1 macro         1619        1320        18.1     18.5
holding       5 macros        5883        5123        297.3    269.3
stability     2 cores         6882        3441        172.1    110.2
startup       1 macro         1766        1418        19.1     21.1
ramp          2 macros        1994        1700        42.4     46.0
bounce        4 macros        5167        4644        218.9    225.0
step          2 macros        1931        1931        39.1     39.1
thd, 3.0 V    1 macro         39431       14851       357.5    136.9
thd, 3.6 V    1 macro         31645       7856        275.7    69.9
leakage       1 macro         2853        2853        26.5     26.5
standby       1 macro         1746        1458        19.3     17.7
hold_settle   hold, clamp     42433       2559        105.6    7.5
============  ==============  ==========  ==========  =======  =======

The zap with 0 and 1 nF of core decoupling took 57.8 and 55.3 s before
and 38.7 and 42.2 s after. stability took 243.4 and 223.9 s before and
126.9 and 122.0 s after at the same two points. hold, startup, ramp,
bounce and standby lost 10 to 20% of their iterations, which is within the
spread of a single CPU time. Netlist reading is a large part of the short
runs, and bounce spends much of its work on rejected time points (526 of
1766).

The block benches of the configuration have no row in the macro run, but
model_check runs steer_vf, clamp_iv, trigger_ontime, hold_line,
hold_settle and zap at each corner. The next table gives their CPU times
at tt before the changes. trigger_refire finished its transient (30,153
time points) but did not end within signoff's 30-minute limit, because
its count of driver turn-ons loops over every time point in the control
language.

==============  ==========
Bench           CPU (s)
==============  ==========
steer_vf        70.6
clamp_iv        36.9
trigger_ontime  81.3
trigger_refire  over 1800
pad_cap         2.6
hold_line       52.0
tlp             18.4
==============  ==========

4. Deck changes
===============

Every change leaves the circuit, the stimulus, the run length, the print
step, reltol and the list of printed figures as they were. The print step
still sets the grid of linearize, so the zap readout and the THD read the
same samples. The table gives each change, with the earlier largest step in
parentheses, and the largest change of any printed figure at tt on the
extracted cells against the unchanged deck.

===========  ====================================  ==================================================
Bench        Change                                Largest figure change at tt
===========  ====================================  ==================================================
zap          TMAX 5 ns (2 ns), save lines          rail_peak_v +0.4 mV (+0.01%), pad_hold_peak_v
                                                   +0.4 mV, rail_hold_ring_v +0.1 mV
thd          TMAX 50 ns (10 ns), save v(pad0)      thd_dbc -76.61 to -76.60 dBc at 3.0 V, none at
                                                   3.6 V
stability    AC run keeps its operating point      none, at 100 pF, 0 and 1 nF
             (keepopinfo), no separate op
hold_settle  TMAX 50 ns (1 ns), trtol 1, save      detector_settle_ns 63.92 to 63.99 ns (+0.11%)
             lines
holding      TMAX 200 ns (50 ns), save lines       rail_settled_v +0.03 mV
bounce       TMAX 200 ns (50 ns), save lines       clamp_after_ua +0.0018 uA (+0.06%)
hold         TMAX 1 us (200 ns), save v(vdd)       rail_at_1ma_v +0.002 mV
startup      TMAX 1 us (200 ns), save v(vdd)       startup_peak_v +0.3 mV (+0.007%)
ramp         TMAX 100 ns (20 ns), save lines       clamp_after_ua +0.0005 uA (+0.02%)
standby      TMAX 2 us (500 ns), save i(vsupply)   supply_ua +0.000002 uA
===========  ====================================  ==================================================

At tt with 0 and 1 nF of core decoupling no zap figure moved by more than
0.5 mV. thd read -75.16 dBc at slow_hot and 3.6 V before and after.
hold_settle read 76.28 and 76.31 ns at slow_cold, and 80.42 and 80.50 ns
(+0.10%) at fast_hot.

With 50 ns steps at the default trtol of 7, hold_settle read 64.04 ns,
0.19% above the unchanged deck, and 1 ns steps throughout gave the lower
figure. trtol 1 tightens the truncation-error test by that factor
(ngspice User's Manual, section Transient Analysis Options), which costs
steps only where the circuit moves, after the rail step.

stability took its 10 us transient operating point twice at each current,
once for op and once more inside the AC run, which finds its own operating
point. keepopinfo keeps that operating point as a plot of its own (ngspice
User's Manual, sections .OP: Operating Point Analysis and Simulator
Variables), so the deck reads the rail from it with ``setplot previous``
and no longer runs op. The AC run now comes before the check of the hold
state, and its result is not used when the rail is outside 3.5 to 5.5 V.

The save lines cut the peak memory of a run and not its CPU time. holding
took 297.3 s with and without them, with the same 5883 iterations. Peak
memory fell from 2025 to 577 MB in holding, from 1060 to 468 MB in bounce,
from 695 to 133 MB in thd and from 289 to 133 MB in the zap.

Every changed bench was then run at every corner, point and sample of its
rows with

    signoff sim signoff/nicrail.toml zap zap4k thd holding bounce hold startup ramp standby hold_settle -j 3 --out build/signoff/full_new

139 runs, and none failed. The 30 hold samples at tt read 3.98 to 4.36 V,
and thd read -75.16 dBc at its worst, slow_hot and 3.6 V. zap and zap4k
were run once more at every corner, point and sample on the decks of
revision e5b2352 (``--out build/signoff/full_base``), and the 76 runs were
compared figure by figure. In the 72 zap runs no figure moved by more than
0.54 mV (0.012%), and rail_hold_ring_v by at most 0.3 mV. In zap4k, with
the same 5 ns step, pad_hold_peak_v moved by up to 73 mV (0.97%) at
slow_cold, because it is read at 50 ns, where the hold window opens and
the pad still falls fast. zap4k therefore keeps its 2 ns step, which the
deck passes to zap.inc as a parameter, and at revision 264fef4 it printed
the same figures as before at all four corners.

5. Runs in a macro sign-off
===========================

signoff runs a row at each of its corners, at every combination of its
``at`` values and, with ``samples``, once for each sample. The count
assumes that rows of the same bench share a run when corner, ``at`` point
and sample agree, so the nominal zap at tt serves five rows and the 30
samples at slow_cold serve three. Mismatch samples are runs of their own,
apart from the nominal run of their corner. The table counts the runs of
one ``signoff run signoff/nicrail.toml`` from the rows of
signoff/nicrail.toml and signoff/nicrail.limits.toml.

===========  ==============================  =======  ======  ================  ====
Bench        Rows                            Corners  Points  Samples           Runs
===========  ==============================  =======  ======  ================  ====
zap_pairs    function_tt, function,          4        3       none              12
             function_core_decoupling
zap          12 rows                         4        3       30 at tt, 30 at   72
                                                              slow_cold
zap4k        zap4k_rail_peak                 4        1       none              4
hold         hold_level, hold_level_corners  4        1       30 at tt          34
holding      holding_rail, holding_rail_1a   4        1       none              4
stability    hold_stability,                 4        3       none              12
             hold_stability_core_decoupling
startup      hold_startup,                   4        1       none              4
             hold_startup_overshoot
ramp         ramp_release                    4        1       none              4
bounce       bounce_release                  4        1       none              4
step         step_release                    4        1       none              4
thd          thd, thd_stretch                4        2       none              8
leakage      pad_leakage                     4        1       none              4
standby      standby_current                 1        1       none              1
hold_settle  hold_detector_settling          4        1       none              4
model_check  model_agreement and two own     4        1       none              4
             rows
===========  ==============================  =======  ======  ================  ====

The decks make 171 runs, and model_check makes 4 more, each of which runs
six decks on the transistors and one on the behavioural model. The two
planted faults rerun pad_leakage and hold_level_corners at every corner,
4 leakage and 4 hold runs, after a layout build each.

6. Estimated CPU time of a macro sign-off
=========================================

The estimate multiplies the runs of section 5 by the CPU time of one run
at tt from section 3, the nominal point, or for thd the mean of its two
points. It assumes that every corner, point and sample costs as much as
tt. Before the changes the slow_cold zap took 46.7 s against 61.5 s at tt,
and thd at slow_hot and 3.6 V took 243.7 s against 275.7 s. model_check is
estimated from its six transistor decks at tt, without the behavioural
zap, and signoff's extraction is not counted.

================  ====  ==========  ==========
Bench             Runs  CPU (min)   CPU (min)
                        before      after
================  ====  ==========  ==========
zap_pairs         12    19.5        19.5
zap               72    73.8        42.3
zap4k             4     3.3         3.3
hold              34    10.2        10.5
holding           4     19.8        18.0
stability         12    34.4        22.0
startup           4     1.3         1.4
ramp              4     2.8         3.1
bounce            4     14.6        15.0
step              4     2.6         2.6
thd               8     42.2        13.8
leakage           4     1.8         1.8
standby           1     0.3         0.3
hold_settle       4     7.0         0.5
model_check       4     27.2        18.9
planted faults    8     3.0         3.0
total             183   263.9       176.0
================  ====  ==========  ==========

On 8 cores the whole macro run then needs at least 33.0 min of wall time
before the changes and 22.0 min after them. In the run of section 4 the
135 runs of the changed benches took 6116 CPU seconds, against 6289 s
that the estimate gives them and 10327 s before the changes.

7. Changes that were not kept
=============================

The next table lists what was tried on the extracted cells and left out,
with the reason.

====================================  ==========================================================
Change                                Result
====================================  ==========================================================
zap, TMAX 10, 20 or 50 ns             Stopped at 104 ns at tt with no core decoupling, on a
                                      timestep too small in a pnp of the hold block.
zap4k, TMAX 5 ns (2 ns)               pad_hold_peak_v fell by 73 mV (0.97%) at slow_cold and by
                                      19 mV (0.26%) at fast_hot.
zap_pairs, TMAX 10 or 20 ns           pad_hold_peak_v of the two negative zaps, read at 50 ns
                                      where the hold window opens, fell by 16 and 40 mV (0.9%
                                      and 1.4%).
zap_pairs, TMAX 10 ns and a source    Within 0.02% at 100 pF and 1 nF, but the same figures
corner at 50 ns                       rose by 5.0 and 12.6 mV (0.30% and 0.43%) with no core
                                      decoupling, and by 8.5 and 21.5 mV (0.49% and 0.73%) at
                                      slow_cold.
step, TMAX 50 ns (10 ns)              clamp_after_ua fell by 7.6% and 11.3%.
zap, trtol 14 at TMAX 20 ns           11% fewer iterations than TMAX 20 ns alone, but
                                      rail_first_peak_v moved by 1.6 mV and pad_peak_v by 1.0 mV.
zap, chgtol 1e-13 at TMAX 20 ns       rail_first_peak_v fell by 3.9 mV (0.17%) and rail_peak_v
                                      rose by 4.4 mV.
stability, transient operating        A further 31% fewer iterations and phase margins within
point in 20 ns steps                  0.001 deg, but the operating point then moves with the
                                      step, and ngspice's own fallback had failed at 100 ns
                                      steps.
====================================  ==========================================================

8. Time of each bench and corner in a macro sign-off
====================================================

The rows of the hold phase added own rows on mismatch samples (step at
slow_cold and slow_hot, start-up at slow_cold), the holding_resistive
testbench and a zap run to 5 us, so the counts of section 5 no longer
hold. The table gives the time of each run of ``signoff run
signoff/nicrail.toml`` at revision a473562 on the extracted cells, taken
from the time stamps of its run folders: from the command line that
signoff writes before a run to the end of the run's log. Each run is one
ngspice thread, and signoff ran 8 at once on the 8 cores, with two
simulations of other work on the machine for part of the run, so these
are wall times under load and not CPU times. A run at a corner with
several ``at`` points is given as the mean of one run, and so are the
samples.

================= ==== === ========= ======== ======== ============================= =====
Bench             Runs tt  slow_cold slow_hot fast_hot Samples, one run              Sum
                       (s) (s)       (s)      (s)      (s)                           (s)
================= ==== === ========= ======== ======== ============================= =====
step              64   85  81        57       63       81 (slow_cold), 71 (slow_hot) 4850
zap               72   43  44        44       58       52 (tt), 55 (slow_cold)       3786
stability         12   172 199       156      156                                    2046
holding           4    478 737       338      307                                    1861
startup           34   22  26        21       19       51 (slow_cold)                1630
zap_pairs         12   139 147       123      119                                    1585
model_check       4    386 386       371      375                                    1518
holding_resistive 4    286 310       220      233                                    1049
bounce            4    257 267       224      217                                    965
hold              34   17  21        15       13       20 (tt)                       675
thd               8    77  55        58       65                                     511
zap4k             4    93  79        86       83                                     340
ramp              4    43  57        48       42                                     191
leakage           4    17  10        6        18                                     51
hold_settle       4    10  12        13       10                                     44
standby           1    26                                                            26
total             269                                                                21131
================= ==== === ========= ======== ======== ============================= =====

The spec check of the run took 2824 s, and the whole run 47.9 min. The
step mismatch samples alone take a quarter of the time, and the zap and
its samples a sixth. On 8 cores the runs need at least 21131 / 8 =
2641 s at this load, which with the builds, the tests and the cell
configurations leaves .ci/run over its 30 min aim. The start-up samples
that limit-cycle take longer than those that settle.

Two further changes were tried for the new rows and left out:

- step with its stiff and limited macros in two runs at tt: 19.8 and
  20.6 s of analysis with 1674 and 1685 iterations, against 44.5 s and
  2251 iterations for both in one run, so with the netlist read twice
  the pair costs about the same (51 s against 52 s);
- the start-up deck with a largest step of 50 ns in place of 200 ns, on
  slow_cold sample 28, which then ran to the end inside its limit cycle
  instead of stopping at 16.4 us; it was not kept, because the cycle is
  a fault of the circuit, which the row must show.
