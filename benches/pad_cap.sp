* ---------------------------------------------------------------------------
* pad_cap.sp    pad capacitance across the supply range
* ---------------------------------------------------------------------------
.include circuits/nicrail_steer.sp
.include benches/supply.inc

* A pad of the macro connects to its steering cell and nothing else, so the
* cell is simulated alone. This also keeps the hold block's operating point,
* which needs gmin stepping, out of the sweep.
Vsupply  SOURCE 0 {vdd}
Xsupply  SOURCE VDD bench_supply
Cdecap   VDD 0 100p
Xsteer   PAD0 VDD 0 nicrail_steer

* pad biased from 0 to VDD
Vpad     PAD_DRIVE 0 dc 0 ac 1
Rpad     PAD_DRIVE PAD0 1k

.control
set num_threads=1

op
let supply = v(vdd)
set supply_v = $&supply

* The bias is read back from each operating point, and the capacitance is
* taken from the pad admittance, so the 1 kohm source drops out of both.
foreach fraction 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1
  let target = $fraction * $supply_v
  alter vpad dc = $&target
  op
  let bias = v(pad0)
  echo "pad_bias_v = $&bias"

  ac lin 1 1meg 1meg
  let omega = 2 * pi * 1e6
  let admittance = -i(vpad) / v(pad0)
  let cap = imag(admittance) / omega * 1e12
  echo "pad_cap_pf = $&cap"
end
.endc
.end
