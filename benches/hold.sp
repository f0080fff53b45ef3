* ---------------------------------------------------------------------------
* hold.sp    rail at 1 mA DC clamp current
* ---------------------------------------------------------------------------
* The forced current also feeds the hold block and the trigger, a few uA
* at most, so the clamp carries all but that of the 1 mA. Newton starts
* near the hold state, because the loop also has a collapsed-rail solution.
.include benches/fixture.inc
.include benches/supply.inc

Iforce   0 VDD 1m
Xfix     PAD0 PAD1 VDD 0 nicrail_fixture
Xpads    PAD0 PAD1 0 quiet_pads

.option itl1=1000
.nodeset v(vdd)=4.2 v(xfix.xdut.gate)=0.49 v(xfix.xdut.vdd_clamp)=4.2 v(xfix.xdut.vdd_sense)=4.2
.nodeset v(xfix.xdut.xhold.x)=0.79 v(xfix.xdut.xhold.t)=1.93 v(xfix.xdut.xhold.a)=0.69
.nodeset v(xfix.xdut.xhold.b)=0.69 v(xfix.xdut.xhold.d1)=0.55 v(xfix.xdut.xhold.d2)=0.55
.nodeset v(xfix.xdut.xhold.s1)=2.05 v(xfix.xdut.xhold.s2)=1.9 v(xfix.xdut.xhold.pb)=3.5
.nodeset v(xfix.xdut.xhold.nb)=0.64 v(xfix.xdut.xhold.p3)=3.5 v(xfix.xdut.xhold.d3)=0.56
.nodeset v(xfix.xdut.xhold.d4)=0.56 v(xfix.xdut.xhold.uv)=0

.control
set num_threads=1
op
let rail = v(vdd)
echo "rail_at_1ma_v = $&rail"
.endc
.end
