* ---------------------------------------------------------------------------
* standby.sp    supply current in normal operation
* ---------------------------------------------------------------------------
.include benches/fixture.inc
.include benches/supply.inc

Vsupply  SOURCE 0 pwl(0 0 10u {vdd})
Xsupply  SOURCE VDD bench_supply
Xfix     PAD0 PAD1 VDD 0 nicrail_fixture
Xpads    PAD0 PAD1 0 quiet_pads

.control
set num_threads=1
save i(vsupply)
tran 20n 100u 0 2u uic
let supply = -i(vsupply) * 1e6
meas tran supply_ua avg supply from=90u to=100u
.endc
.end
