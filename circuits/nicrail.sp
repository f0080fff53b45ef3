* ---------------------------------------------------------------------------
* nicrail.sp    two-pad rail-based ESD macro, top level
* ---------------------------------------------------------------------------
.subckt nicrail PAD0 PAD1 VDD VSS

* steering at the pads
Xsteer0 PAD0 VDD VSS nicrail_steer
Xsteer1 PAD1 VDD VSS nicrail_steer

* rail clamp behind the wire loads
Xcore   VDD VSS GATE GATE nicrail_core

.ends nicrail

* ---------------------------------------------------------------------------
* Rail clamp core
* ---------------------------------------------------------------------------
* The hold output has a port of its own, GATE_HOLD, so the loop can be
* opened there for a loop-gain run. In the macro it is tied to GATE.
.subckt nicrail_core VDD VSS GATE_HOLD GATE

* rail wire loads to the clamp
* Estimate for 250 um of 25 um TopMetal1 over Metal5 with via arrays. No
* inductance is modelled, because the extracted layout will carry none.
Rwire_vdd   VDD       VDD_CLAMP  0.25
Rwire_vss   VSS       VSS_CLAMP  0.25
Cwire       VDD_CLAMP VSS_CLAMP  0.2p

* Kelvin sense lines
* Estimate for 250 um of 1 um Metal2. They carry the detector input current
* only, so the hold loop regulates the rail at the ports.
Rsense_vdd  VDD       VDD_SENSE  25
Rsense_vss  VSS       VSS_SENSE  25

* clamp, trigger and hold at the far end
Xclamp   VDD_CLAMP VSS_CLAMP GATE                          nicrail_clamp
Xtrigger VDD_CLAMP VSS_CLAMP GATE                          nicrail_trigger
Xhold    VDD_CLAMP VSS_CLAMP VDD_SENSE VSS_SENSE GATE_HOLD nicrail_hold

.ends nicrail_core
