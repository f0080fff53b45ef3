* ---------------------------------------------------------------------------
* step.sp    clamp release after a fast supply step
* ---------------------------------------------------------------------------
* A 0 to 3.6 V step in 20 ns fires the trigger. The stiff supply has 1 ohm
* and 5 nH. The limited one folds back at 100 mA, so the clamp pulls the
* rail down to its own Vgs, 0.7 to 1.0 V, while it is on.
.include benches/fixture.inc
.include benches/supply.inc

Vsupply  SOURCE 0 pwl(0 0 20n 3.6)

* stiff supply
Xsupply1 SOURCE VDD1 bench_supply
Xfix1    PAD0_1 PAD1_1 VDD1 0 nicrail_fixture
Xpads1   PAD0_1 PAD1_1 0 quiet_pads

* 100 mA limited supply
Xsupply2 SOURCE VDD2 limited_supply ilimit=100m
Vmeter2  VDD2 VDD2M 0
Xfix2    PAD0_2 PAD1_2 VDD2M 0 nicrail_fixture
Xpads2   PAD0_2 PAD1_2 0 quiet_pads

.control
set num_threads=1
tran 1n 2.02u 0 10n uic
let stiff   = abs(i(l.xsupply1.lsource)) * 1e6
let limited = abs(i(vmeter2)) * 1e6
meas tran after_stiff   max stiff   from=1.02u to=2.02u
meas tran after_limited max limited from=1.02u to=2.02u
meas tran rail_low_v    min v(vdd2) from=50n to=1u
meas tran gate_peak_v   max v(xfix2.xdut.gate)
echo "clamp_after_ua = $&after_stiff"
echo "clamp_after_ua = $&after_limited"
.endc
.end
