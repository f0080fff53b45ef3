* ---------------------------------------------------------------------------
* zap.inc    HBM zap from PAD0 to VSS, shared body
* ---------------------------------------------------------------------------
.include benches/fixture.inc
.include benches/hbm.inc

* zapper, returned to VSS
Xzapper  ZAP 0 hbm_js001 vzap={vzap}
Vmeter   ZAP PAD0 0

* macro with its loads
Xfix     PAD0 PAD1 VDD VSS nicrail_fixture cdecap={cdecap}
Rground  VSS 0   1m
Rfloat   VDD 0   1g
Rfloat1  PAD1 0  1g

.control
set num_threads=1
tran 2n 2u uic

let rail  = v(vdd) - v(vss)
let pad   = v(pad0) - v(vss)
let gate  = v(xfix.xdut.gate) - v(xfix.xdut.xcore.vss_clamp)
meas tran rail_peak_v       max rail
meas tran rail_first_peak_v max rail from=0    to=50n
meas tran rail_hold_peak_v  max rail from=50n  to=2u
meas tran pad_peak_v        max pad
meas tran pad_hold_peak_v   max pad  from=50n  to=2u
meas tran gate_peak_v       max gate
meas tran zap_peak_a        max i(vmeter)
echo "rail_peak_v = $&rail_peak_v"
echo "pad_peak_v = $&pad_peak_v"
echo "rail_first_peak_v = $&rail_first_peak_v"
echo "rail_hold_peak_v = $&rail_hold_peak_v"
echo "pad_hold_peak_v = $&pad_hold_peak_v"

* gate and discharge current for the rebound count, waveforms for plots
linearize rail pad gate i(vmeter)
wrdata zap_gate.txt gate i(vmeter)
wrdata zap_wave.txt rail pad gate
.endc
