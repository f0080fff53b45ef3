* ---------------------------------------------------------------------------
* holding_resistive.sp    hold loop on a rail fed from 24 V
* ---------------------------------------------------------------------------
* Each rail sits on a 3.3 V supply that can source but never sink. Once
* that supply has settled, 24 V is ramped in over 1 us through a resistor
* sized for 1, 2 and 10 mA at a 4.2 V rail, so the rail rises above the
* supply and only the hold loop takes it. The rail creeps towards its level
* for about 15 us after the edge, so the ripple is read from 19 to 24 us.
.param vfeed=24 vrail=4.2 cdecap=100p
.include benches/fixture.inc
.include benches/supply.inc

Vsupply  SOURCE 0 pwl(0 0 1u 3.3)
Vfeed    FEED   0 pwl(0 0 2u 0 3u {vfeed})

* 1 mA at 4.2 V
Xsupply1 SOURCE VDD1 source_only_supply
Rfeed1   FEED   VDD1 {(vfeed - vrail) / 1m}
Xfix1    PAD0_1 PAD1_1 VDD1 0 nicrail_fixture cdecap={cdecap}
Xpads1   PAD0_1 PAD1_1 0 quiet_pads

* 2 mA at 4.2 V
Xsupply2 SOURCE VDD2 source_only_supply
Rfeed2   FEED   VDD2 {(vfeed - vrail) / 2m}
Xfix2    PAD0_2 PAD1_2 VDD2 0 nicrail_fixture cdecap={cdecap}
Xpads2   PAD0_2 PAD1_2 0 quiet_pads

* 10 mA at 4.2 V
Xsupply3 SOURCE VDD3 source_only_supply
Rfeed3   FEED   VDD3 {(vfeed - vrail) / 10m}
Xfix3    PAD0_3 PAD1_3 VDD3 0 nicrail_fixture cdecap={cdecap}
Xpads3   PAD0_3 PAD1_3 0 quiet_pads

.control
set num_threads=1
save v(vdd1) v(vdd2) v(vdd3)
tran 50n 24u 0 50n uic

* A rail whose mean stays within 0.2 V of the supply was not lifted off
* it, so its ripple is not the hold loop's, and it prints 1e3 mV. The
* measures are cleared first, because a failed meas keeps its old value.
foreach n 1 2 3
  let rail_high = 0
  let rail_low  = 0
  let rail_mean = 0
  meas tran rail_high max v(vdd{$n}) from=19u to=24u
  meas tran rail_low  min v(vdd{$n}) from=19u to=24u
  meas tran rail_mean avg v(vdd{$n}) from=19u to=24u
  let ripple = (rail_high - rail_low) * 1e3
  if rail_mean < 3.5
    let ripple = 1e3
  end
  if ripple < 0
    let ripple = 1e3
  end
  echo "ripple_mv = $&ripple"
  echo "rail_mean_v = $&rail_mean"
end
.endc
.end
