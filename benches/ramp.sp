* ---------------------------------------------------------------------------
* ramp.sp    clamp release after a 1 us supply ramp
* ---------------------------------------------------------------------------
* One ramp goes to 3.6 V, the highest supply, and one to the corner supply.
* The whole supply current bounds the clamp current from above, and stays
* measurable after extraction, where device names change.
.include benches/fixture.inc
.include benches/supply.inc

* to 3.6 V
Vsupply1 SOURCE1 0 pwl(0 0 1u 3.6)
Xsupply1 SOURCE1 VDD1 bench_supply
Xfix1    PAD0_1 PAD1_1 VDD1 0 nicrail_fixture
Xpads1   PAD0_1 PAD1_1 0 quiet_pads

* to the corner supply
Vsupply2 SOURCE2 0 pwl(0 0 1u {vdd})
Xsupply2 SOURCE2 VDD2 bench_supply
Xfix2    PAD0_2 PAD1_2 VDD2 0 nicrail_fixture
Xpads2   PAD0_2 PAD1_2 0 quiet_pads

.control
set num_threads=1
save i(vsupply1) i(vsupply2) v(xfix1.xdut.gate)
tran 2n 3u 0 100n uic
let highest = abs(i(vsupply1)) * 1e6
let corner  = abs(i(vsupply2)) * 1e6
meas tran after_highest max highest from=2u to=3u
meas tran after_corner  max corner  from=2u to=3u
meas tran gate_peak_v max v(xfix1.xdut.gate)
echo "clamp_after_ua = $&after_highest"
echo "clamp_after_ua = $&after_corner"
.endc
.end
