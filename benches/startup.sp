* ---------------------------------------------------------------------------
* startup.sp    hold level reached from a cold start
* ---------------------------------------------------------------------------
.include benches/fixture.inc

* 1 mA ramped in over 20 us, every node at zero
* The ramp starts at 1 uA, because the kit's bipolar model stalls at zero
* current when cold.
Iforce   0 VDD pwl(0 1u 20u 1m)
Xfix     PAD0 PAD1 VDD 0 nicrail_fixture
Rquiet0  PAD0 0 1meg
Rquiet1  PAD1 0 1meg

.control
set num_threads=1
save v(vdd)
tran 20n 60u 0 200n uic
meas tran hold_level_v avg v(vdd) from=55u to=60u
meas tran startup_peak_v max v(vdd)
.endc
.end
