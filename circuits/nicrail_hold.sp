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
* ratio sets the trip at 3.36 bandgap voltages. Every part here returns to
* VSS_SENSE, so the sense lines carry the divider current only.
* The capacitors set the fast ratio near the loaded DC ratio at the trip,
* 0.27 cold and 0.25 hot, so X follows the 9 V/us rise after a zap much as
* it does at DC. The branch load is PTAT and no capacitor ratio tracks it,
* so the fast ratio sits just above the cold end, where the branches also
* lag most. A higher ratio reads the hot rail high enough to hold the
* limited step's clamp on.
XRtop  VDD_SENSE X  VSS_SENSE rhigh    w=1u   l=950u   $ 1.41 Mohm
XRsh   X  VSS_SENSE VSS_SENSE rhigh    w=1u   l=425u   $ 0.63 Mohm, ratio 3.36 with the branch load
XCtop  VDD_SENSE X             cap_cmim w=38.7u l=38.7u $ 2.2 pF, fast ratio 0.28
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
XRb    VDD  NB  VSS rhigh      w=0.5u l=4216u          $ 13.6 Mohm, about 0.2 uA at 3.3 V
XMnb   NB  NB  VSS VSS sg13_hv_nmos w=2u   l=4u        $ long, low mismatch
XMnbo  PB  NB  VSS VSS sg13_hv_nmos w=2u   l=4u        $ 1:1 into the tail line
XMpb   PB  PB  VDD VDD sg13_hv_pmos w=4u   l=2u        $ tail line reference

* rail-slope boost
* XCb adds C dV/dt to the tails while the rail rises, so the loop is fast
* when the rail crosses the trip on a ramp. It charges a node of its own
* through a 1:5 mirror, because on the standby node its charge kept the
* tails at tens of microamperes for a microsecond after the rail stopped.
XCb    VDD  NC      cap_cmim   w=21.2u l=21.2u         $ 0.66 pF, 33 uA into PB at 10 V/us
XMnc   NC  NC  VSS VSS sg13_hv_nmos w=2u   l=4u        $ boost diode
XMnco  PB  NC  VSS VSS sg13_hv_nmos w=10u  l=4u        $ 1:5 into the tail line
XRnc   NC  VSS VSS rhigh       w=0.5u l=620u           $ 2 Mohm, empties NC below the diode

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
* for a gain near 11, short of a latch with mismatch.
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
* low rail. The source into GATE acts only while the release sink is off
* (Mse), and the sink only while the flag is up (Msw). Both mirrors are
* then plain 10x copies, so the loop settles where the two halves of the
* tail are equal at any bias. A source resistor on the sink alone moved
* that point with the boost and gave the hold a negative output
* resistance.
XMt2   S2 PB VDD VDD sg13_hv_pmos w=4u  l=2u           $ 1:1 tail
XM3    D3 D2 S2  VDD sg13_hv_pmos w=50u l=1u           $ weak inversion, high gm
XM4    D4 D1 S2  VDD sg13_hv_pmos w=50u l=1u           $ matched to M3
XMn3   D3 D3 VSS VSS sg13_hv_nmos w=4u  l=2u           $ source side mirror
XMn4   D4 D4 VSS VSS sg13_hv_nmos w=4u  l=2u           $ sink side mirror
XMn3o  P3 D3 P3E VSS sg13_hv_nmos w=4u  l=2u           $ 1:1 turn
XMen   P3E X VSS VSS sg13_hv_nmos w=4u  l=1u           $ source enable
XMp3   P3 P3 VDD VDD sg13_hv_pmos w=4u  l=2u           $ source reference
XCp3   VDD P3 cap_cmim w=14u l=14u                     $ 0.3 pF, holds P3 against a VSS bounce on GATE
XMp3o  GATE P3 SP3 VDD sg13_hv_pmos w=40u l=2u ng=10   $ 10x source into GATE
XMse   SP3  UV VDD VDD sg13_hv_pmos w=16u l=0.45u ng=4 $ source off while the release sink is on
XMn4o  GATE D4 S4  VSS sg13_hv_nmos w=40u l=2u ng=10   $ 10x sink
XMsw   S4 HOLDB VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2 $ sink off during the release, no runaway with the boost

* ---------------------------------------------------------------------------
* Release sink
* ---------------------------------------------------------------------------
* HOLD rises once four times the source side exceeds two and a half
* times the sink side, and falls only under half of it. The rise is well
* short of balance, so HOLD is firmly high in a hold, and the hysteresis
* keeps a short misreading at the end of a fast rail climb from raising
* it at 3.6 V. Two long inverters square it up before the UV stage,
* because a flag left halfway after a VSS bounce would draw shoot-through
* in the UV stage. Below the trip UV is a logic high at the rail itself,
* so Ms clears the gate at a collapsed rail of 0.7 V with no lagging node.
* Mlim caps Ms near 0.18 mA, which sets the rail slope through the Miller
* capacitance to about 7 to 10 V/us.
* At a collapsed rail the two inverters run at nanoamperes and keep the
* charge that the step left on HOLDN and HOLDB. Rhn and Rhb pull both
* nodes to their state below the trip with no bias, as Rhf does for HOLD,
* and draw about 2 uA each only in a hold.
XMhf   HOLD P3  VDD VDD sg13_hv_pmos w=16u l=2u        $ four times the source side
XMhs   HOLD D4  VSS VSS sg13_hv_nmos w=2u  l=2u        $ half the sink side against the flag
XMhs2  HOLD D4  HS2 VSS sg13_hv_nmos w=8u  l=2u        $ twice the sink side while HOLD is low
XMhsw  HS2 HOLDN VSS VSS sg13_hv_nmos w=2u  l=0.5u      $ hysteresis switch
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
