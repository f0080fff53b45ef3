* ---------------------------------------------------------------------------
* hold.sp    rail at 1 mA DC clamp current
* ---------------------------------------------------------------------------
* The level is read from a transient that starts with every node at zero,
* so the loop finds its own state. The forced current also feeds the hold
* block and the trigger, a few uA at most, so the clamp carries all but
* that of the 1 mA. The ramp starts at 1 uA, because the kit's bipolar
* model stalls at zero current when cold.
.include benches/fixture.inc
.include benches/supply.inc

Iforce   0 VDD pwl(0 1u 2u 1m)
Xfix     PAD0 PAD1 VDD 0 nicrail_fixture
Xpads    PAD0 PAD1 0 quiet_pads

.control
set num_threads=1
save v(vdd)
tran 20n 40u 0 1u uic
meas tran rail_at_1ma_v avg v(vdd) from=35u to=40u
.endc
.end
