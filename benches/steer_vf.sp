* steer_vf    steering forward drop and pad leakage
* ---------------------------------------------------------------------------
* steer_vf.sp    steering forward drop and pad leakage
* ---------------------------------------------------------------------------
.include circuits/nicrail_steer.sp

* ===========================================================================
* Forward drop, rails grounded
* ===========================================================================
Xforward PAD_F 0 0 nicrail_steer
Iforward 0 PAD_F 0

* ===========================================================================
* Leakage at the corner supply
* ===========================================================================
Xleak  PAD_L VDD_L 0 nicrail_steer
Vsup   VDD_L 0     {vdd}
Vpad   PAD_L 0     0.2

.control
set num_threads=1

* leakage first, at the corner temperature
op
let vstop = v(vdd_l) - 0.2
dc Vpad 0.2 $&vstop 0.02
let leak = abs(i(vpad)) * 1e9
meas dc leak_na max leak

* forward drop at each temperature
foreach tc -40 27 125
  option temp=$tc
  if $tc < 0
    set tag = m40
  else
    set tag = $tc
  end
  dc Iforward 0 2.7 0.01
  meas dc pmos_vf_1a33_$tag find v(pad_f) at=1.33
  meas dc pmos_vf_2a67_$tag find v(pad_f) at=2.67
  dc Iforward 0 -2.7 -0.01
  let vneg = -v(pad_f)
  meas dc nmos_vf_1a33_$tag find vneg at=-1.33
  meas dc nmos_vf_2a67_$tag find vneg at=-2.67
end
.endc
.end
