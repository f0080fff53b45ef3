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

* forced currents after the firing pulse
Iforce1  0 VDD1 pwl(0 0 1n 1.33 51n 1.33 52n 100u)
Iforce2  0 VDD2 pwl(0 0 1n 1.33 51n 1.33 52n 1m)
Iforce3  0 VDD3 pwl(0 0 1n 1.33 51n 1.33 52n 10m)
Iforce4  0 VDD4 pwl(0 0 1n 1.33 51n 1.33 52n 100m)
Iforce5  0 VDD5 pwl(0 0 1n 1.33 51n 1.33 52n 1)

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

.control
set num_threads=1
tran 5n 20u 0 50n uic

* A macro whose clamp never carried 0.5 A during the pulse was not fired,
* and gets a failing rail of 0.

* 100 uA
let clamp1 = (v(vdd1) - v(xfix1.xdut.xcore.vdd_clamp)) / 0.25
meas tran clamp_peak_a max clamp1 from=0 to=60n
meas tran gate_peak_v  max v(xfix1.xdut.gate) from=0 to=200n
meas tran rail_end     avg v(vdd1) from=19u to=20u
let rail_settled = rail_end
if clamp_peak_a < 0.5
  let rail_settled = 0
end
echo "clamp_peak_a = $&clamp_peak_a"
echo "gate_peak_v = $&gate_peak_v"
echo "rail_settled_v = $&rail_settled"

* 1 mA
let clamp2 = (v(vdd2) - v(xfix2.xdut.xcore.vdd_clamp)) / 0.25
meas tran clamp_peak_a max clamp2 from=0 to=60n
meas tran gate_peak_v  max v(xfix2.xdut.gate) from=0 to=200n
meas tran rail_end     avg v(vdd2) from=19u to=20u
let rail_settled = rail_end
if clamp_peak_a < 0.5
  let rail_settled = 0
end
echo "clamp_peak_a = $&clamp_peak_a"
echo "gate_peak_v = $&gate_peak_v"
echo "rail_settled_v = $&rail_settled"

* 10 mA
let clamp3 = (v(vdd3) - v(xfix3.xdut.xcore.vdd_clamp)) / 0.25
meas tran clamp_peak_a max clamp3 from=0 to=60n
meas tran gate_peak_v  max v(xfix3.xdut.gate) from=0 to=200n
meas tran rail_end     avg v(vdd3) from=19u to=20u
let rail_settled = rail_end
if clamp_peak_a < 0.5
  let rail_settled = 0
end
echo "clamp_peak_a = $&clamp_peak_a"
echo "gate_peak_v = $&gate_peak_v"
echo "rail_settled_v = $&rail_settled"

* 100 mA
let clamp4 = (v(vdd4) - v(xfix4.xdut.xcore.vdd_clamp)) / 0.25
meas tran clamp_peak_a max clamp4 from=0 to=60n
meas tran gate_peak_v  max v(xfix4.xdut.gate) from=0 to=200n
meas tran rail_end     avg v(vdd4) from=19u to=20u
let rail_settled = rail_end
if clamp_peak_a < 0.5
  let rail_settled = 0
end
echo "clamp_peak_a = $&clamp_peak_a"
echo "gate_peak_v = $&gate_peak_v"
echo "rail_settled_v = $&rail_settled"

* 1 A
let clamp5 = (v(vdd5) - v(xfix5.xdut.xcore.vdd_clamp)) / 0.25
meas tran clamp_peak_a max clamp5 from=0 to=60n
meas tran gate_peak_v  max v(xfix5.xdut.gate) from=0 to=200n
meas tran rail_end     avg v(vdd5) from=19u to=20u
let rail_settled = rail_end
if clamp_peak_a < 0.5
  let rail_settled = 0
end
echo "clamp_peak_a = $&clamp_peak_a"
echo "gate_peak_v = $&gate_peak_v"
echo "rail_settled_v = $&rail_settled"
echo "rail_1a_v = $&rail_settled"
.endc
.end
