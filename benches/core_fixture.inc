* ---------------------------------------------------------------------------
* core_fixture.inc    rail clamp core with its core decoupling, no steering
* ---------------------------------------------------------------------------
* For benches that force a current into VDD with no pads at all, so that
* nothing but the core holds or lifts the rail. The core sits under the
* macro's instance names, so probes read as in the macro fixture.
.include circuits/nicrail.sp

.subckt nicrail_core_alone VDD VSS
Xcore    VDD VSS GATE GATE nicrail_core
.ends nicrail_core_alone

.subckt nicrail_core_fixture VDD VSS cdecap=100p
Xdut     VDD VSS nicrail_core_alone
Cdecap   VDD VSS {max(cdecap, 1f)}
.ends nicrail_core_fixture
