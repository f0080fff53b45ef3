* ---------------------------------------------------------------------------
* core_fixture.inc    rail clamp core with its core decoupling, no steering
* ---------------------------------------------------------------------------
* For benches that force a current into VDD with no pads at all, so that
* nothing but the core holds or lifts the rail.
.include circuits/nicrail.sp

.subckt nicrail_core_fixture VDD VSS cdecap=100p
Xcore    VDD VSS GATE GATE nicrail_core
Cdecap   VDD VSS {max(cdecap, 1f)}
.ends nicrail_core_fixture
