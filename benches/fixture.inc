* ---------------------------------------------------------------------------
* fixture.inc    nicrail with its core decoupling and pad loads
* ---------------------------------------------------------------------------
* The pad loads are kit MIM, so that they add no distortion of their own.
* The core decoupling is a bench parameter, also run at 0 and 1 nF.
.include circuits/nicrail.sp

.subckt nicrail_fixture PAD0 PAD1 VDD VSS cdecap=100p
Xdut     PAD0 PAD1 VDD VSS nicrail
Cdecap   VDD VSS {max(cdecap, 1f)}
Xload0   PAD0 VSS cap_cmim w=36.5u l=36.5u
Xload1   PAD1 VSS cap_cmim w=36.5u l=36.5u
.ends nicrail_fixture
