* ---------------------------------------------------------------------------
* holding.sp    rail after a fired clamp at forced currents
* ---------------------------------------------------------------------------
* Each macro is fired by 1.33 A for 50 ns into VDD and then held at its
* forced current. A current that only rose from zero would never fire the
* clamp, because it slews the rail slower than a supply ramp. The rail is
* read over the last microsecond, 19 us after the pulse, which is more
* than 3 C V / I at 100 uA with 100 pF of core decoupling.
.include benches/fixture.inc
.include benches/supply.inc

* macros with quiet pads, 100 uA to 1 A
Xfix1    PAD0_1 PAD1_1 VDD1 0 nicrail_fixture
Xfix2    PAD0_2 PAD1_2 VDD2 0 nicrail_fixture
Xfix3    PAD0_3 PAD1_3 VDD3 0 nicrail_fixture
Xfix4    PAD0_4 PAD1_4 VDD4 0 nicrail_fixture
Xfix5    PAD0_5 PAD1_5 VDD5 0 nicrail_fixture
Xpads1   PAD0_1 PAD1_1 0 quiet_pads
Xpads2   PAD0_2 PAD1_2 0 quiet_pads
Xpads3   PAD0_3 PAD1_3 0 quiet_pads
Xpads4   PAD0_4 PAD1_4 0 quiet_pads
Xpads5   PAD0_5 PAD1_5 0 quiet_pads

.include benches/holding.inc
.end
