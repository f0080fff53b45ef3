hold loop block bench
* ---------------------------------------------------------------------------
* hold_loop.sp    hold loop operating points and hand-over
* ---------------------------------------------------------------------------
.include circuits/nicrail_hold.sp
.include circuits/nicrail_clamp.sp
.include circuits/nicrail_trigger.sp

* ---------------------------------------------------------------------------
* Macro core with probes
* ---------------------------------------------------------------------------
.subckt hold_core VDD VSS GATE
Rwire_vdd   VDD        VDD_CLAMP  0.25
Rwire_vss   VSS        VSS_CLAMP  0.25
Cwire       VDD_CLAMP  VSS_CLAMP  0.2p
Rsense_vdd  VDD        VDD_SENSE  25
Rsense_vss  VSS        VSS_SENSE  25
Cdecap      VDD        VSS        100p

Vclamp      VDD_CLAMP  CLAMP_D    0
Vhold       VDD_CLAMP  HOLD_S     0
Vsense      VDD_SENSE  HOLD_K     0
Xclamp      CLAMP_D VSS_CLAMP GATE                 nicrail_clamp
Xtrigger    VDD_CLAMP VSS_CLAMP GATE               nicrail_trigger
Xhold       HOLD_S VSS_CLAMP HOLD_K VSS_SENSE GATE nicrail_hold
.ends hold_core

* ---------------------------------------------------------------------------
* Cases
* ---------------------------------------------------------------------------
* Every case but the first starts with all nodes at zero and ramps its own
* supply, so one transient covers them and no operating point has to hold
* the clamp at amperes.

* hold level at 1 mA
Xlevel    LV 0 LG hold_core
Ilevel    0 LV 1m
.option itl1=1000
.nodeset v(LV)=4.2 v(LG)=0.45 v(xlevel.xhold.x)=0.79 v(xlevel.xhold.t)=1.93

* start-up on a slow ramp of the same current
Xstart    SV 0 SG hold_core
Istart    0 SV pwl(0 0 10u 1m)

* standby at the corner supply
Xstandby  BV 0 BG hold_core
Vstandby  BS 0 pwl(0 0 3u {vdd})
Rstandby  BS BV 1

* release at 1 A from a 500 um pull-up
Xrelease  RV 0 RG hold_core
Irelease  0 RV pwl(0 0 0.5u 1)
Xpull     RG RPG RV RV sg13_hv_pmos w=500u l=0.45u ng=50
Vpull     RPG 0 pwl(0 0 2u 0 2.002u 6)

* false trigger at 3.6 V, the gate held at the rail until 5 us
Xfalse    FV 0 FG hold_core
Vfalse    FV 0 pwl(0 0 3u 3.6)
Xfpull    FG FPG FV FV sg13_hv_pmos w=500u l=0.45u ng=50
Vfpull    FPG 0 pwl(0 6 4.9u 6 4.902u 0 5u 0 5.002u 6)

* collapsed rail, 3.6 V regulator limited to 100 mA, stepped at zero
Xcollapse CV 0 CG hold_core
Vset      CSET 0 pwl(0 0 20n 3.6)
Bsupply   0 CV I = 0.1*tanh((v(CSET)-v(CV))/0.01)

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------
.control
set num_threads=1

* hold level from the operating point
op
let rail_at_1ma = v(LV)
echo "rail_at_1ma_v = $&rail_at_1ma"

tran 5n 15u uic

* start-up
meas tran startup_rail find v(SV) at=15u
echo "startup_rail_v = $&startup_rail"

* standby, block current over the last 10 us
let hold_i = v.xstandby.vhold#branch + v.xstandby.vsense#branch
meas tran standby_avg avg hold_i from=5u to=15u
let standby_ua = standby_avg*1e6
echo "standby_ua = $&standby_ua"

* release, slope between 30 and 70 percent of the climb
meas tran rail_start find v(RV) at=1.99u
meas tran rail_end find v(RV) at=15u
let rail_low = rail_start + 0.3*(rail_end - rail_start)
let rail_high = rail_start + 0.7*(rail_end - rail_start)
meas tran t_low when v(RV)=$&rail_low rise=1 from=2u
meas tran t_high when v(RV)=$&rail_high rise=1 from=2u
let handover_slope_v_per_us = (rail_high - rail_low)/(t_high - t_low)/1e6
echo "handover_slope_v_per_us = $&handover_slope_v_per_us"
echo "release_rail_v = $&rail_end"

* release, gate rises of 0.3 V above its running minimum
let gate = v(RG)
let t = time
let n = length(t)
let k = 0
let running = 100
let armed = 1
let rebounds = 0
while k < n
  if t[k] > 2.01u
    if gate[k] < running
      let running = gate[k]
      let armed = 1
    end
    if armed > 0
      if gate[k] > running + 0.3
        let rebounds = rebounds + 1
        let armed = 0
      end
    end
  end
  let k = k + 1
end
echo "gate_rebounds = $&rebounds"

* false trigger, time from release to a gate under 0.3 V
meas tran gate_clear when v(FG)=0.3 fall=1 from=5u
let gate_clear_us = (gate_clear - 5u)*1e6
echo "gate_clear_us = $&gate_clear_us"

* collapsed rail, clamp current from 1 us after the step
let clamp_c = abs(v.xcollapse.vclamp#branch)
meas tran clamp_after max clamp_c from=1.02u to=15u
let clamp_after_ua = clamp_after*1e6
echo "clamp_after_ua = $&clamp_after_ua"
meas tran collapse_min min v(CV) from=50n to=1u
echo "collapse_rail_min_v = $&collapse_min"
.endc
.end
