* ---------------------------------------------------------------------------
* hold.sp    rail at 1 mA DC clamp current
* ---------------------------------------------------------------------------
* The forced current also feeds the hold block and the trigger, a few uA
* at most, so the clamp carries all but that of the 1 mA.
.include benches/fixture.inc
.include benches/supply.inc

Iforce   0 VDD 1m
Xfix     PAD0 PAD1 VDD 0 nicrail_fixture
Xpads    PAD0 PAD1 0 quiet_pads

.control
set num_threads=1
op
let rail = v(vdd)
echo "rail_at_1ma_v = $&rail"
.endc
.end
