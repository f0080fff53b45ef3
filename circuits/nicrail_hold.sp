* ---------------------------------------------------------------------------
* nicrail_hold.sp    proportional hold loop for the rail clamp
* ---------------------------------------------------------------------------
.subckt nicrail_hold VDD VSS VDD_SENSE VSS_SENSE GATE

* ---------------------------------------------------------------------------
* Trip reference on the sense lines
* ---------------------------------------------------------------------------
* The rail trips where both branches carry the same current, VT ln 8 over
* R1. Each branch is fed from X through 2 Mohm, which forces nearly equal
* currents, so below the trip B sits under A by up to VT ln 8 and the
* detector reads low at any rail where the emitters conduct. The divider
* ratio sets the trip at 3.44 bandgap voltages. Every part here returns to
* VSS_SENSE, so the sense lines carry the divider current only.
* The capacitors give nearly the DC ratio on a fast rail, so X keeps up on
* the 9 V/us rise after a zap and the rail stops near the hold level. At
* the full DC ratio, the release after a 3.6 V step tripped the detector
* while the bias was boosted, and held the clamp on.
XRtop  VDD_SENSE X  VSS_SENSE rhigh    w=1u   l=950u   $ 1.41 Mohm
XRsh   X  VSS_SENSE VSS_SENSE rhigh    w=1u   l=405u   $ 0.6 Mohm, ratio 3.44 with the branch load
XCtop  VDD_SENSE X             cap_cmim w=35u  l=35u    $ 1.8 pF, fast ratio 0.25 against 0.29 at DC
XCsh   X  VSS_SENSE            cap_cmim w=62u  l=62u    $ 5.6 pF

XR2a   X  A  VSS_SENSE rhigh w=0.5u l=620u              $ 2 Mohm, forces equal currents
XR2b   X  B  VSS_SENSE rhigh w=0.5u l=620u              $ matched to R2a
XR1    B  E  VSS_SENSE rhigh w=0.5u l=83u               $ 269 kohm, 0.2 uA per branch at the trip

XQa    VSS_SENSE VSS_SENSE A pnpMPA a=2p p=6u          $ unit emitter
XQb1   VSS_SENSE VSS_SENSE E pnpMPA a=2p p=6u          $ unit emitter, 1 of 8
XQb2   VSS_SENSE VSS_SENSE E pnpMPA a=2p p=6u          $ unit emitter, 2 of 8
XQb3   VSS_SENSE VSS_SENSE E pnpMPA a=2p p=6u          $ unit emitter, 3 of 8
XQb4   VSS_SENSE VSS_SENSE E pnpMPA a=2p p=6u          $ unit emitter, 4 of 8
XQb5   VSS_SENSE VSS_SENSE E pnpMPA a=2p p=6u          $ unit emitter, 5 of 8
XQb6   VSS_SENSE VSS_SENSE E pnpMPA a=2p p=6u          $ unit emitter, 6 of 8
XQb7   VSS_SENSE VSS_SENSE E pnpMPA a=2p p=6u          $ unit emitter, 7 of 8
XQb8   VSS_SENSE VSS_SENSE E pnpMPA a=2p p=6u          $ unit emitter, 8 of 8

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* XCb adds C dV/dt to the standby current while the rail rises, so the
* loop is fast when the rail crosses the trip on a ramp.
XRb    VDD  NB  VSS rhigh      w=0.5u l=4216u          $ 13.6 Mohm, about 0.2 uA at 3.3 V
XCb    VDD  NB      cap_cmim   w=58u  l=58u            $ 3.3 pF, 21 uA at 6.5 V/us
XMnb   NB  NB  VSS VSS sg13_hv_nmos w=2u   l=4u        $ long, low mismatch
XMnbo  PB  NB  VSS VSS sg13_hv_nmos w=2u   l=4u        $ 1:1 into the tail line
XMpb   PB  PB  VDD VDD sg13_hv_pmos w=4u   l=2u        $ tail line reference

* gate-keyed boost
* Mb follows GATE into Rz until Ma takes the surplus, so the boost grows
* from about 0.5 V on the gate and stops near Vgs/Rz (15 uA).
XRy    GATE Y VSS rhigh        w=1u  l=676u            $ 1 Mohm, feeds Ma
XMa    Y  Z  VSS VSS sg13_hv_nmos w=2u  l=1u           $ limit sense
XMb    PB Y  Z   VSS sg13_hv_nmos w=10u l=1u           $ boost follower
XRz    Z  VSS VSS rppd         w=1u  l=155u            $ 40 kohm, boost limit

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------
* The cross-coupled loads cancel four fifths of the diode conductance
* for a gain near 7, short of a latch with mismatch.
XMt1   S1 PB VDD VDD sg13_hv_pmos w=4u  l=2u           $ 1:1 tail
XM1    D1 A  S1  VDD sg13_hv_pmos w=10u l=1u           $ small gate, little coupling from S1
XM2    D2 B  S1  VDD sg13_hv_pmos w=10u l=1u           $ matched to M1
XMd1   D1 D1 VSS VSS sg13_hv_nmos w=4u  l=4u           $ diode load
XMd2   D2 D2 VSS VSS sg13_hv_nmos w=4u  l=4u           $ diode load
XMx1   D1 D2 VSS VSS sg13_hv_nmos w=3.2u l=4u          $ 0.8 of the diode
XMx2   D2 D1 VSS VSS sg13_hv_nmos w=3.2u l=4u          $ 0.8 of the diode

* ---------------------------------------------------------------------------
* Output transconductor
* ---------------------------------------------------------------------------
* Men keeps the source side off until X is high enough for the trip
* branches to conduct, because the preamplifier has no defined output at a
* low rail.
XMt2   S2 PB VDD VDD sg13_hv_pmos w=4u  l=2u           $ 1:1 tail
XM3    D3 D2 S2  VDD sg13_hv_pmos w=50u l=1u           $ weak inversion, high gm
XM4    D4 D1 S2  VDD sg13_hv_pmos w=50u l=1u           $ matched to M3
XMn3   D3 D3 VSS VSS sg13_hv_nmos w=4u  l=2u           $ source side mirror
XMn4   D4 D4 VSS VSS sg13_hv_nmos w=4u  l=2u           $ sink side mirror
XMn3o  P3 D3 P3E VSS sg13_hv_nmos w=4u  l=2u           $ 1:1 turn
XMen   P3E X VSS VSS sg13_hv_nmos w=4u  l=1u           $ source enable
XMp3   P3 P3 VDD VDD sg13_hv_pmos w=4u  l=2u           $ source reference
XCp3   VDD P3 cap_cmim w=14u l=14u                     $ 0.3 pF, holds P3 against a VSS bounce on GATE
XMp3o  GATE P3 VDD VDD sg13_hv_pmos w=40u l=2u ng=10   $ 10x source into GATE
XMn4o  GATE D4 S4  VSS sg13_hv_nmos w=40u l=2u ng=10   $ 10x sink
XR4    S4   VSS VSS rppd       w=1u   l=37u            $ 10 kohm, caps the sink near 70 uA

* ---------------------------------------------------------------------------
* Release sink
* ---------------------------------------------------------------------------
* HOLD rises once four times the source side exceeds half the sink side,
* so it is firmly high at balance. A quarter of the sink side left it high
* at a hot 3.6 V rail while the bias was boosted. Two long inverters square
* it up before the UV stage, because a flag left halfway after a VSS bounce
* would draw shoot-through in the UV stage. Below the trip UV is a logic
* high at the rail itself, so Ms clears the gate at a collapsed rail of
* 0.7 V with no lagging node. Mlim caps Ms near 0.18 mA, which sets the
* rail slope through the Miller capacitance to 8 to 10 V/us.
* At a collapsed rail the two inverters run at nanoamperes and keep the
* charge that the step left on HOLDN and HOLDB. Rhn and Rhb pull both
* nodes to their state below the trip with no bias, as Rhf does for HOLD,
* and draw about 2 uA each only in a hold.
XMhf   HOLD P3  VDD VDD sg13_hv_pmos w=16u l=2u        $ four times the source side
XMhs   HOLD D4  VSS VSS sg13_hv_nmos w=2u  l=2u        $ half the sink side against the flag
XRhf   HOLD VSS VSS rhigh      w=0.5u l=1550u          $ 5 Mohm, flag low with no bias
XMip   HOLDN HOLD  VDD VDD sg13_hv_pmos w=0.5u l=4u    $ long, little shoot-through
XMin   HOLDN HOLD  VSS VSS sg13_hv_nmos w=0.5u l=4u    $ long, little shoot-through
XMbp   HOLDB HOLDN VDD VDD sg13_hv_pmos w=1u   l=2u    $ second stage, sharp edge into UV
XMbn   HOLDB HOLDN VSS VSS sg13_hv_nmos w=1u   l=2u    $ second stage, sharp edge into UV
XRhn   HOLDN VDD VSS rhigh     w=0.5u l=620u           $ 2 Mohm, HOLDN high with no bias
XRhb   HOLDB VSS VSS rhigh     w=0.5u l=620u           $ 2 Mohm, HOLDB low with no bias
XMup   UV   HOLDB VDD VDD sg13_hv_pmos w=2u  l=1u      $ UV to the rail below the trip
XMdn   UV   HOLDB VSS VSS sg13_hv_nmos w=2u  l=0.5u    $ Ms off above the trip
XMs    GATE UV  SL  VSS sg13_hv_nmos w=100u l=0.45u ng=10 $ full drive at a 0.7 V rail
XRs    SL   VSS VSS rppd       w=1u   l=14.3u          $ 4.0 kohm, sets the limit
XMlim  UV   SL  VSS VSS sg13_hv_nmos w=10u l=0.5u      $ holds SL near Vgs, 0.18 mA

* ---------------------------------------------------------------------------
* Miller compensation
* ---------------------------------------------------------------------------
* Two halves, because one MIM may not exceed 5625 um2.
XCc1   VDD GATE cap_cmim w=72.83u l=72.83u             $ 8 pF, half of 16 pF
XCc2   VDD GATE cap_cmim w=72.83u l=72.83u             $ 8 pF, half of 16 pF

* ---------------------------------------------------------------------------
* Gate bleed
* ---------------------------------------------------------------------------
* Over a rail collapsed under the gate, neither the release sink nor the
* trigger can act, and the clamp would hold 100 uA in weak inversion with
* the gate near 0.5 V. The bleed needs no rail. At 1 Mohm it costs the
* source about 1 uA in a hold, which lifts the hold level by about 45 mV.
XRbl   GATE VSS VSS rhigh      w=0.5u l=310u           $ 1 Mohm, 16 us or more with the Miller capacitance

.ends nicrail_hold
