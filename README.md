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
100 ns. A current-limited release sink then lets the gate fall, so the rail
climbs at 8 to 10 V/us to the hold level. There the release flag turns the
sink off and the hold loop keeps the rail near its level until the
discharge has gone (doc/zap_tt.png and doc/zap_slow_cold.png, drawn by
doc/plots.py from fresh zap runs on the extracted layout).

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
layout, in `signoff run signoff/nicrail.toml` at revision 7b20db4 on 8
cores, the hold block as it now stands.

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| Pad peak, 2 kV, four pad zaps, tt | < 6.0 V | 5.50 V | tt | zap_pairs | met |
| Pad peak, 2 kV, four pad zaps | < 6.0 V | 5.61 V | slow_cold | zap_pairs | met |
| Same, core decoupling 0 and 1 nF (own row) | < 6.0 V | 5.61 V | slow_cold, 0 nF | zap_pairs | met |
| Rail peak, positive 2 kV to VSS | < 5.0 V | 4.66 V | slow_cold | zap | met |
| Same, core decoupling 0 and 1 nF (own row) | < 5.0 V | 4.67 V | slow_cold, 0 nF | zap | met |
| Pad peak, positive 2 kV to VSS | < 6.0 V | 5.61 V | slow_cold | zap | met |
| Clamp gate rebounds | 0 | 0 | all | zap | met |
| Hold-phase rail peak, 0, 100 pF and 1 nF (own rows) | < 4.6 V | 4.67 V | slow_cold, 0 nF | zap | missed |
| Hold-phase ring (own row) | < 0.15 V | 0.012 V | tt | zap | met |
| Same, 30 samples at tt and slow_cold (own row) | < 0.15 V | 0.013 V | tt | zap | met |
| Rail peak, 30 samples at tt (own row) | < 5.0 V | 4.60 V | tt | zap | met |
| Rail peak, 30 samples at slow_cold, mean plus 3 sigma (own row) | < 5.0 V | 4.78 V | slow_cold | zap | met |
| Pad peak, 30 samples at slow_cold, mean plus 3 sigma (own row) | < 6.0 V | 5.67 V | slow_cold | zap | met |
| Rail peak, 4 kV (stretch) | < 5.5 V | 4.58 V | slow_cold | zap4k | met |
| Rail at 1 mA, 30 samples | 3.8 to 4.6 V | 3.98 to 4.36 V | tt | hold | met |
| Rail at 1 mA, corners | 3.8 to 4.6 V | 4.06 to 4.26 V | all | hold | met |
| Rail after a fired clamp, 100 uA to 1 A (own row) | > 3.8 V | 4.03 V | slow_cold, 100 uA | holding | met |
| Rail at 1 A after a fired clamp (own row) | < 5.0 V | 4.38 V | slow_hot | holding | met |
| Hold loop phase margin, 1 mA to 1 A | > 60 deg | 102.4 deg | slow_cold | stability | met |
| Same, core decoupling 0 and 1 nF (own row) | > 60 deg | 88.4 deg | slow_cold, 0 nF | stability | met |
| Start-up hold level | 3.8 to 4.6 V | 4.06 to 4.26 V | all | startup | met |
| Start-up rail peak (own row) | < 5.0 V | 4.64 V | slow_cold | startup | met |
| Clamp current after 1 us ramp | < 20 uA | 6.7 uA | fast_hot | ramp | met |
| Clamp current after 2 V bounce | < 20 uA | 6.8 uA | fast_hot | bounce | met |
| Clamp current after a 20 ns step, stiff and limited (own row) | < 20 uA | 16.3 uA | slow_cold | step | met |
| Detector settling, step to 4.5 V (own row) | < 30 ns | 64 to 81 ns | all | hold_settle | missed |
| THD, 3.0 and 3.6 V | < -72 dBc | -75.2 dBc | slow_hot, 3.6 V | thd | met |
| THD (stretch) | < -80 dBc | -75.2 dBc | slow_hot, 3.6 V | thd | missed |
| Pad leakage at 125 C | < 50 nA | 23.3 nA | fast_hot | leakage | met |
| Standby current, 3.3 V, 27 C | < 4 uA | 2.51 uA | tt | standby | met |
| Model against transistors, rail peak at 2 kV | < 10 % | 6.4 % | slow_cold | model_check | met |
| Same, first 50 ns rail peak (own row) | < 10 % | 5.8 % | slow_hot | model_check | met |
| Same, pad peak (own row) | < 10 % | 5.9 % | slow_hot | model_check | met |

The clamp currents are the whole supply current, which bounds the clamp
current from above. The 30 slow_cold samples of the zap give a rail peak
of 4.60 to 4.74 V, mean 4.66 V and sigma 40 mV, 8.7 sigma under the
5.0 V limit, and a pad peak of 5.61 to 5.67 V, sigma 17 mV. The step
holds 9.0 to 12.9 uA over 30 samples at slow_hot (step testbench,
outside the sign-off). The hold-phase peak misses its own 4.6 V row at
slow_cold only (4.34 to 4.52 V at the other corners): the trip inputs
cross near the hold level on the zap's release, and the release flag's
delay of about 80 ns sets the rest. The note on the hold-phase overshoot
records the cause and eight attempts, and the note on the holding slope
the negative output resistance that the same change removed. The
detector settling is slower than before the change and stays listed.
After the peak the rail sags under its hold level while the discharge
dies out, to 3.60 V at tt by 2.2 us and 3.75 V at slow_cold by 3 us:
the trip inputs read below the trip, but at standby bias the
proportional sink lowers the gate only slowly, and HOLD with its
hysteresis falls near 2.1 us. No row limits it, and it is listed.
The planted steering fault, drawn in both the schematic and the layout,
is caught by the pad leakage row. The planted hold fault, a trip divider
resistor drawn 525 um long instead of 425 um, is caught by the hold
level row at every corner, and it moves the model's fitted hold level
and rail peak (doc/model.rst). The layout fault of the steering cell's
own configuration is caught by LVS.

The three model rows come from `signoff sim signoff/nicrail.toml
model_check` at the four corners on the extracted cells, run on this
revision's tree before its CI run; they are model figures compared with
extracted-layout figures.

The extracted THD rests on junction areas that the sign-off extraction
gets wrong: its steering netlist gives the first NMOS finger the
diffusion area and perimeter of the whole pad net and every other finger
an area of zero, which the kit's subcircuit replaces with its own
computed area, so the pad junctions to VSS are simulated at about twice
their drawn area. signoff/pending lists this as a fault of the tool, with
the stretch row.

Two runs outside CI, with the crossings (doc/crossings.rst), looked at
cases that the sign-off corners do not cover. With the core alone and no
pads, a rail fired and then held at 100 uA stayed collapsed near 0.6 to
1.3 V until the 1 Mohm gate bleed was added. A VSS bounce 5 us after
power-up drew 390 uA at ff and -40 C before the hold block's change, and
now draws 3.4 uA (schematic, crossings configuration).

The four leaf cells are drawn by layout/nicrail_layout.py, and each has a
configuration of its own (signoff/nicrail_BLOCK.toml) that ends in SIGNOFF
PASS: zero DRC errors, an LVS match, and its own row simulated on the
extracted netlist. The table gives each cell's area and own row, worst
over the corners, from those runs (extracted layout). doc/layout.png
shows the four cells, drawn by layout/snapshot.py from the built GDS.

| Cell | Area | Own row | Figure |
|---|---|---|---|
| nicrail_steer | 16589 um2 | PMOS and NMOS drop at 1.33 A, at most 3.7 V and 2.1 V | 3.69 V, 2.03 V |
| nicrail_clamp | 17662 um2 | drop at 2.67 A, gate at drain, at most 4.2 V | 2.06 V |
| nicrail_trigger | 5045 um2 | on-time for a step to 4.5 V into 40 pF, at least 60 ns | 78.4 ns |
| nicrail_hold | 37805 um2 | trip level on a slow ramp, 3.8 to 4.6 V | 4.58 V |

In the run at revision 7b20db4 the macro configuration took 29.8 min on 8
cores (1736 s for the rows and 51 s for the planted fault), at the 30 min
aim. On the extracted cells some testbench runs take longer than the 60 s
that the plan budgets for one deck on one thread: thd up to 358 s,
holding 329 s, bounce 223 s, stability 209 s and hold_settle 117 s, and
zap_pairs 126 s against its 4 minutes; signoff/pending lists this. The
stability testbench takes each operating point from a 10 us transient
from zero, because Newton no longer finds it with the gated output
stage.
The long testbenches give ngspice its largest time step apart from the
print step, and the macro runs use the KLU solver.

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
