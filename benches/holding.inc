* ---------------------------------------------------------------------------
* holding.inc    forced currents and readout of the holding benches
* ---------------------------------------------------------------------------

* forced currents after the firing pulse
Iforce1  0 VDD1 pwl(0 0 1n 1.33 51n 1.33 52n 100u)
Iforce2  0 VDD2 pwl(0 0 1n 1.33 51n 1.33 52n 1m)
Iforce3  0 VDD3 pwl(0 0 1n 1.33 51n 1.33 52n 10m)
Iforce4  0 VDD4 pwl(0 0 1n 1.33 51n 1.33 52n 100m)
Iforce5  0 VDD5 pwl(0 0 1n 1.33 51n 1.33 52n 1)

.control
set num_threads=1
save v(vdd1) v(vdd2) v(vdd3) v(vdd4) v(vdd5)
save v(xfix1.xdut.xcore.vdd_clamp) v(xfix2.xdut.xcore.vdd_clamp) v(xfix3.xdut.xcore.vdd_clamp)
save v(xfix4.xdut.xcore.vdd_clamp) v(xfix5.xdut.xcore.vdd_clamp)
save v(xfix1.xdut.gate) v(xfix2.xdut.gate) v(xfix3.xdut.gate) v(xfix4.xdut.gate) v(xfix5.xdut.gate)
tran 5n 20u 0 200n uic

* A fixture whose clamp never carried 0.5 A during the pulse was not fired,
* and gets a failing rail of 0.
foreach n 1 2 3 4 5
  let clamp = (v(vdd{$n}) - v(xfix{$n}.xdut.xcore.vdd_clamp)) / 0.25
  meas tran clamp_peak_a max clamp from=0 to=60n
  meas tran gate_peak_v  max v(xfix{$n}.xdut.gate) from=0 to=200n
  meas tran rail_end     avg v(vdd{$n}) from=19u to=20u
  let rail_settled = rail_end
  if clamp_peak_a < 0.5
    let rail_settled = 0
  end
  echo "clamp_peak_a = $&clamp_peak_a"
  echo "gate_peak_v = $&gate_peak_v"
  echo "rail_settled_v = $&rail_settled"
end

* the last fixture is held at 1 A
echo "rail_1a_v = $&rail_settled"
.endc
