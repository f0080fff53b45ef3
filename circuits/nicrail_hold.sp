* ---------------------------------------------------------------------------
* nicrail_hold.sp    proportional hold loop for the rail clamp
* ---------------------------------------------------------------------------
.subckt nicrail_hold VDD VSS VDD_SENSE VSS_SENSE GATE

* ---------------------------------------------------------------------------
* Trip reference on the sense lines
* ---------------------------------------------------------------------------
* The rail trips where both branches carry the same current. The branch
* current is VT ln 8 over R1, and it reaches the rail through R2 and twice
* through Rtop, which balances the Vbe drift times the divider gain. Every
* part here returns to VSS_SENSE, so the sense lines carry the divider
* current only. The capacitors match the small-signal ratio of the
* divider with its diode load, so X and T follow a rail step at once.
XRtopa VDD_SENSE T  VSS_SENSE rhigh    w=1u   l=1507u  $ 2.23 Mohm, upper two thirds
XRtopb T  X         VSS_SENSE rhigh    w=1u   l=753u   $ 1.11 Mohm, 3.34 Mohm in all
XRsh   X  VSS_SENSE VSS_SENSE rhigh    w=1u   l=850u   $ 1.26 Mohm, sets zero drift
XCtopa VDD_SENSE T            cap_cmim w=32u  l=32u    $ 1.5 pF, fast divider
XCtopb T  X                    cap_cmim w=45u  l=45u    $ 3 pF, twice XCtopa as Rtopa is twice Rtopb
XCsh   X  VSS_SENSE            cap_cmim w=87.5u l=87.5u $ 11.5 pF, dX/dV of 0.079 at the trip

XR2a   X  A  VSS_SENSE rhigh w=1u l=338u               $ 0.5 Mohm, near best gain
XR2b   X  B  VSS_SENSE rhigh w=1u l=338u               $ matched to R2a
XR1    B  E  VSS_SENSE rhigh w=1u l=182u               $ 269 kohm, 0.2 uA per branch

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
* standby current
XMlong NB  VSS VDD VDD sg13_hv_pmos w=0.5u l=400u      $ about 0.1 uA at 3.3 V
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
* The cross-coupled loads cancel three quarters of the diode conductance
* for a gain near 6, well short of a latch.
XMt1   S1 PB VDD VDD sg13_hv_pmos w=4u  l=2u           $ 1:1 tail
XM1    D1 A  S1  VDD sg13_hv_pmos w=40u l=2u           $ 80 um2, low offset
XM2    D2 B  S1  VDD sg13_hv_pmos w=40u l=2u           $ matched to M1
XMd1   D1 D1 VSS VSS sg13_hv_nmos w=4u  l=4u           $ diode load
XMd2   D2 D2 VSS VSS sg13_hv_nmos w=4u  l=4u           $ diode load
XMx1   D1 D2 VSS VSS sg13_hv_nmos w=3u  l=4u           $ 0.75 of the diode
XMx2   D2 D1 VSS VSS sg13_hv_nmos w=3u  l=4u           $ 0.75 of the diode

* ---------------------------------------------------------------------------
* Output transconductor
* ---------------------------------------------------------------------------
XMt2   S2 PB VDD VDD sg13_hv_pmos w=4u  l=2u           $ 1:1 tail
XM3    D3 D2 S2  VDD sg13_hv_pmos w=50u l=1u           $ weak inversion, high gm
XM4    D4 D1 S2  VDD sg13_hv_pmos w=50u l=1u           $ matched to M3
XMn3   D3 D3 VSS VSS sg13_hv_nmos w=4u  l=2u           $ source side mirror
XMn4   D4 D4 VSS VSS sg13_hv_nmos w=4u  l=2u           $ sink side mirror
XMn3o  P3 D3 VSS VSS sg13_hv_nmos w=4u  l=2u           $ 1:1 turn
XMp3   P3 P3 VDD VDD sg13_hv_pmos w=4u  l=2u           $ source reference
XMp3o  GATE P3 VDD VDD sg13_hv_pmos w=40u l=2u ng=10   $ 10x source into GATE
XMn4o  GATE D4 VSS VSS sg13_hv_nmos w=40u l=2u ng=10   $ 10x sink, 0.15 mA limit

* ---------------------------------------------------------------------------
* Gate-keyed sink
* ---------------------------------------------------------------------------
* UV stays at the rail, and Ms clears the gate, unless the rail is above
* about 2 V and the source side conducts. The sink works at a collapsed
* rail, where the transconductor has no headroom, holds the gate low in
* normal operation, and costs nothing while the gate is low. Rs limits it
* near 0.3 mA, which keeps the rail slope through Cc near 16 V/us.
XRuv   VDD  UV  VSS rhigh      w=0.5u l=6200u          $ 20 Mohm pull-up
XCuv   VDD  UV      cap_cmim   w=20u  l=20u            $ 0.6 pF, UV follows rail steps
XMuv   UV   T   UV2 VSS sg13_hv_nmos w=1u  l=4u        $ weak, releases UV above 2 V
XMuv2  UV2  D3  VSS VSS sg13_hv_nmos w=10u l=0.5u      $ 10x the source side, on at balance
XMs    GATE UV  SL  VSS sg13_hv_nmos w=40u l=0.45u ng=4 $ clears GATE at a 0.8 V rail
XRs    SL   VSS VSS rppd       w=1u   l=7.5u           $ 2 kohm, sink limit

* ---------------------------------------------------------------------------
* Miller compensation
* ---------------------------------------------------------------------------
XCc    VDD GATE cap_cmim w=103u l=103u                 $ 16 pF, 83 deg at 1 A, slow_hot

.ends nicrail_hold
