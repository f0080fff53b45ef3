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

* release flag on a zap-like climb
* The rail jumps to 1.5 V as in the first phase of a zap, then climbs at
* 10 V/us through the hold level, so the divider reads with its fast ratio
* and the rail-slope boost speeds up the detector, as in a zap.
Vfl      VDD_F 0 pwl(0 0 20n 1.5 150n 1.5 500n 5.0)
Xfl      VDD_F 0 VDD_F 0 GATE_F nicrail_hold
Vgfl     GATE_F 0 1.0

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
meas tran release_rail avg v(vdd_r) from=35u to=40u
let release_limit_ua = -release_a * 1e6
echo "release_limit_ua = $&release_limit_ua"
echo "release_flag_v = $&release_flag_v"
echo "release_rail_v = $&release_rail"

* Miller capacitance from 0.25 V/us
meas tran miller_a avg i(vgmil) from=36.5u to=37.5u
let miller_cap_pf = miller_a / 0.25e6 * 1e12
echo "miller_cap_pf = $&miller_cap_pf"

* transconductor sweep, gate current out of the hold block
let output = i(vggm)
linearize v(vdd_g) output v(xgm.hold)
wrdata hold_output.txt v(vdd_g) output v(xgm.hold)

* release flag on the climb, in a run of its own at a fine step
* Each figure prints a failing value unless its measure ran.
tran 1n 600n 0 1n uic
let flag_rail_v = -1
let flag_rise_ns = -1
let t_flag10 = 0
let t_flag50 = 0
let t_flag90 = 0
meas tran t_flag10 when v(xfl.hold)='0.1*v(vdd_f)' rise=1 td=150n
meas tran t_flag50 when v(xfl.hold)='0.5*v(vdd_f)' rise=1 td=150n
meas tran t_flag90 when v(xfl.hold)='0.9*v(vdd_f)' rise=1 td=150n
if t_flag50 > 150n
  meas tran rail_at_flag find v(vdd_f) at=t_flag50
  let flag_rail_v = rail_at_flag
end
if t_flag10 > 150n & t_flag90 > t_flag10
  let flag_rise_ns = (t_flag90 - t_flag10) * 1e9
end
echo "flag_rail_v = $&flag_rail_v"
echo "flag_rise_ns = $&flag_rise_ns"

.endc
.end
