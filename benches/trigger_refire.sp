* ---------------------------------------------------------------------------
* trigger_refire.sp    edge trigger on ramps, climbs and bounce
* ---------------------------------------------------------------------------
.include circuits/nicrail.sp

* Each case drives the real next stage: the trigger sits in the rail clamp
* core with the clamp gate, the hold block and its Miller capacitor.

* ---------------------------------------------------------------------------
* Test cases
* ---------------------------------------------------------------------------
* supply ramp in 1 us
Vramp         RAMP_SRC    0           pwl(0 0 1u {vdd})
Rramp         RAMP_SRC    VDD_RAMP    1
Xramp         VDD_RAMP    0           GATE_RAMP GATE_RAMP    nicrail_core

* climb after time-out
* The rail rests at 2.5 V until the detector has settled, then climbs at
* 20 V/us, which gives the largest detector lag for this climb.
Vclimb        CLIMB_SRC   0           pwl(0 0 1n 4.5 300n 4.5 305n 2.5 800n 2.5 900n 4.5)
Rclimb        CLIMB_SRC   VDD_CLIMB   1
Xclimb        VDD_CLIMB   0           GATE_CLIMB GATE_CLIMB   nicrail_core

* fast supply step in 20 ns
Vfast         FAST_SRC    0           pwl(0 0 20n 3.6)
Rfast         FAST_SRC    VDD_FAST    1
Xfast         VDD_FAST    0           GATE_FAST GATE_FAST    nicrail_core

* VSS bounce of +2 V and -2 V, 2 ns, at 3.6 V
Vup_sup       UP_SRC      0           pwl(0 0 1u 3.6)
Rup_sup       UP_SRC      VDD_UP      1
Vup_vss       UP_VSS_SRC  0           pwl(0 0 2u 0 2.001u 2 2.002u 0)
Rup_vss       UP_VSS_SRC  VSS_UP      1
Xup           VDD_UP      VSS_UP      GATE_UP GATE_UP      nicrail_core

Vdown_sup     DOWN_SRC    0           pwl(0 0 1u 3.6)
Rdown_sup     DOWN_SRC    VDD_DOWN    1
Vdown_vss     DOWN_VSS_SRC 0          pwl(0 0 2u 0 2.001u -2 2.002u 0)
Rdown_vss     DOWN_VSS_SRC VSS_DOWN   1
Xdown         VDD_DOWN    VSS_DOWN    GATE_DOWN GATE_DOWN    nicrail_core

.tran 0.1n 3u uic

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
set num_threads=1
run

* supply ramp
let ramp_lag = v(vdd_ramp) - v(xramp.xtrigger.detect)
meas tran lag_peak  max ramp_lag from=0 to=1u
meas tran ramp_gate max v(gate_ramp)
let rc_lag_v = lag_peak
let fires_on_ramp = 0
if ramp_gate > 1
  let fires_on_ramp = 1
end
echo "rc_lag_v = $&rc_lag_v"
echo "fires_on_ramp = $&fires_on_ramp"

* standby current after the ramp has settled
meas tran ramp_supply avg i(vramp) from=2.5u to=3u
let standby_ua = -ramp_supply*1e6
echo "standby_ua = $&standby_ua"

* driver turn-ons after the first time-out
meas tran t_timeout when v(xclimb.xtrigger.stage2) = 'v(vdd_climb)/2' rise=1 td=2n
let drive = v(vdd_climb)/2 - v(xclimb.xtrigger.stage2)
let refires = 0
let n = length(time)
let k = 1
while k < n
  if time[k] > t_timeout
    if drive[k-1] <= 0
      if drive[k] > 0
        let refires = refires + 1
      end
    end
  end
  let k = k + 1
end
echo "refires = $&refires"

* fast step and bounce
let up_gate   = v(gate_up) - v(vss_up)
let down_gate = v(gate_down) - v(vss_down)
meas tran fast_peak max v(gate_fast)
meas tran up_peak   max up_gate   from=1.9u to=3u
meas tran down_peak max down_gate from=1.9u to=3u
let fires_on_fast_step   = 0
let fires_on_bounce_up   = 0
let fires_on_bounce_down = 0
if fast_peak > 1
  let fires_on_fast_step = 1
end
if up_peak > 1
  let fires_on_bounce_up = 1
end
if down_peak > 1
  let fires_on_bounce_down = 1
end
echo "fires_on_fast_step = $&fires_on_fast_step"
echo "fires_on_bounce_up = $&fires_on_bounce_up"
echo "fires_on_bounce_down = $&fires_on_bounce_down"
.endc
.end
