* ---------------------------------------------------------------------------
* nicrail_hold.sp    proportional hold loop for the rail clamp
* ---------------------------------------------------------------------------
.subckt nicrail_hold VDD VSS VDD_SENSE VSS_SENSE GATE

* ---------------------------------------------------------------------------
* Trip reference on the sense lines
* ---------------------------------------------------------------------------
* The rail trips where both branches carry the same current, VT ln 8 over
* R1. Each branch is fed from X through 2 Mohm, which forces nearly equal
* currents, so below the trip B sits under A by up to VT ln 8. The divider
* ratio sets the trip at 3.36 bandgap voltages. Every part here returns to
* VSS_SENSE, so the sense lines carry the divider current only.
* The capacitors give X a fast ratio of 0.28, just above the loaded DC
* ratio, to make up for the branch lag on the 8 V/us climb of a zap. They
* are kept small, so the difference decays within about 1 us and does not
* drag the rail down in the tail of the discharge.
XRtop  VDD_SENSE X  VSS_SENSE rhigh    w=1u   l=950u   $ 1.41 Mohm
XRsh   X  VSS_SENSE VSS_SENSE rhigh    w=1u   l=419u   $ 0.62 Mohm, ratio 3.40 with the branch load
XCtop  VDD_SENSE X             cap_cmim w=20.6u l=20.6u $ 0.63 pF, fast ratio 0.28
XCsh   X  VSS_SENSE            cap_cmim w=33u  l=33u    $ 1.6 pF, 1 us against the divider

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
* on the climb of a zap and on a start-up ramp. It charges a node of its
* own through a 1:5 mirror, so its charge leaves the tails soon after the
* rail stops.
XCb    VDD  NC      cap_cmim   w=14u l=14u             $ 0.29 pF, 15 uA into PB at 10 V/us
XMnc   NC  NC  VSS VSS sg13_hv_nmos w=2u   l=4u        $ boost diode
XMnco  PB  NC  VSS VSS sg13_hv_nmos w=10u  l=4u        $ 1:5 into the tail line
XRnc   NC  VSS VSS rhigh       w=0.5u l=620u           $ 2 Mohm, empties NC below the diode

* ---------------------------------------------------------------------------
* Preamplifier
* ---------------------------------------------------------------------------
* The cross-coupled loads cancel four fifths of the diode conductance
* for a gain near 11, short of a latch with mismatch. The tail runs at
* three times the line, which shortens the recovery after a VSS bounce.
XMt1   S1 PB VDD VDD sg13_hv_pmos w=12u l=2u           $ 3:1 tail, 0.6 uA
XM1    D1 A  S1  VDD sg13_hv_pmos w=10u l=1u           $ small gate, little coupling from S1
XM2    D2 B  S1  VDD sg13_hv_pmos w=10u l=1u           $ matched to M1
XMd1   D1 D1 VSS VSS sg13_hv_nmos w=4u  l=4u           $ diode load
XMd2   D2 D2 VSS VSS sg13_hv_nmos w=4u  l=4u           $ diode load
XMx1   D1 D2 VSS VSS sg13_hv_nmos w=3.2u l=4u          $ 0.8 of the diode
XMx2   D2 D1 VSS VSS sg13_hv_nmos w=3.2u l=4u          $ 0.8 of the diode

* ---------------------------------------------------------------------------
* Output pair
* ---------------------------------------------------------------------------
* M4 is split so that its two halves drive the sink and the source drives
* apart. Each drive node takes the difference of an M4 half and a copy of
* half the M3 current, so both settle where the tail halves are equal at
* any bias. Men keeps the source side off until X is high enough for the
* trip branches to conduct, because the preamplifier has no defined output
* at a low rail.
XMt2   S2 PB VDD VDD sg13_hv_pmos w=8u  l=2u           $ 2:1 tail, 0.4 uA
XM3    D3 D2 S2  VDD sg13_hv_pmos w=10u l=1u           $ source side
XM4a   Q4 D1 S2  VDD sg13_hv_pmos w=5u  l=1u           $ sink side, half into the sink drive
XM4b   D4 D1 S2  VDD sg13_hv_pmos w=5u  l=1u           $ sink side, half into the source drive
XMn3   D3 D3 VSS VSS sg13_hv_nmos w=4u  l=2u           $ source side mirror
XMn3a  Q4 D3 VSS VSS sg13_hv_nmos w=2u  l=2u           $ half of M3 out of the sink drive
XMn3b  P4 D3 P3E VSS sg13_hv_nmos w=2u  l=2u           $ half of M3 out of the source drive
XMen   P3E X VSS VSS sg13_hv_nmos w=4u  l=1u           $ source enable
XMn4   D4 D4 VSS VSS sg13_hv_nmos w=2u  l=2u           $ sink half mirror
XMn4m  PP D4 VSS VSS sg13_hv_nmos w=2u  l=2u           $ 1:1 turn
XMpp   PP PP VDD VDD sg13_hv_pmos w=4u  l=2u           $ turn reference
XMppo  P4 PP VDD VDD sg13_hv_pmos w=4u  l=2u           $ M4b into the source drive

* ---------------------------------------------------------------------------
* Expansive sink and source
* ---------------------------------------------------------------------------
* The difference current flows through Re from a diode replica of the
* output device, so the device gate moves by Re times the imbalance and
* its current grows exponentially with the error. Near balance both
* devices sit near 1 uA, so the small-signal gm stays low while the sink
* grows quickly once the rail falls under the hold level. Re sets both.
* At 1.45 Mohm the drawn cell, with the wiring capacitance at D1 and D2,
* had under 40 deg of phase margin at 1 mA with 1 nF. Mcx caps the sink
* through X at a low rail, and Mcasp caps the source.
XRe    Q4 VREP VSS rhigh       w=0.5u l=262.5u         $ 0.85 Mohm, sets the expansion
XMprep VREP PB VDD VDD sg13_hv_pmos w=2.8u l=2u        $ 0.14 uA into the replica
XMr    VREP VREP VSS VSS sg13_hv_nmos w=0.5u l=1u      $ replica, 1:20 of Mon
XMcx   GATE X GCX VSS sg13_hv_nmos w=12u l=1u          $ sink cap, follows the rail through X
XMon   GCX Q4 VSS VSS sg13_hv_nmos w=10u l=1u          $ expansive sink

XRep   P4 VREPP VSS rhigh      w=0.5u l=262.5u         $ 0.85 Mohm, matched to Re
XCp4   VDD P4 cap_cmim w=20u l=20u                     $ 0.6 pF, P4 follows a fast rail with VREPP
XMnrep VREPP NB VSS VSS sg13_hv_nmos w=1.4u l=4u       $ 0.14 uA into the replica
XMrp   VREPP VREPP VDD VDD sg13_hv_pmos w=2u l=1u      $ replica, 1:20 of Mop
XMop   GATE P4 SP VDD sg13_hv_pmos w=40u l=1u          $ expansive source
XMcasp SP PB VDD VDD sg13_hv_pmos w=100u l=1u          $ source cap

* ---------------------------------------------------------------------------
* Release sink
* ---------------------------------------------------------------------------
* The release sink clears the gate after a false trigger and lifts the
* rail out of the first phase of a zap. HOLD rises once four times the
* source side exceeds two and a half times the sink side, just under the
* hold level, and falls only under half of it. Two long
* inverters square it up before the REL stage, because a flag left
* halfway after a VSS bounce would draw shoot-through in the REL stage.
* Below the trip REL is a logic high at the rail itself, so Ms clears the
* gate at a collapsed rail of 0.7 V with no lagging node. Mlim caps Ms
* near 0.18 mA.
* At a collapsed rail the inverters run at nanoamperes. Rhn and Rhb pull
* both nodes to their state below the trip with no bias, as Rhf does for
* HOLD, and draw about 2 uA each only in a hold.
XMn3o  P3 D3 P3E VSS sg13_hv_nmos w=4u  l=2u           $ 1:1 turn of the source side
XMp3   P3 P3 VDD VDD sg13_hv_pmos w=4u  l=2u           $ flag reference
XCp3   VDD P3 cap_cmim w=14u l=14u                     $ 0.3 pF, holds P3 against a VSS bounce
XMhf   HOLD P3  VDD VDD sg13_hv_pmos w=16u l=2u        $ four times the source side
XMhs   HOLD D4  VSS VSS sg13_hv_nmos w=2u  l=2u        $ half the sink side against the flag
XMhs2  HOLD D4  HS2 VSS sg13_hv_nmos w=8u  l=2u        $ twice the sink side while HOLD is low
XMhsw  HS2 HOLDN VSS VSS sg13_hv_nmos w=2u  l=0.5u     $ hysteresis switch
XRhf   HOLD VSS VSS rhigh      w=0.5u l=1550u          $ 5 Mohm, flag low with no bias
XMip   HOLDN HOLD  VDD VDD sg13_hv_pmos w=0.5u l=4u    $ long, little shoot-through
XMin   HOLDN HOLD  VSS VSS sg13_hv_nmos w=0.5u l=4u    $ long, little shoot-through
XMbp   HOLDB HOLDN VDD VDD sg13_hv_pmos w=1u   l=2u    $ second stage, sharp edge into REL
XMbn   HOLDB HOLDN VSS VSS sg13_hv_nmos w=1u   l=2u    $ second stage, sharp edge into REL
XRhn   HOLDN VDD VSS rhigh     w=0.5u l=620u           $ 2 Mohm, HOLDN high with no bias
XRhb   HOLDB VSS VSS rhigh     w=0.5u l=620u           $ 2 Mohm, HOLDB low with no bias
XMup   REL  HOLDB VDD VDD sg13_hv_pmos w=2u  l=1u      $ REL to the rail below the trip
XMdn   REL  HOLDB VSS VSS sg13_hv_nmos w=2u  l=0.5u    $ Ms off above the trip
XMs    GATE REL SL  VSS sg13_hv_nmos w=100u l=0.45u ng=10 $ full drive at a 0.7 V rail
XRs    SL   VSS VSS rppd       w=1u   l=14.3u          $ 4.0 kohm, sets the limit
XMlim  REL  SL  VSS VSS sg13_hv_nmos w=10u l=0.5u      $ holds SL near Vgs, 0.18 mA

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
* the gate near 0.5 V. The bleed needs no rail.
XRbl   GATE VSS VSS rhigh      w=0.5u l=310u           $ 1 Mohm, 16 us or more with the Miller capacitance

.ends nicrail_hold
