* ---------------------------------------------------------------------------
* holding_core.sp    rail after a fired clamp, core alone with no pads
* ---------------------------------------------------------------------------
* The holding bench with the rail clamp core in place of the macro, so
* that no pad can feed the rail once it collapses. It runs with the
* crossings, outside CI.
.include benches/core_fixture.inc

* cores, 100 uA to 1 A
Xfix1    VDD1 0 nicrail_core_fixture
Xfix2    VDD2 0 nicrail_core_fixture
Xfix3    VDD3 0 nicrail_core_fixture
Xfix4    VDD4 0 nicrail_core_fixture
Xfix5    VDD5 0 nicrail_core_fixture

.include benches/holding.inc
.end
