* ---------------------------------------------------------------------------
* leakage.sp    pad leakage across the signal range
* ---------------------------------------------------------------------------
.include benches/fixture.inc
.include benches/supply.inc

Vsupply  SOURCE 0 {vdd}
Xsupply  SOURCE VDD bench_supply
Xfix     PAD0 PAD1 VDD 0 nicrail_fixture
Vquiet   PAD1 0 1.5

* pad swept 0.2 V to VDD - 0.2 V
Vsweep   SWEEP 0 0
Bpad     PAD_DRIVE 0 v = 0.2 + v(sweep) * ({vdd} - 0.4)
Vmeter   PAD_DRIVE PAD0 0

.control
set num_threads=1
dc Vsweep 0 1 0.02
let leak = abs(i(vmeter)) * 1e9
meas dc pad_leak_na max leak
wrdata leakage_sweep.txt v(pad0) leak
.endc
.end
