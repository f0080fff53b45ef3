* ---------------------------------------------------------------------------
* trigger_step.sp    trigger on-time into the clamp gate capacitance
* ---------------------------------------------------------------------------
.include circuits/nicrail_trigger.sp

* rail step to 4.5 V from cold, clamp gate as 164 um of kit MIM (40 pF)
Vstep   STEP_SRC  0     pwl(0 0 1n 4.5)
Rstep   STEP_SRC  VDD   1
Xdut    VDD       0     GATE   nicrail_trigger
XCLOAD  GATE      0     cap_cmim w=164u l=164u

.tran 0.1n 400n uic

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(gate) v(xdut.stage2)
run

* A measure that fails leaves these at zero, which fails the row.
let t_release = 0
let t_gate    = 0
meas tran t_release when v(xdut.stage2) = 'v(vdd)/2' rise=1 td=2n
meas tran t_gate    when v(gate) = 2.5 rise=1
let on_time_ns   = t_release*1e9
let gate_rise_ns = t_gate*1e9
echo "on_time_ns = $&on_time_ns"
echo "gate_rise_ns = $&gate_rise_ns"
.endc
.end
