hold loop stability bench
* ---------------------------------------------------------------------------
* stability.sp    hold loop gain by double injection at the clamp gate
* ---------------------------------------------------------------------------
.include circuits/nicrail.sp

.param cdecap=100p
.param idc=1m

* Newton gets more iterations and a 1e12 ohm shunt on every node, because
* the emitter nodes of the trip branches can leave the matrix singular on
* the way to the operating point. The shunt carries 1 pA per volt against
* 0.2 uA in each branch. keepopinfo keeps the AC run's own operating point
* as a plot, so that no separate op has to find it again.
.option itl1=1000 itl6=1000 rshunt=1e12 keepopinfo

* ---------------------------------------------------------------------------
* Rail clamp core with its loop opened at the hold output
* ---------------------------------------------------------------------------
.subckt loop_core VDD GATE_DRIVE GATE_LOAD vac=0 iac=0
Irail       0          VDD        {idc}
Cdecap      VDD        0          {max(cdecap, 1f)}
Xcore       VDD 0 GATE_DRIVE GATE_LOAD nicrail_core
Vprobe      GATE_DRIVE GATE_LOAD  dc 0 ac {vac}
Iprobe      0          GATE_LOAD  dc 0 ac {iac}
.ends loop_core

* Two copies at the same operating point take the voltage and the current
* injection in one AC run.
Xvoltage    VV GDV GLV loop_core vac=1 iac=0
Xcurrent    VC GDC GLC loop_core vac=0 iac=1

* ---------------------------------------------------------------------------
* Loop gain at each clamp current
* ---------------------------------------------------------------------------
* The operating point comes from a transient from zero. A rail outside 3.5
* to 5.5 V is no hold state, and a loop gain with no falling 0 dB crossing
* has no margin, so both print a margin of 0. The phase is taken modulo
* 360 degrees, because the continuous phase can gain a whole turn below the
* crossing.
.control
set num_threads=1

foreach current 1m 10m 100m 1
  alterparam idc = $current
  reset
  destroy all

  * Newton and its gmin and source stepping stall on the gated source and
  * sink of the hold block, and ngspice's own transient fallback fails at
  * its 100 ns step. The operating point is therefore taken from a 10 us
  * transient from zero in 10 ns steps, with the sources at their DC
  * values, as at power-up (ngspice notes on the transient operating
  * point). reset clears the setting, so it is given at each current.
  optran 0 0 0 10n 10u 0
  ac dec 40 1 100g

  * operating point, the plot before the AC plot
  setplot previous
  let rail_v = v(VV)
  let gate_v = v(GLV)
  echo "operating point at $current A: rail $&rail_v V, gate $&gate_v V"
  let in_hold = 0
  if rail_v > 3.5
    if rail_v < 5.5
      let in_hold = 1
    end
  end
  set hold_state = $&in_hold
  setplot next

  let pm = 0
  if $hold_state > 0
    * Middlebrook's combination of the voltage and current return ratios
    let tv = -v(GDV)/v(GLV)
    let ix = -v.xcurrent.vprobe#branch
    let iy = 1 + v.xcurrent.vprobe#branch
    let ti = ix/iy
    let tloop = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(tloop)
    let tph = 180/pi*cph(tloop)
    let ugf = -1
    meas ac ugf when tdb=0 fall=1
    if ugf > 0
      meas ac phase_at find tph at=$&ugf
      let pm = 180 + phase_at - 360*ceil(phase_at/360)
      echo "ugf_hz = $&ugf"
    else
      echo "no falling 0 dB crossing at $current A"
    end
  else
    echo "no hold state at $current A"
  end
  echo "phase_margin_deg = $&pm"
end
.endc
.end
