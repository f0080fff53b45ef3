* ---------------------------------------------------------------------------
* hold_line.sp    hold loop DC line and output limits
* ---------------------------------------------------------------------------
* The hold block drives the clamp with the sense lines on the rail, and a
* forced current feeds the rail from zero, so the loop finds its own
* state. The ramps start at 1 uA, because the kit's bipolar model stalls
* at zero current when cold.
.include circuits/nicrail_hold.sp
.include circuits/nicrail_clamp.sp

* ---------------------------------------------------------------------------
* Hold line at 1 mA and 10 mA
* ---------------------------------------------------------------------------
Ilow     0 VDD_L pwl(0 1u 2u 1m)
Xholdl   VDD_L 0 VDD_L 0 GATE_L nicrail_hold
Xclampl  VDD_L 0 GATE_L nicrail_clamp

Ihigh    0 VDD_H pwl(0 1u 2u 10m)
Xholdh   VDD_H 0 VDD_H 0 GATE_H nicrail_hold
Xclamph  VDD_H 0 GATE_H nicrail_clamp

* ---------------------------------------------------------------------------
* Output limits, gate held by a source
* ---------------------------------------------------------------------------
* transconductor: rail taken above the trip to raise the flag, then
* swept slowly down through the trip with the gate at a hold level
Vgm      VDD_G 0 pwl(0 0 2u 4.6 8u 4.6 38u 3.3)
Xgm      VDD_G 0 VDD_G 0 GATE_G nicrail_hold
Vggm     GATE_G 0 1.0

* release: rail at the lowest supply, flag never raised
Vrel     VDD_R 0 pwl(0 0 2u 3.0)
Xrel     VDD_R 0 VDD_R 0 GATE_R nicrail_hold
Vgrel    GATE_R 0 1.0

* Miller capacitance
* An operating point of this deck does not converge, so the capacitance
* is read from a slow rail ramp under 0.5 V, where no device conducts.
Vmil     VDD_M 0 pwl(0 0 36u 0 38u 0.5)
Xmil     VDD_M 0 VDD_M 0 GATE_M nicrail_hold
Vgmil    GATE_M 0 0

.control
set num_threads=1
tran 20n 40u 0 200n uic

* hold line
meas tran rail_1ma_v  avg v(vdd_l) from=35u to=40u
meas tran rail_10ma_v avg v(vdd_h) from=35u to=40u

* release sink, as a current out of the gate
meas tran release_a avg i(vgrel) from=35u to=40u
meas tran release_flag_v max v(xrel.hold) from=35u to=40u
let release_limit_ua = -release_a * 1e6
echo "release_limit_ua = $&release_limit_ua"
echo "release_flag_v = $&release_flag_v"

* Miller capacitance from 0.25 V/us
meas tran miller_a avg i(vgmil) from=36.5u to=37.5u
let miller_cap_pf = miller_a / 0.25e6 * 1e12
echo "miller_cap_pf = $&miller_cap_pf"

* transconductor sweep, gate current out of the hold block
let output = i(vggm)
linearize v(vdd_g) output v(xgm.hold)
wrdata hold_output.txt v(vdd_g) output v(xgm.hold)

.endc
.end
