* ---------------------------------------------------------------------------
* bounce_early.sp    clamp release after a VSS bounce soon after power-up
* ---------------------------------------------------------------------------
* The same 2 V, 2 ns bounce as the bounce bench, both directions at 3.6 V,
* but 5 us after a 3 us supply ramp, while the standby bias is still
* settling. It runs with the crossings, outside CI: at ff, -40 C and 3.6 V
* the figure depends on when the bounce comes.
.include benches/fixture.inc
.include benches/supply.inc

Vsupply  SOURCE 0 pwl(0 0 3u 3.6)

* VSS pulled down
Xsupply1 SOURCE VDD1 bench_supply
Vbounce1 BOUNCE1 0 pwl(0 0 8u 0 8.0005u -2 8.002u -2 8.0025u 0)
Xreturn1 BOUNCE1 VSS1 bench_supply
Xfix1    PAD0_1 PAD1_1 VDD1 VSS1 nicrail_fixture
Xpads1   PAD0_1 PAD1_1 0 quiet_pads

* VSS pushed up
Xsupply2 SOURCE VDD2 bench_supply
Vbounce2 BOUNCE2 0 pwl(0 0 8u 0 8.0005u 2 8.002u 2 8.0025u 0)
Xreturn2 BOUNCE2 VSS2 bench_supply
Xfix2    PAD0_2 PAD1_2 VDD2 VSS2 nicrail_fixture
Xpads2   PAD0_2 PAD1_2 0 quiet_pads

.control
set num_threads=1
tran 2n 11u uic
let down = abs(i(l.xsupply1.lsource)) * 1e6
let up   = abs(i(l.xsupply2.lsource)) * 1e6
meas tran after_down  max down from=9.0025u to=11u
meas tran after_up    max up   from=9.0025u to=11u
meas tran gate_down_v max v(xfix1.xdut.gate) from=8u to=11u
meas tran gate_up_v   max v(xfix2.xdut.gate) from=8u to=11u
echo "clamp_after_ua = $&after_down"
echo "clamp_after_ua = $&after_up"
.endc
.end
