* ---------------------------------------------------------------------------
* bounce.sp    clamp release after a 2 V, 2 ns VSS bounce
* ---------------------------------------------------------------------------
* Both directions run side by side, at 3.6 V and at the corner supply.
* Downward, the rail sees 5.6 V for 2 ns. The supply settles before the
* bounce at 15 us.
.include benches/fixture.inc
.include benches/supply.inc

Vsupply  SOURCE 0 pwl(0 0 5u 3.6)
Vcorner  CORNER 0 pwl(0 0 5u {vdd})

* VSS pulled down
Xsupply1 SOURCE VDD1 bench_supply
Vbounce1 BOUNCE1 0 pwl(0 0 15u 0 15.0005u -2 15.002u -2 15.0025u 0)
Xreturn1 BOUNCE1 VSS1 bench_supply
Xfix1    PAD0_1 PAD1_1 VDD1 VSS1 nicrail_fixture
Xpads1   PAD0_1 PAD1_1 0 quiet_pads

* VSS pushed up
Xsupply2 SOURCE VDD2 bench_supply
Vbounce2 BOUNCE2 0 pwl(0 0 15u 0 15.0005u 2 15.002u 2 15.0025u 0)
Xreturn2 BOUNCE2 VSS2 bench_supply
Xfix2    PAD0_2 PAD1_2 VDD2 VSS2 nicrail_fixture
Xpads2   PAD0_2 PAD1_2 0 quiet_pads

* VSS pulled down, corner supply
Xsupply3 CORNER VDD3 bench_supply
Xreturn3 BOUNCE1 VSS3 bench_supply
Xfix3    PAD0_3 PAD1_3 VDD3 VSS3 nicrail_fixture
Xpads3   PAD0_3 PAD1_3 0 quiet_pads

* VSS pushed up, corner supply
Xsupply4 CORNER VDD4 bench_supply
Xreturn4 BOUNCE2 VSS4 bench_supply
Xfix4    PAD0_4 PAD1_4 VDD4 VSS4 nicrail_fixture
Xpads4   PAD0_4 PAD1_4 0 quiet_pads

.control
set num_threads=1
save i(l.xsupply1.lsource) i(l.xsupply2.lsource) i(l.xsupply3.lsource) i(l.xsupply4.lsource)
save v(xfix1.xdut.gate) v(xfix2.xdut.gate)
tran 2n 18u 0 200n uic
let down   = abs(i(l.xsupply1.lsource)) * 1e6
let up     = abs(i(l.xsupply2.lsource)) * 1e6
let down_c = abs(i(l.xsupply3.lsource)) * 1e6
let up_c   = abs(i(l.xsupply4.lsource)) * 1e6
meas tran after_down   max down   from=16.0025u to=18u
meas tran after_up     max up     from=16.0025u to=18u
meas tran after_down_c max down_c from=16.0025u to=18u
meas tran after_up_c   max up_c   from=16.0025u to=18u
meas tran gate_down_v max v(xfix1.xdut.gate) from=15u to=18u
meas tran gate_up_v   max v(xfix2.xdut.gate) from=15u to=18u
echo "clamp_after_ua = $&after_down"
echo "clamp_after_ua = $&after_up"
echo "clamp_after_ua = $&after_down_c"
echo "clamp_after_ua = $&after_up_c"
.endc
.end
