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

* largest step from the deck, for the control block
.csparam step_max={step_max}

.control
set num_threads=1
save v(vdd) v(vss) v(pad0) v(xfix.xdut.gate) v(xfix.xdut.xcore.vss_clamp) i(vmeter)
* The print step stays at 2 ns, the grid of the readout.
tran 2n 5u 0 $&step_max uic

let rail  = v(vdd) - v(vss)
let pad   = v(pad0) - v(vss)
let gate  = v(xfix.xdut.gate) - v(xfix.xdut.xcore.vss_clamp)
* Measures take other names than the figures, because meas prints its own
* line and a mismatch statistic needs one value a sample.
meas tran rail_max       max rail
meas tran rail_first_max max rail from=0    to=50n
meas tran rail_hold_max  max rail from=50n
meas tran pad_max        max pad
meas tran pad_hold_max   max pad  from=50n
meas tran gate_peak_v    max gate
meas tran zap_peak_a     max i(vmeter)
echo "rail_peak_v = $&rail_max"
echo "pad_peak_v = $&pad_max"
echo "rail_first_peak_v = $&rail_first_max"
echo "rail_hold_peak_v = $&rail_hold_max"
echo "pad_hold_peak_v = $&pad_hold_max"

* gate rebounds and hold ring, waveforms for plots
linearize rail pad gate i(vmeter)
wrdata zap_gate.txt gate i(vmeter)
wrdata zap_wave.txt rail pad gate
.endc
