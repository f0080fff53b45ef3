Detector settling from standby bias
===================================

For a rail step from 3.3 to 4.5 V with the hold block at standby bias,
the release flag rises 35.7 to 57.4 ns later, against 30 ns, slowest at
slow_hot (hold_settle bench, CI run of the macro configuration,
schematic). On the extracted cells it reads 31.1 to 54.8 ns (signoff
run of the macro configuration with the drawn cells).

Cause
-----

Near the trip the delta-Vbe detector turns 1 V on the rail into only
about 39 mV between A and B: the divider takes 1/3.44 of it, and the
2 Mohm feeds pass only R1 over R2 of the rest. At 0.2 uA of standby
bias the preamplifier and the flag then slew slowly. At slow_hot the
flag threshold, a ratio of the source and sink currents, needs the most
input, because the subthreshold slope is widest when hot.

Probed reruns of the hold_settle decks at every corner (schematic)
show that on this step neither the bias nor the input is short. XCb
lifts the tails to about 20 uA within 10 ns, and the unequal loads on
A and B give the preamplifier a kick of more than 100 mV. The preamplifier
crosses over after about 13 ns, with D1 and D2 loaded by the 50 um
gates of M3 and M4. Then P3 has to fall about 1 V from its standby
level next to the rail before Mhf can lift HOLD. The only current
that moves it is the source side through Mn3o, 12 to 25 uA, into
about 0.6 pF (Cp3 and the gates of Mp3o and Mhf). That is 25 to 45 ns
of the total. The last few nanoseconds go to HOLD itself, where Rhf's
body capacitance is a large part of the load.

The same slow P3 is what keeps the flag down after fast rail events
at the supply. After a 2 ns VSS bounce, and while the rail of the step
bench climbs back to 3.6 V at about 10 V/us, the preamplifier reads
above the trip for one to two microseconds (probed reruns of the bounce
and step decks at tt and slow_hot). The source side is then weak, P3
follows it only slowly, HOLD stays under 0.4 V and the release sink
stays on. Every change below that speeds P3 is therefore judged
against the bounce and step benches.

Attempts
--------

Each attempt was a trial netlist of nicrail_hold run on the schematic
with

    signoff sim signoff/nicrail.toml hold_settle --corner tt,slow_cold,slow_hot,fast_hot

and its costs with the same command on the benches named with each
figure. The base is commit f35c98c.

=======  ========================================  =====  =========  ========  ========
Attempt  Change                                    tt     slow_cold  slow_hot  fast_hot
=======  ========================================  =====  =========  ========  ========
Base     none                                      37.7   35.6       57.3      45.3
1        Rb 13.6 to 6.8 Mohm, 0.4 uA standby tail  35.0   33.4       53.0      41.1
2a       Mn3o, Men and Mp3 at three times width    20.3   18.5       32.4      28.8
2b       Mn3o, Men and Mp3 at four times width     18.4   16.4       29.9      26.9
3        P3 slew path keyed by NB                  21.4   20.0       34.4      30.7
4        P3 slew path keyed by the rail step       17.6   15.3       27.4      26.5
5        Rhf 5 to 2.5 Mohm                         34.5   32.8       52.4      41.3
6        M3 and M4 at half width                   37.0   35.3       56.7      43.6
=======  ========================================  =====  =========  ========  ========

All figures are detector_settle_ns in nanoseconds, from the schematic.

**Attempt 1, larger standby tail.** Halving Rb doubles the standby
tail. It gains only 4 ns at slow_hot, because XCb already boosts the
tails to 20 uA during the step. It raised the standby current from
2.53 to 3.31 uA at tt (standby bench) and step_release from 28.34 to
28.48 uA at slow_hot. Rejected.

**Attempt 2, larger source reference.** Mn3o, Men and Mp3 were widened
together, which leaves every DC ratio of the source side as it was (Mp3o
stays ten times and Mhf four times the source side). P3 is pulled by
three or four times the current and the row is met at four times. The
cost is the loss of the slow P3 described above. The four-times netlist
gave a bounce_release of 136 uA at slow_cold (7.6 uA before), a
step_release of 32.8 uA at slow_hot (28.3 uA before), and no operating
point on the stability bench at tt. Standby (2.53 uA at tt), the hold
level (4.13 to 4.29 V) and the zap peaks (rail 4.60 V at tt, pad 5.61 V
at slow_cold) did not move, and the startup peak fell from 4.68 to
4.58 V. Rejected.

**Attempt 3, slew path keyed by the bias.** A second pull-down on P3
(Mn3s, 12/2 um, gate D3) was put in series with a mirror of Mnb at twice
its width (gate NB) and its own enable on X, so that its current is
bounded by the bias, which is boosted during the step. At standby bias
the bound is already 0.4 uA, which is evidently more than the source
side carries during the misreading after a bounce. bounce_release rose
to 247 uA at slow_cold. Rejected.

**Attempt 4, slew path keyed by the rail step.** The bound was moved to
a node K driven by a MIM capacitor from VDD and a rhigh resistor to VSS,
so the path conducts only for a time constant after a fast rail rise and
draws nothing at DC. bounce_release stayed at 7.7 uA at fast_hot (7.6 uA
before). The step bench, however, releases its rail at about 10 V/us
while the preamplifier still misreads, which keys the path too and holds
the flag up. The sweep below (Mk3 and its enable Men3 at 24/1 um) shows
no sizing that meets 30 ns at slow_hot and fast_hot without raising
step_release at slow_hot above 28.3 uA. Narrowing Mk3 to 3 to 6 um did
not separate the two cases either (step_release 43 to 50 uA). Rejected.

=======  =========  =========  =========  =========  =================
Rk       Ck         Mn3s       slow_hot   fast_hot   step_release, uA
=======  =========  =========  =========  =========  =================
32 k     0.59 pF    12/1 um    50.2       43.1       28.4
48 k     0.59 pF    12/1 um    42.1       40.4       28.4
32 k     1.15 pF    12/1 um    33.3       35.9       28.4
32 k     1.15 pF    24/1 um    31.9       35.8       28.7
39 k     1.15 pF    24/1 um    28.3       31.4       31.3
65 k     1.15 pF    12/1 um    25.5       23.1       54.1
32 k     1.70 pF    24/1 um    25.7       26.3       42.3
100 k    0.59 pF    12/1 um    27.4       26.5       43.7
=======  =========  =========  =========  =========  =================

Settling in nanoseconds and step_release at slow_hot, from the schematic
(hold_settle and step benches). The base step_release is 28.34 uA, and
even the weakest rows above read 28.40 uA or more.

**Attempt 5, lighter flag pull-down.** Rhf at 2.5 Mohm has half the
body capacitance on HOLD and gains 5 ns at slow_hot. It also doubles
the pull-down that Mhf must beat in a hold, and the flag then fell in a
1 mA hold: rail_at_1ma_v rose to 5.50 V at tt and 5.23 V at fast_hot
(hold bench), and the startup peak to 6.38 V at tt. Rejected.

**Attempt 6, lighter preamplifier load.** M3 and M4 at 25 um halve the
gate load on D1 and D2, which gains under 1 ns at slow_hot, because the
crossover is short next to the slew of P3. It raised step_release to
40.7 uA at slow_hot. Rejected.

Status
------

Open. No attempt meets 30 ns at every corner without losing a met row
or worsening step_release, so the hold block was not changed for this row. The best
figure was 27.4 ns at slow_hot (attempt 4), at the cost of
step_release. The misreading of the preamplifier for about 2 us after
a fast rail event is the common limit: a fix to its recovery would let
P3 be made fast, and would also serve step_release.

After the changes of the note on the hold-phase overshoot the row reads
64 to 81 ns on the extracted cells (signoff run of the macro
configuration at revision 7b20db4), slower than before. The rail-slope
boost now reaches the tails through a 0.66 pF node, and HOLD has to pass
5/8 of the sink side before it rises. No attempt aimed at this row was
made with the new block, and it stays listed.
