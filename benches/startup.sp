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
meas tran rail_mean_v avg v(vdd) from=55u to=60u
meas tran rail_high_v max v(vdd) from=55u to=60u
meas tran rail_low_v  min v(vdd) from=55u to=60u
meas tran startup_peak_v max v(vdd)

* A rail that still swings by more than 10 mV over the last 5 us is not
* held at a level, so its hold level prints as 0 V.
let ripple = (rail_high_v - rail_low_v) * 1e3
let hold_level = rail_mean_v
if ripple > 10
  let hold_level = 0
end
echo "hold_ripple_mv = $&ripple"
echo "hold_level_v = $&hold_level"
.endc
.end
