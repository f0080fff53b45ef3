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
100 ns. The gate-keyed sink then lets the gate fall slowly, so the clamp
stays on while the discharge decays, and the rail stays near 2 V, below the
hold level, for the whole discharge (doc/zap_tt.png, drawn by doc/plots.py
from a fresh zap run at tt on the schematic).

The steering devices sit at the pads and the ports. The clamp, trigger and
hold blocks sit behind the rail wire loads, and the hold loop senses the rail
at the ports through VDD_SENSE and VSS_SENSE, which carry only the detector
current.

## 1. Results

The table gives the worst figure over the four corners (tt, slow_cold,
slow_hot, fast_hot) and, for the hold level, over 30 fixed-seed mismatch
samples at tt. Every figure comes from the schematic, simulated by
`signoff run signoff/nicrail.toml` on the sources of this commit, and the
bench named beside it. No block has a layout yet, so no figure is extracted.

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| Pad peak, 2 kV, four pad zaps, tt | < 6.0 V | 5.50 V | tt | zap_pairs | met |
| Pad peak, 2 kV, four pad zaps | < 6.0 V | 5.61 V | slow_cold | zap_pairs | met (own stand-in row) |
| Rail peak, positive 2 kV to VSS | < 5.0 V | 2.43 V | slow_hot | zap | met (own stand-in row) |
| Pad peak, positive 2 kV to VSS | < 6.0 V | 5.61 V | slow_cold | zap | met (own stand-in row) |
| Clamp gate rebounds | 0 | 0 | all | zap | met (own stand-in row) |
| Rail peak, 4 kV (stretch) | < 5.5 V | 7.35 V | fast_hot | zap4k | missed |
| Rail at 1 mA | 3.8 to 4.6 V | 3.99 to 4.36 V | tt, 30 samples | hold | met |
| Hold loop phase margin | > 60 deg | 83 deg where measured, no hold state at 1 A (tt) and at slow_cold | slow_hot | stability | unmet |
| Start-up hold level | 3.8 to 4.6 V | 4.174 V | slow_hot | startup | met (own stand-in row) |
| Start-up rail peak | < 5.0 V | 9.56 V | tt | startup | missed (own row) |
| Clamp current after 1 us ramp | < 20 uA | 4.3 uA | fast_hot | ramp | met |
| Clamp current after 2 V bounce | < 20 uA | 5.7 uA | fast_hot | bounce | met |
| Clamp current after a 20 ns step, stiff and 100 mA limited | < 20 uA | 100 mA limited | tt, slow_cold | step | missed (own row) |
| THD, 3.0 and 3.6 V | < -72 dBc | -80.0 dBc | slow_hot, 3.6 V | thd | met |
| Pad leakage at 125 C | < 50 nA | 43.6 nA | fast_hot | leakage | met |
| Standby current, 3.3 V, 27 C | < 4 uA | 1.26 uA | tt | standby | met |
| Model against transistors | < 10 % | | | model_check | not built |

The clamp currents are the whole supply current, which bounds the clamp
current from above and stays measurable once the layout is extracted.
signoff/pending lists every row that is not met, with its figure and reason,
and every part of the specification not built yet.

## 2. Set-up

The project needs the `signoff` command on the PATH, ngspice, Python 3 and
the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off
tool, and only a run whose last line is `SIGNOFF PASS` is signed off.

Run the main job, a positive 2 kV zap from PAD0 to VSS at the typical
corner, which prints its figures:

    make zap

Run the tests of the measurement code and the HBM source:

    make test

`make signoff` runs the whole sign-off, and `make sim BENCH=hold
CORNER=slow_hot` runs one testbench at one corner. `make plots` runs the
zap and THD testbenches again and redraws doc/zap_tt.png and doc/thd_tt.png
from those runs.

## 3. Files

The table lists where each part of the design is kept.

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the top level nicrail.sp |
| benches/ | ngspice testbenches, the HBM source, and the measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases, and planted faults in tests/faults |
| doc/ | the design review table, design notes and plots |
