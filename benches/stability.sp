hold loop stability bench
* ---------------------------------------------------------------------------
* stability.sp    hold loop gain by double injection at the clamp gate
* ---------------------------------------------------------------------------
.include circuits/nicrail_hold.sp
.include circuits/nicrail_clamp.sp
.include circuits/nicrail_trigger.sp

.param cdecap=100p
.param idc=1m
.param gate_guess=0.6 wire_guess=0

* ---------------------------------------------------------------------------
* Macro with the gate line broken by a Tian probe
* ---------------------------------------------------------------------------
.subckt loop_core VDD GATE_DRIVE GATE_LOAD vac=0 iac=0
Irail       0          VDD        {idc}
Cdecap      VDD        0          {cdecap}
Rwire_vdd   VDD        VDD_CLAMP  0.25
Rwire_vss   0          VSS_CLAMP  0.25
Cwire       VDD_CLAMP  VSS_CLAMP  0.2p
Rsense_vdd  VDD        VDD_SENSE  25
Rsense_vss  0          VSS_SENSE  25

Xclamp      VDD_CLAMP VSS_CLAMP GATE_LOAD                      nicrail_clamp
Xtrigger    VDD_CLAMP VSS_CLAMP GATE_LOAD                      nicrail_trigger
Xhold       VDD_CLAMP VSS_CLAMP VDD_SENSE VSS_SENSE GATE_DRIVE nicrail_hold

Vprobe      GATE_DRIVE GATE_LOAD  dc 0 ac {vac}
Iprobe      0          GATE_LOAD  dc 0 ac {iac}
.ends loop_core

* Two copies at the same operating point take the voltage and the current
* injection in one AC run.
Xvoltage    VV GDV GLV loop_core vac=1 iac=0
Xcurrent    VC GDC GLC loop_core vac=0 iac=1

* Newton start near the hold state, away from a collapsed rail
.option itl1=1000
.nodeset v(VV)=4.2 v(GDV)={gate_guess} v(GLV)={gate_guess} v(xvoltage.vdd_sense)=4.2 v(xvoltage.vdd_clamp)={4.2-wire_guess} v(xvoltage.vss_clamp)={wire_guess} v(xvoltage.xhold.uv)=0
.nodeset v(VC)=4.2 v(GDC)={gate_guess} v(GLC)={gate_guess} v(xcurrent.vdd_sense)=4.2 v(xcurrent.vdd_clamp)={4.2-wire_guess} v(xcurrent.vss_clamp)={wire_guess} v(xcurrent.xhold.uv)=0

* ---------------------------------------------------------------------------
* Loop gain at each clamp current
* ---------------------------------------------------------------------------
.control
set num_threads=1
set guesses = ( 0.45 0.55 0.75 1.4 )
let index = 1
foreach current 1m 10m 100m 1
  alterparam idc = $current
  alterparam gate_guess = $guesses[$&index]
  alterparam wire_guess = $current * 0.25
  let index = index + 1
  reset
  destroy all
  let rail_v = 0
  op
  let rail_v = v(VV)
  let gate_v = v(GLV)
  echo "operating point at $current A: rail $&rail_v V, gate $&gate_v V"

  * A collapsed-rail solution is no hold state, so nothing is printed for it
  let in_hold = 0
  if rail_v > 3.5
    if rail_v < 5.5
      let in_hold = 1
    end
  end
  if in_hold > 0
    ac dec 40 1 1g

    * Middlebrook's combination of the voltage and current return ratios
    let tv = -v(GDV)/v(GLV)
    let ix = -v.xcurrent.vprobe#branch
    let iy = 1 + v.xcurrent.vprobe#branch
    let ti = ix/iy
    let tloop = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(tloop)
    let tph = 180/pi*cph(tloop)
    meas ac ugf when tdb=0 fall=1
    meas ac phase_at find tph at=$&ugf
    let pm = 180 + phase_at
    echo "phase_margin_deg = $&pm"
    echo "ugf_hz = $&ugf"
  else
    echo "no hold state at $current A"
  end
end
.endc
.end
