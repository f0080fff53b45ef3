* ---------------------------------------------------------------------------
* nicrail_trigger.sp    RC edge trigger for the rail clamp
* ---------------------------------------------------------------------------
.subckt nicrail_trigger VDD VSS GATE

* ---------------------------------------------------------------------------
* Edge detector
* ---------------------------------------------------------------------------
* Use rppd here. The spread and TC of rhigh would move the on-time by a
* factor of three over the corners.
XRDET  VDD     DETECT VSS    rppd     w=0.5u l=190u              $ 98 kohm, low TC
XCDET  DETECT  VSS           cap_cmim w=25u  l=25u               $ 0.94 pF, tau near 95 ns

* ---------------------------------------------------------------------------
* Schmitt input stage
* ---------------------------------------------------------------------------
* The feedback pair places the trip points at about 0.6 and 0.35 of the
* rail. The upper one stretches the on-time, and the lower one keeps the
* detector lag of a slow rail climb after time-out from firing again.
XMP1   UPPER   DETECT VDD    VDD  sg13_hv_pmos w=8u   l=0.4u  ng=1   $ raises STAGE1 with a cold rail
XMP2   STAGE1  DETECT UPPER  VDD  sg13_hv_pmos w=8u   l=0.4u  ng=1   $ matches XMP1
XMN1   STAGE1  DETECT LOWER  VSS  sg13_hv_nmos w=4u   l=0.45u ng=1   $ time-out edge only
XMN2   LOWER   DETECT VSS    VSS  sg13_hv_nmos w=4u   l=0.45u ng=1   $ matches XMN1
XMPF   VSS     STAGE1 UPPER  VDD  sg13_hv_pmos w=8u   l=0.4u  ng=1   $ falling trip near 0.35 VDD
XMNF   VDD     STAGE1 LOWER  VSS  sg13_hv_nmos w=4u   l=0.45u ng=1   $ rising trip near 0.6 VDD

* STAGE1 leak
* Below a 0.7 V rail the stack cannot pull STAGE1 down, and the charge
* left from a firing pulse would hold the driver on. The leak lets STAGE1
* fall within about a microsecond, and costs nothing while STAGE1 is low.
XRLEAK STAGE1  VSS    VSS    rhigh    w=0.5u l=620u              $ 2 Mohm, small area keeps STAGE1 fast

* ---------------------------------------------------------------------------
* Predriver
* ---------------------------------------------------------------------------
XMN3   STAGE2  STAGE1 VSS    VSS  sg13_hv_nmos w=40u  l=0.45u ng=4   $ holds STAGE2 against driver coupling
XMP3   STAGE2  STAGE1 VDD    VDD  sg13_hv_pmos w=10u  l=0.4u  ng=1   $ turns the driver off at time-out

* ---------------------------------------------------------------------------
* Gate driver
* ---------------------------------------------------------------------------
* Pull-up only. At time-out the clamp gate keeps its charge and the hold
* loop takes it over, so the trigger never turns the clamp off.
XMPD   GATE    STAGE2 VDD    VDD  sg13_hv_pmos w=500u l=0.5u  ng=50  $ 22 pF to 2.5 V in 1.2 ns, low off leakage

.ends nicrail_trigger
