# nicrail

nicrail is a rail-based ESD protection macro for IHP SG13G2. It guards the
3.3 V analog inputs of a sensor-interface chip. Each pad steers a zap into
the rails through the drain junctions of gate-off sg13_hv devices, and one
shared multi-finger sg13_hv NMOS clamp carries it from VDD to VSS. A short
RC edge trigger turns the clamp fully on at the start of a zap, and a
proportional hold loop keeps it on while the rail is above a hold level of
about 4.2 V, set above the highest supply of 3.6 V.

```
  PAD0 ── nicrail_steer ──┐
  PAD1 ── nicrail_steer ──┤   steering to the rails at the ports
                          │
  VDD  ── 0.25 ohm ── VDD_CLAMP ──┬──────────────────┬──────────────────┐
  VSS  ── 0.25 ohm ── VSS_CLAMP ──┤                  │                  │
                            nicrail_clamp     nicrail_trigger     nicrail_hold
                                  │ GATE             │ GATE             │ GATE
                                  └──────────────────┴──────────────────┘
  VDD, VSS ── Kelvin lines VDD_SENSE, VSS_SENSE ──────────────────► nicrail_hold
```

During a 2 kV zap the trigger holds the clamp gate at the rail for about
100 ns. The release sink, limited to 0.18 mA, then lets the gate fall,
and the rail climbs to the hold level. From there the hold loop throttles
the clamp as one continuous proportional loop: an expansive sink and an
expansive source act at all times, each growing with the error, and the
HOLD flag only turns the release sink off above the trip. The rail stays
near its level until the discharge has gone (doc/zap_tt.png and
doc/zap_slow_cold.png, 5 us of the zap on the extracted layout, drawn by
doc/plots.py).

The steering devices sit at the pads and the ports. The clamp, trigger and
hold blocks sit behind the rail wire loads, and the hold loop senses the rail
at the ports through VDD_SENSE and VSS_SENSE, which carry only the detector
current.

## 1. Results

The macro configuration, signoff/nicrail.toml, judges every row on the
extracted leaf cells: `make layout` draws the four cells, and signoff
extracts them and simulates them inside the top-level netlist with its
rail wire loads and sense lines. The table gives the worst figure over
the four corners (tt, slow_cold, slow_hot, fast_hot) and, where named,
over 30 fixed-seed mismatch samples. Every figure is from the extracted
layout, in `signoff run signoff/nicrail.toml` at revision a473562 on 8
cores. Only a run whose last line is `SIGNOFF PASS` is signed off; this
one ends in SIGNOFF OPEN, because the missed rows below stand in
signoff/pending.

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| Pad peak, 2 kV, four pad zaps, tt | < 6.0 V | 5.50 V | tt | zap_pairs | met |
| Pad peak, 2 kV, four pad zaps | < 6.0 V | 5.61 V | slow_cold | zap_pairs | met |
| Same, core decoupling 0 and 1 nF (own row) | < 6.0 V | 5.61 V | slow_cold, 0 nF | zap_pairs | met |
| Rail peak, positive 2 kV to VSS | < 5.0 V | 4.60 V | fast_hot | zap | met |
| Same, core decoupling 0 and 1 nF (own row) | < 5.0 V | 4.65 V | fast_hot, 1 nF | zap | met |
| Pad peak, positive 2 kV to VSS | < 6.0 V | 5.61 V | slow_cold | zap | met |
| Same, core decoupling 0 and 1 nF (own row) | < 6.0 V | 5.61 V | slow_cold, 0 nF | zap | met |
| Clamp gate rebounds | 0 | 0 | all | zap | met |
| Hold-phase rail peak (own row) | < 4.6 V | 4.6015 V | fast_hot | zap | missed |
| Same, core decoupling 0 and 1 nF (own row) | < 4.6 V | 4.65 V | fast_hot, 1 nF | zap | missed |
| Hold window to 5 us (own row) | 3.8 to 4.6 V | 3.81 to 4.6014 V | fast_hot | zap | missed |
| Same, core decoupling 0 and 1 nF (own row) | 3.8 to 4.6 V | 3.80 to 4.65 V | fast_hot, 1 nF | zap | missed |
| Same, 30 samples at tt and slow_cold (own row) | 3.8 to 4.6 V | 3.735 to 4.940 V | slow_cold | zap | missed |
| Hold-phase ring (own row) | < 0.15 V | 0 | all | zap | met |
| Same, 30 samples at tt and slow_cold (own row) | < 0.15 V | 0 | all | zap | met |
| Rail peak, 30 samples at tt (own row) | < 5.0 V | 4.93 V | tt | zap | met |
| Rail peak, 30 samples at slow_cold, mean plus 3 sigma (own row) | < 5.0 V | 4.86 V | slow_cold | zap | met |
| Pad peak, 30 samples at slow_cold, mean plus 3 sigma (own row) | < 6.0 V | 5.75 V | slow_cold | zap | met |
| Rail peak, 4 kV (stretch) | < 5.5 V | 4.60 V | fast_hot | zap4k | met |
| Rail at 1 mA reached in 2 us, 30 samples | 3.8 to 4.6 V | 3.91 to 4.57 V | tt | hold | met |
| Rail at 1 mA, corners | 3.8 to 4.6 V | 4.09 to 4.33 V | all | hold | met |
| Rail after a fired clamp, 100 uA to 1 A (own row) | > 3.8 V | 4.03 V | slow_cold, 100 uA | holding | met |
| Rail at 1 A after a fired clamp (own row) | < 5.0 V | 4.39 V | slow_cold | holding | met |
| Ripple of a rail fed through a resistor, 1, 2 and 10 mA (own row) | < 10 mV | 0.002 mV | slow_cold | holding_resistive | met |
| Hold loop phase margin, core alone from an ideal current source, 1 mA to 1 A | > 60 deg | 102.4 deg | slow_cold | stability | met |
| Same, core decoupling 0 and 1 nF (own row) | > 60 deg | 75.3 deg | fast_hot, 1 nF | stability | met |
| Start-up hold level | 3.8 to 4.6 V | 4.09 to 4.33 V | all | startup | met |
| Start-up rail peak (own row) | < 5.0 V | 5.02 V | slow_cold | startup | missed |
| Same, 30 samples at slow_cold, mean plus 3 sigma (own row) | < 5.0 V | 5.51 V over 29 runs, one run stopped | slow_cold | startup | missed |
| Start-up hold level, 30 samples at slow_cold (own row) | 3.8 to 4.6 V | 0 V on 3 cycling samples, one run stopped | slow_cold | startup | missed |
| Clamp current after 1 us ramp | < 20 uA | 8.8 uA | fast_hot | ramp | met |
| Clamp current after 2 V bounce | < 20 uA | 8.9 uA | fast_hot | bounce | met |
| Clamp current after a 20 ns step, stiff and limited (own row) | < 20 uA | 10.1 uA | slow_cold | step | met |
| Same, 30 samples at slow_cold and slow_hot (own row) | < 20 uA | 12.4 uA | slow_cold | step | met |
| Detector settling, step to 4.5 V (own row) | < 30 ns | 115 to 143 ns | all | hold_settle | missed |
| THD, 3.0 and 3.6 V | < -72 dBc | -75.2 dBc | slow_hot, 3.6 V | thd | met |
| THD (stretch) | < -80 dBc | -75.2 dBc | slow_hot, 3.6 V | thd | missed |
| Pad leakage at 125 C | < 50 nA | 23.3 nA | fast_hot | leakage | met |
| Standby current, 3.3 V, 27 C | < 4 uA | 3.67 uA | tt | standby | met |
| Model against transistors, rail peak at 2 kV | < 10 % | 3.6 % | fast_hot | model_check | met |
| Same, first 50 ns rail peak (own row) | < 10 % | 7.7 % | fast_hot | model_check | met |
| Same, pad peak (own row) | < 10 % | 6.6 % | fast_hot | model_check | met |

The clamp currents are the whole supply current, which bounds the clamp
current from above. The hold window is read from the rail's first entry
into 3.8 to 4.6 V after 50 ns, so its low side at the corners is the
entry point itself. The lowest rail after that entry is 3.93 V, at
fast_hot at the end of the 5 us run, where the rail still falls slowly.

Several met rows hold only a few sigma of mismatch, and are findings
rather than margins:

| Row | Samples | Mean | Sigma | Limit from the mean |
|---|---|---|---|---|
| Rail at 1 mA | 30 at tt | 4.18 V | 0.146 V | 2.9 sigma to 4.6 V, 2.6 sigma to 3.8 V |
| Rail peak, 2 kV | 30 at tt | 4.47 V | 0.155 V | 3.4 sigma to 5.0 V |
| Rail peak, 2 kV | 30 at slow_cold | 4.60 V | 0.089 V | 4.5 sigma to 5.0 V |
| Step release | 30 at slow_cold | 6.5 uA | 3.95 uA | 3.4 sigma to 20 uA |
| Standby current | 30 at tt | 3.67 uA | 0.129 uA | 2.5 sigma to 4 uA |

The standby samples come from a run outside the sign-off, with a scratch
copy of the configuration that adds a mismatch row for the standby
testbench (`signoff sim ... standby --corner tt --samples 30`, same
revision); the worst sample drew 3.99 uA. The hold level spreads by
nearly the width of the hold window, which is why the window misses on
mismatch (note on the hold window across mismatch). The rail at 1 mA is
read by the hold testbench, which brings in 1 mA within 2 us and takes
the mean rail over 35 to 40 us, so it cannot show a cycle. The phase
margins are for the core alone driven by an ideal current source. The
whole macro fed through a resistor keeps less margin at fast_hot with
1 nF, under the plan's 70 deg budget.

The hold phase is one continuous loop now, and the resistively fed rail
holds within 0.002 mV, but the rows of the hold phase are not yet met:

- the hold-phase peak climbs a second time near 0.8 us, when the end of
  the rail-slope boost pushes the gate charge of the input pair into A
  more than into B (note on the late climb), and misses 4.6 V by 1.5 mV
  at fast_hot and by 50 mV with 1 nF;
- on the start-up ramp, which a forced current drives, three of the 30
  samples at slow_cold limit-cycle between about 3.5 and 5.4 V through the
  release flag, and the run of a fourth stops inside the cycle (note on
  the start-up limit cycle). The cycle is not confined to slow_cold
  samples. It also appears at tt across mismatch and, with nominal
  devices, at ss and -40 C with best-case passives (doc/crossings.rst).
  On the start-up testbench the schematic's 30 samples at slow_cold do
  not cycle. The rail at which the clamp first acts from standby is
  4.89 to 5.02 V over the corners, 0.6 to 0.9 V above the hold level;
- the release sink is still switched by the HOLD flag, not faded by a
  level of its own, and the gate slew under the hold level is 0.25 to
  0.3 V/us against the 0.6 V/us of the plan;
- the release flag settles in 115 to 143 ns, against 30 ns.

signoff/pending lists each of these with its best figure and the
recorded attempts, together with the THD stretch row.

The planted steering fault, drawn in both the schematic and the layout,
is caught by the pad leakage row. The planted hold fault, a trip divider
resistor drawn 519 um long instead of 419 um, is caught by the hold
level row at every corner. The layout fault of the steering cell's own
configuration is caught by LVS.

The three model rows come from the model_check testbench of the same
run; they compare model figures with extracted-layout figures.

The extracted THD rests on junction areas that the sign-off extraction
gets wrong: its steering netlist gives the first NMOS finger the
diffusion area and perimeter of the whole pad net and every other finger
an area of zero, which the kit's subcircuit replaces with its own
computed area, so the pad junctions to VSS are simulated at about twice
their drawn area. signoff/pending lists this as a fault of the tool, with
the stretch row.

Runs outside CI, with the crossings (doc/crossings.rst), looked at
cases that the sign-off corners do not cover. With the core alone and no
pads, a rail fired and then held at 100 uA stayed collapsed near 0.6 to
1.3 V until the 1 Mohm gate bleed was added. A VSS bounce 5 us after
power-up drew 390 uA at ff and -40 C before an earlier change of the hold
block, and 3.4 uA after it (schematic, crossings configuration). Neither
was run again on the continuous loop. A third run, on the extracted
cells at ss and -40 C with best-case passives (revision 183d47d), found
the start-up testbench limit-cycling between 3.58 and 5.53 V, and it is
recorded there as failing.

The four leaf cells are drawn by layout/nicrail_layout.py, and each has a
configuration of its own (signoff/nicrail_BLOCK.toml) that ends in SIGNOFF
PASS: zero DRC errors, an LVS match, and its own row simulated on the
extracted netlist. The table gives each cell's area and own row, worst
over the corners, from `signoff run signoff/nicrail_BLOCK.toml` at
revision a473562 (extracted layout). doc/layout.png shows the four
cells, drawn by layout/snapshot.py from the built GDS.

| Cell | Area | Own row | Figure |
|---|---|---|---|
| nicrail_steer | 16589 um2 | PMOS and NMOS drop at 1.33 A, at most 3.7 V and 2.1 V | 3.69 V, 2.03 V |
| nicrail_clamp | 17662 um2 | drop at 2.67 A, gate at drain, at most 4.2 V | 2.06 V |
| nicrail_trigger | 5045 um2 | on-time for a step to 4.5 V into 40 pF, at least 60 ns | 78.4 ns |
| nicrail_hold | 42925 um2 | trip level on a slow ramp, 3.8 to 4.6 V | 4.28 to 4.44 V |

The PMOS steering drop holds 8 mV under its limit at slow_cold; its
cell configuration runs no mismatch.

The run of the macro configuration at revision a473562 took 47.9 min on
8 cores, with two other simulations on the machine for part of it, and
the last CI run before it took 41.5 min, over the 30 min aim. Its 269
testbench runs took 21131 s in all, one thread each, with up to ten
simulations on the 8 cores. The rows of the hold phase added 60 step samples, 30
start-up samples and a zap of 5 us. doc/cpu_time.rst gives the time of
each testbench and corner, and signoff/pending lists the deck budget and
the CI time. The long testbenches give ngspice its largest time step
apart from the print step, and the macro runs use the KLU solver.

## 2. Set-up

The project needs the `signoff` command on the PATH, ngspice, KLayout,
Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off
tool, and only a run whose last line is `SIGNOFF PASS` is signed off.

Run the main job, a positive 2 kV zap from PAD0 to VSS at the typical
corner, which prints its figures:

    make zap

Run the tests of the measurement code and the HBM source:

    make test

`make model` compiles the behavioural model, model/nicrail.va, with
OpenVAF into build/model/nicrail.osdi. model/nicrail_model.sp wires its
modules like the macro, and `ngspice -b benches/zap_model.sp` runs the
2 kV zap on it from the top of the tree with model/defaults.inc, the
parameters fitted at tt. The model_check testbench of the macro
configuration fits the model at each corner from the block testbenches
on the extracted cells and compares its zap with the transistors
(doc/model.rst). `make sweeps` runs the model's zaps over every pin pair
(doc/sweeps.rst), and `make tlp` its TLP I-V curves with five points on
the extracted cells (doc/tlp.rst, doc/tlp.png); both take the parameter
file as `MODEL_PARAMS=path`.

`make layout` writes the four leaf cells to build/layout, and `make
layout-png` redraws doc/layout.png from them. `make crossings` runs each
block's shortest testbench at the crossings of the ranges (doc/crossings.rst).
`make signoff` runs the macro sign-off on the drawn cells, and `make sim
BENCH=hold CORNER=slow_hot` runs one testbench at one corner (add
`--schematic` to a `signoff sim` command for the schematic). `make plots` runs the
zap, THD, holding, leakage and pad_cap testbenches again (about 21
minutes) and redraws the datasheet's plots from those runs: doc/zap_tt.png,
doc/zap_slow_cold.png, doc/thd_tt.png, doc/holding.png, doc/leakage_tt.png
and doc/pad_cap_tt.png. doc/datasheet.rst is the datasheet.

## 3. Files

The table lists where each part of the design is kept.

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the top level nicrail.sp |
| benches/ | ngspice testbenches, the HBM source, and the measurement code |
| model/ | the behavioural model in Verilog-A and the macro on it |
| layout/ | the layout script of the four leaf cells and the PNG script |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the range crossings, run outside CI |
| tests/ | pytest tests, their inputs in tests/cases, and planted faults in tests/faults |
| doc/ | the design review table, design notes and plots |
