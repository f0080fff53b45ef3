* ---------------------------------------------------------------------------
* ramp.sp    clamp release after a 1 us supply ramp
* ---------------------------------------------------------------------------
* The whole supply current bounds the clamp current from above, and stays
* measurable after extraction, where device names change.
.include benches/fixture.inc
.include benches/supply.inc

Vsupply  SOURCE 0 pwl(0 0 1u 3.6)
Xsupply  SOURCE VDD bench_supply
Xfix     PAD0 PAD1 VDD 0 nicrail_fixture
Xpads    PAD0 PAD1 0 quiet_pads

.control
set num_threads=1
tran 2n 3u uic
let supply = abs(i(vsupply)) * 1e6
meas tran clamp_after_ua max supply from=2u to=3u
meas tran gate_peak_v max v(xfix.xdut.gate)
.endc
.end
