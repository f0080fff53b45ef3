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

* ===========================================================================
* Low-current junction curves and capacitance, for the model fit
* ===========================================================================
Xlow   PAD_J 0 0 nicrail_steer
Vlow   PAD_J 0     0
Xcap   PAD_C VDD_C VSS_C nicrail_steer
Vpadc  PAD_C 0     {vdd/2} ac 1
Vvddc  VDD_C 0     {vdd}
Vvssc  VSS_C 0     0

.control
set num_threads=1

* leakage first, at the corner temperature
op
let vstop = v(vdd_l) - 0.2
dc Vpad 0.2 $&vstop 0.02
let leak = abs(i(vpad)) * 1e9
meas dc leak_na max leak

* junctions below 1 mA and at mid supply
dc Vlow 0 1.1 0.005
let current = -i(vlow)
wrdata steer_low_p.txt current
dc Vlow 0 -1.1 -0.005
let current = i(vlow)
let drop = -v(pad_j)
wrdata steer_low_n.txt current drop
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let pmos_cap_pf = abs(imag(i(vvddc))) / omega * 1e12
let nmos_cap_pf = abs(imag(i(vvssc))) / omega * 1e12
echo "pmos_cap_pf = $&pmos_cap_pf"
echo "nmos_cap_pf = $&nmos_cap_pf"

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
  wrdata steer_high_p_{$tag}.txt v(pad_f)
  dc Iforward 0 -2.7 -0.01
  let vneg = -v(pad_f)
  meas dc nmos_vf_1a33_$tag find vneg at=-1.33
  meas dc nmos_vf_2a67_$tag find vneg at=-2.67
  wrdata steer_high_n_{$tag}.txt vneg
end
.endc
.end
