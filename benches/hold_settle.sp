hold detector settling bench
* ---------------------------------------------------------------------------
* hold_settle.sp    hold detector settling for a rail step to 4.5 V
* ---------------------------------------------------------------------------
* The hold block drives the clamp, with no trigger, so only the loop can
* catch the rail. The rail sits at 3.3 V for 20 us, which leaves the block
* at standby bias, and then steps to 4.5 V in 5 ns through 1 ohm.
.include circuits/nicrail_hold.sp
.include circuits/nicrail_clamp.sp

Vrail    SOURCE 0 pwl(0 0 5u 3.3 20u 3.3 20.005u 4.5)
Rrail    SOURCE VDD 1
Xhold    VDD 0 VDD 0 GATE nicrail_hold
Xclamp   VDD 0 GATE nicrail_clamp

.control
set num_threads=1
save v(vdd) v(gate) v(xhold.hold)
* The largest step is 50 ns through the 20 us at standby, and trtol is
* tightened from 7 to 1 for the rail step. With 50 ns steps at the default
* trtol the flag came 0.12 ns later than with 1 ns steps throughout.
option trtol=1
tran 1n 20.5u 0 50n uic
meas tran t_step when v(vdd)=4.4 rise=1 from=20u
meas tran t_flag when v(xhold.hold)='v(vdd)/2' rise=1 from=20u
meas tran t_source when v(gate)=0.3 rise=1 from=20u
let detector_settle_ns = (t_flag - t_step) * 1e9
let gate_rise_ns = (t_source - 20u) * 1e9
echo "detector_settle_ns = $&detector_settle_ns"
echo "gate_rise_ns = $&gate_rise_ns"
.endc
.end
