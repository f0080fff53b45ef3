* clamp_iv    clamp on-state drop, off current and gate capacitance
* ---------------------------------------------------------------------------
* clamp_iv.sp    clamp on-state drop, off current and gate capacitance
* ---------------------------------------------------------------------------
.include circuits/nicrail_clamp.sp

* ===========================================================================
* On-state drop, gate tied to drain
* ===========================================================================
Xon     DRAIN_ON 0 DRAIN_ON nicrail_clamp
Ion     0 DRAIN_ON 0

* ===========================================================================
* Output curve, gate at 1.5 V, for the model fit
* ===========================================================================
* 1.5 V sits under the 1.8 V that the diode-connected clamp needs for
* 2.67 A, so the curve stays inside the fitted current range.
Xout    DRAIN_O 0 GATE_O nicrail_clamp
Vgateo  GATE_O  0 1.5
Vdraino DRAIN_O 0 0

* ===========================================================================
* Drain junction, drain under VSS, gate tied to drain, for the model fit
* ===========================================================================
Xjlow   DRAIN_JL 0 DRAIN_JL nicrail_clamp
Vjlow   DRAIN_JL 0 0
Xjhigh  DRAIN_JH 0 DRAIN_JH nicrail_clamp
Ijhigh  DRAIN_JH 0 0

* ===========================================================================
* Off current, gate at 0
* ===========================================================================
Xoff    DRAIN_OFF 0 0 nicrail_clamp
Voff    DRAIN_OFF 0 {vdd}

* ===========================================================================
* Gate capacitance, gate at 0, drain at 0 V and at the supply
* ===========================================================================
Xcap0   DRAIN_C0 0 GATE_C0 nicrail_clamp
Vgate0  GATE_C0  0 0 ac 1
Vdrain0 DRAIN_C0 0 0
Xcap1   DRAIN_C1 0 GATE_C1 nicrail_clamp
Vgate1  GATE_C1  0 0 ac 1
Vdrain1 DRAIN_C1 0 {vdd}

.control
set num_threads=1

* on-state drop
dc Ion 0 2.7 0.01
meas dc clamp_v_1a33 find v(drain_on) at=1.33
meas dc clamp_v_2a67 find v(drain_on) at=2.67
wrdata clamp_diode.txt v(drain_on)

* output curve
dc Vdraino 0 4.5 0.02
let current = -i(vdraino)
wrdata clamp_out.txt current

* drain junction
dc Vjlow 0 -1.1 -0.005
let current = i(vjlow)
let drop = -v(drain_jl)
wrdata clamp_junction_low.txt current drop
dc Ijhigh 0 2.7 0.01
let drop = -v(drain_jh)
wrdata clamp_junction_high.txt drop

* off current, settled well after the start
tran 100n 12u
let ioff = -i(voff) * 1e6
meas tran off_ua avg ioff from=10u to=12u

* gate and gate-drain capacitance at 1 MHz
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let gate_cap_pf          = abs(imag(i(vgate1)))  / omega * 1e12
let gate_drain_cap_pf    = abs(imag(i(vdrain1))) / omega * 1e12
let gate_cap_0v_pf       = abs(imag(i(vgate0)))  / omega * 1e12
let gate_drain_cap_0v_pf = abs(imag(i(vdrain0))) / omega * 1e12
print gate_cap_pf gate_drain_cap_pf
print gate_cap_0v_pf gate_drain_cap_0v_pf
.endc
.end
