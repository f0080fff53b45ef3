* steer_drop    steering forward drop at the corner temperature
* ---------------------------------------------------------------------------
* steer_drop.sp    steering forward drop at the corner temperature
* ---------------------------------------------------------------------------
.include circuits/nicrail_steer.sp

* ===========================================================================
* Forced pad current, rails grounded
* ===========================================================================
Xsteer  PAD 0 0 nicrail_steer
Ipad    0 PAD 0

.control
set num_threads=1

dc Ipad 0 1.4 0.01
meas dc pmos_vf_1a33 find v(pad) at=1.33
dc Ipad 0 -1.4 -0.01
let vneg = -v(pad)
meas dc nmos_vf_1a33 find vneg at=-1.33
.endc
.end
