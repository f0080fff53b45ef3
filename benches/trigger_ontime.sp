* ---------------------------------------------------------------------------
* trigger_ontime.sp    edge trigger on-time and gate rise
* ---------------------------------------------------------------------------
.include circuits/nicrail.sp

* Each case drives the real next stage: the trigger sits in the rail clamp
* core with the clamp gate, the hold block and its Miller capacitor.

* ---------------------------------------------------------------------------
* Test cases
* ---------------------------------------------------------------------------
* rail step to 4.5 V from cold
Vstep         STEP_SRC    0           pwl(0 0 1n 4.5)
Rstep         STEP_SRC    VDD_STEP    1
Xstep         VDD_STEP    0           GATE_STEP GATE_STEP    nicrail_core

* zap-like rail rise at 0.5 V/ns from cold
Vzap          ZAP_SRC     0           pwl(0 0 9n 4.5)
Rzap          ZAP_SRC     VDD_ZAP     1
Xzap          VDD_ZAP     0           GATE_ZAP GATE_ZAP     nicrail_core

.tran 0.1n 400n uic

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
set num_threads=1
run

* on-time and gate rise
meas tran t_release when v(xstep.xtrigger.stage2) = 'v(vdd_step)/2' rise=1 td=2n
meas tran t_gate    when v(gate_step) = 1.0 rise=1
let on_time_ns   = t_release*1e9
let gate_rise_ns = t_gate*1e9
echo "on_time_ns = $&on_time_ns"
echo "gate_rise_ns = $&gate_rise_ns"

* gate on a zap-like rise
* The time is taken where the source reaches 4.0 V, because the loaded
* rail stays under 4.0 V once the clamp conducts.
meas tran t_zap_4v   when v(zap_src) = 4.0 rise=1
meas tran gate_level find v(gate_zap) at=t_zap_4v
let gate_at_4v = gate_level
echo "gate_at_4v = $&gate_at_4v"

* curves for the model fit
wrdata trigger_step.txt v(vdd_step) v(xstep.xtrigger.detect) v(xstep.xtrigger.stage2) v(gate_step)
wrdata trigger_rise.txt v(vdd_zap) v(gate_zap)
.endc
.end
